#!/usr/bin/env bash
set -euo pipefail

dir="$SIGNOFF_DIR"
deck="$dir/deck.sp"

period=833.333e-12
edge=15e-12
start=100e-12
cycles=6
stop=$(awk -v t="$period" -v s="$start" -v n="$cycles" 'BEGIN { printf "%.6e", s + n * t }')
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6f", v / 2 }')

# inverted source for a clock that rises at start + delay + n*period
source_line() {
    local name=$1 node=$2 delay=$3
    awk -v name="$name" -v node="$node" -v t="$period" -v e="$edge" -v s="$start" \
        -v d="$delay" -v n="$cycles" '
        BEGIN {
            line = sprintf("V%s %s 0 pwl(0 {vdd}", name, node)
            for (k = 0; k <= n; k++) {
                rise = s + d + k * t - e / 2
                fall = rise + t / 2
                line = line sprintf(" %.6e {vdd} %.6e 0 %.6e 0 %.6e {vdd}", rise, rise + e, fall, fall + e)
            }
            print line ")"
        }'
}

{
    echo "* clock input and output blocks at 1200 MHz"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".options method=trap"
    echo

    echo "* supplies"
    echo "Vdrive vdrive 0 {vdd}"
    echo "Vrb vdd_rb 0 {vdd}"
    echo "Vec vdd_ec 0 {vdd}"
    echo "Vob vdd_ob 0 {vdd}"
    echo

    echo "* reference through a kit inverter"
    source_line refsrc refsrc 0
    echo "xrefdrv 0 vdrive refsrc ref INVx2_ASAP7_75t_R"
    echo "xrb ref refp refn refd vdd_rb 0 ref_buf"
    echo "Crefp refp 0 {1.5f*cscale}"
    echo "Crefn refn 0 {1.5f*cscale}"
    echo "Crefd refd 0 {2f*cscale}"
    echo

    echo "* eight phases and their complements"
    for k in 0 1 2 3 4 5 6 7; do
        source_line "ph${k}src" "ph${k}src" "$(awk -v k=$k -v t="$period" 'BEGIN { printf "%.6e", k * t / 8 }')"
        source_line "phn${k}src" "phn${k}src" "$(awk -v k=$k -v t="$period" 'BEGIN { printf "%.6e", k * t / 8 + t / 2 }')"
        echo "xph${k}drv 0 vdrive ph${k}src ph${k} INVx2_ASAP7_75t_R"
        echo "xphn${k}drv 0 vdrive phn${k}src phn${k} INVx2_ASAP7_75t_R"
    done
    echo "xec ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd_ec 0 edge_comb"
    echo

    echo "* output buffer and its load"
    echo "xob x4i x4 vdd_ob 0 out_buf"
    echo "xload 0 vdrive x4 x4load INVx4_ASAP7_75t_R"
    echo "Cx4 x4 0 {5f*cscale}"
    echo "Cx4load x4load 0 {1f*cscale}"
    echo

    cat <<CONTROL
.control
set noaskquit
tran 1p $stop 0 1p
let stop_reached = time[length(time) - 1]
print stop_reached

* measure in the second to last cycle
let period = $period
let window = $start + ($cycles - 2) * period
let quiet = window - period / 16

* reference buffer
meas tran ref_rise when v(ref)=$half rise=1 td=\$&quiet
meas tran ref_fall when v(ref)=$half fall=1 td=\$&quiet
meas tran refp_rise when v(refp)=$half rise=1 td=\$&quiet
meas tran refp_fall when v(refp)=$half fall=1 td=\$&quiet
meas tran refn_rise when v(refn)=$half rise=1 td=\$&quiet
meas tran refn_fall when v(refn)=$half fall=1 td=\$&quiet
meas tran refd_rise when v(refd)=$half rise=1 td=\$&quiet
meas tran refd_fall when v(refd)=$half fall=1 td=\$&quiet
let skew_rise = abs(refp_rise - refn_fall)
let skew_fall = abs(refp_fall - refn_rise)
let refpn_skew_ps = 1e12 * (skew_rise gt skew_fall ? skew_rise : skew_fall)
let delay_rise = refd_rise - ref_rise
let delay_fall = refd_fall - ref_fall
let refd_delay_ps = 1e12 * (delay_rise gt delay_fall ? delay_rise : delay_fall)
let refp_delay_ps = 1e12 * (refp_rise - ref_rise)

* x4 edges against the ph0 edge that launches them
meas tran ph0_rise when v(ph0)=$half rise=1 td=\$&quiet
CONTROL
    for j in 1 2 3 4; do
        echo "meas tran x4_rise$j when v(x4)=$half rise=$j td=\$&ph0_rise"
        echo "meas tran x4_fall$j when v(x4)=$half fall=$j td=\$&ph0_rise"
    done
    echo "let x4_edges = vector(8)"
    for j in 1 2 3 4; do
        echo "let x4_edges[$((2 * j - 2))] = x4_rise$j"
        echo "let x4_edges[$((2 * j - 1))] = x4_fall$j"
    done
    cat <<'CONTROL'
let spacing = abs(x4_edges - x4_edges[0] - vector(8) * period / 8)
let x4_spacing_err_ps = 1e12 * vecmax(spacing)
let x4_duty_pct = 100 * (x4_fall1 - x4_rise1 + x4_fall2 - x4_rise2 + x4_fall3 - x4_rise3 + x4_fall4 - x4_rise4) / period
let x4_delay_ps = 1e12 * (x4_rise1 - ph0_rise)
CONTROL
    for j in 1 2 3 4; do
        next=$((j % 4 + 1))
        echo "meas tran x4_peak$j max v(x4) from=\$&x4_rise$j to=\$&x4_fall$j"
        if [ $j -lt 4 ]; then
            echo "meas tran x4_valley$j min v(x4) from=\$&x4_fall$j to=\$&x4_rise$next"
        else
            echo "let x4_end = x4_rise1 + period"
            echo "meas tran x4_valley$j min v(x4) from=\$&x4_fall$j to=\$&x4_end"
        fi
    done

    # tap load skew over the sixteen inputs
    echo "let tap_rise = vector(16)"
    echo "let tap_fall = vector(16)"
    index=0
    for net in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7; do
        k=${net: -1}
        shift_rise=$(awk -v k=$k -v n=$net -v t="$period" 'BEGIN {
            o = k * t / 8 + (n ~ /^phn/ ? t / 2 : 0); while (o >= t) o -= t; printf "%.6e", o }')
        shift_fall=$(awk -v o="$shift_rise" -v t="$period" 'BEGIN { o += t / 2; while (o >= t) o -= t; printf "%.6e", o }')
        echo "meas tran ${net}_in_rise when v($net)=$half rise=1 td=\$&quiet"
        echo "meas tran ${net}_in_fall when v($net)=$half fall=1 td=\$&quiet"
        echo "let tap_rise[$index] = ${net}_in_rise - window - $shift_rise"
        echo "let tap_fall[$index] = ${net}_in_fall - window - $shift_fall"
        index=$((index + 1))
    done
    echo "let tap_rise_spread = vecmax(tap_rise) - vecmin(tap_rise)"
    echo "let tap_fall_spread = vecmax(tap_fall) - vecmin(tap_fall)"
    echo "let tap_skew_ps = 1e12 * (tap_rise_spread gt tap_fall_spread ? tap_rise_spread : tap_fall_spread)"

    cat <<CONTROL
let peaks = vector(4)
let valleys = vector(4)
let peaks[0] = x4_peak1
let peaks[1] = x4_peak2
let peaks[2] = x4_peak3
let peaks[3] = x4_peak4
let valleys[0] = x4_valley1
let valleys[1] = x4_valley2
let valleys[2] = x4_valley3
let valleys[3] = x4_valley4
let x4_swing_pct = 100 * (vecmin(peaks) - vecmax(valleys)) / $SIGNOFF_VDD

* supply power over two whole cycles
let power_from = window - period
let power_to = window + period
meas tran i_rb avg i(vrb) from=\$&power_from to=\$&power_to
meas tran i_ec avg i(vec) from=\$&power_from to=\$&power_to
meas tran i_ob avg i(vob) from=\$&power_from to=\$&power_to
let ref_buf_mw = -1e3 * $SIGNOFF_VDD * i_rb
let edge_comb_mw = -1e3 * $SIGNOFF_VDD * i_ec
let out_buf_mw = -1e3 * $SIGNOFF_VDD * i_ob

echo figures follow
print refpn_skew_ps refd_delay_ps refp_delay_ps x4_delay_ps x4_duty_pct x4_spacing_err_ps x4_swing_pct tap_skew_ps
print ref_buf_mw edge_comb_mw out_buf_mw
.endc
.end
CONTROL
} > "$deck"

cd "$dir"
status=0
ngspice -b deck.sp > ngspice.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    echo "ngspice exited with $status" >&2
    exit 1
fi
if grep -qiE "error|failed|aborted|singular|timestep too small" ngspice.log; then
    grep -iE "error|failed|aborted|singular|timestep too small" ngspice.log | head -5 >&2
    exit 1
fi

reached=$(awk '$1 == "stop_reached" && $2 == "=" { print $3 }' ngspice.log)
awk -v r="${reached:-0}" -v s="$stop" 'BEGIN { exit !(r >= s * 0.9999) }' || {
    echo "transient stopped at ${reached:-nothing} of $stop" >&2
    exit 1
}

figures="refpn_skew_ps refd_delay_ps refp_delay_ps x4_delay_ps x4_duty_pct x4_spacing_err_ps x4_swing_pct tap_skew_ps ref_buf_mw edge_comb_mw out_buf_mw"
for name in $figures; do
    value=$(awk -v n="$name" 'found && $1 == n && $2 == "=" { print $3; exit } /^figures follow/ { found = 1 }' ngspice.log)
    if [ -z "$value" ]; then
        echo "figure $name missing from the log" >&2
        exit 1
    fi
    printf "%s = %.4g\n" "$name" "$value"
done
