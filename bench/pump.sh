#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
period=833.333e-12

fail() { echo "pump bench: $*" >&2; exit 1; }

# stimulus, one line per signal and cycle range:
#   en|hold|freeze FROM_CYCLE TO_CYCLE   level high over the range
#   hold_up|hold_dn FROM TO             pulse input held high over the range
#   err FROM TO E_PS                    PFD-shaped pulses with error e, t_rst = 30 ps
#   vc CYCLE VOLTS                      bench source steps to VOLTS at CYCLE
#   end CYCLES
make_deck() {
    local name=$1 schedule=$2 vc_mode=$3
    awk -v T=$period -v vdd="$vdd" -v vc_mode="$vc_mode" -v header="$SIGNOFF_HEADER" \
        -v netlist="$SIGNOFF_NETLIST" -v root="$root" -v name="$name" '
    function edge(sig, t, level) { n[sig]++; et[sig, n[sig]] = t; ev[sig, n[sig]] = level }
    function pwl(sig, invert,   i, s, lv, last, t, v) {
        lv = invert ? vdd : 0
        s = "0 " lv
        last = 0
        for (i = 1; i <= n[sig]; i++) {
            t = et[sig, i]; v = invert ? vdd - ev[sig, i] * vdd : ev[sig, i] * vdd
            if (t < last + 1e-12) t = last + 1e-12
            s = s sprintf(" %.4e %g %.4e %g", t, lv, t + 15e-12, v)
            lv = v; last = t + 15e-12
        }
        return s
    }
    function src(label, node, sig, invert) {
        printf "v%s s_%s 0 pwl(%s)\n", label, node, pwl(sig, invert)
        printf "xi%s 0 vddb s_%s %s INVx2_ASAP7_75t_R\n", label, node, node
    }
    BEGIN { t0 = 180e-12; trst = 30e-12; ncyc = 0 }
    $1 == "en" || $1 == "hold" || $1 == "freeze" {
        edge($1, $2 * T + 50e-12, 1); edge($1, $3 * T + 50e-12, 0) }
    $1 == "hold_up" || $1 == "hold_dn" {
        sig = ($1 == "hold_up") ? "up" : "dn"
        edge(sig, $2 * T + t0, 1); edge(sig, $3 * T + t0, 0) }
    $1 == "err" {
        for (k = $2; k < $3; k++) {
            e = $4 * 1e-12; a = k * T + t0
            tu = (e >= 0) ? a : a - e
            td = (e >= 0) ? a + e : a
            tf = (e >= 0) ? a + e + trst : a - e + trst
            edge("up", tu, 1); edge("up", tf, 0)
            edge("dn", td, 1); edge("dn", tf, 0)
        } }
    $1 == "vc" { vcn++; vct[vcn] = $2 * T; vcv[vcn] = $3 }
    $1 == "end" { ncyc = $2 }
    END {
        print "* pump bench " name
        printf ".include \"%s\"\n.include \"%s\"\n.include \"%s/spice/charge_pump.sp\"\n", header, netlist, root
        print "vddp vddp 0 {vdd}"
        print "vddb vddb 0 {vdd}"
        for (k = 0; k < ncyc + 1; k++) {
            edge("ref", k * T, 1); edge("ref", k * T + T / 2, 0)
            edge("ph", k * T + 150e-12, 1); edge("ph", k * T + 150e-12 + T / 2, 0)
        }
        src("refd", "refd", "ref", 1); src("ph0", "ph0", "ph", 1)
        src("up", "up", "up", 1); src("upb", "upb", "up", 0)
        src("dn", "dn", "dn", 1); src("dnb", "dnb", "dn", 0)
        src("en", "en", "en", 1); src("hold", "hold", "hold", 1); src("frz", "freeze", "freeze", 1)
        print "xcp up upb dn dnb ph0 refd en freeze hold vc vddp 0 charge_pump"
        if (vc_mode == "source") {
            s = sprintf("0 %g", vcv[1])
            for (i = 2; i <= vcn; i++) s = s sprintf(" %.4e %g %.4e %g", vct[i], vcv[i-1], vct[i] + 100e-12, vcv[i])
            printf "vvc vc 0 pwl(%s)\n", s
        } else {
            print "xcap vc 0 loop_cap"
            print ".ic v(vc)=0"
        }
        print ".options method=trap"
        printf ".tran 0.5p %.4e 0 1p\n", ncyc * T
        print ".control"
        print "set wr_singlescale"
        print "set wr_vecnames"
        print "run"
        if (vc_mode == "source") print "wrdata wave.txt i(vvc) i(vddp) v(xcp.xsteer.mode)"
        else print "wrdata wave.txt v(vc) v(xcp.vsearch) i(vddp)"
        print ".endc"
        print ".end"
    }' <<<"$schedule" > "$dir/$name/deck.sp"
}

run_deck() {
    local name=$1
    (cd "$dir/$name" && ngspice -b deck.sp > ngspice.log 2>&1) || fail "$name: ngspice exited non-zero"
}

check_run() {
    local name=$1 cycles=$2
    grep -qi "error" "$dir/$name/ngspice.log" && fail "$name: error in ngspice.log"
    [ -s "$dir/$name/wave.txt" ] || fail "$name: no waveform"
    awk -v stop="$(awk -v c="$cycles" -v T=$period 'BEGIN { print c * T }')" \
        'NR > 1 { t = $1 } END { exit !(t >= stop - 2e-12) }' "$dir/$name/wave.txt" \
        || fail "$name: transient stopped early"
}

# stimulus
mid=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
top=$(awk -v v="$vdd" 'BEGIN { print v - 0.12 }')
errors="0 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 2 4 6 8 10 12 14 16 18 20"
nerr=21

# level LEVEL START: vc step, one quiet cycle, up held two cycles, dn held two cycles
level() { printf 'vc %d %s\nhold_up %d %d\nhold_dn %d %d\n' "$2" "$1" $(($2 + 1)) $(($2 + 3)) $(($2 + 3)) $(($2 + 5)); }

# sweep START: one cycle at each error, after two settling cycles at zero
sweep() {
    local cycle=$(($1 + 2)) e
    printf 'err %d %d 0\n' "$1" "$cycle"
    for e in $errors; do printf 'err %d %d %s\n' "$cycle" $((cycle + 1)) "$e"; cycle=$((cycle + 1)); done
}

# run high: settling from en with up held, the middle, 0.20 with the s-high sweep, 0.12
high="en 1 60
vc 0 $mid
hold_up 1 13
hold_dn 13 15
$(level 0.20 15)
$(sweep 20)
$(level 0.12 43)
end 49"

# run low: settling with zero-error pulses, 0.50 with the s-low sweep, vdd - 0.12
# the operating point is solved at the middle of the window, where it converges
low="en 0 60
vc 0 $mid
vc 1 0.50
err 0 10 0
$(level 0.50 10)
$(sweep 15)
$(level $top 38)
end 44"

preset="en 0 30
hold 1 9
err 10 13 20
err 13 16 -20
end 17"

for name in high low preset; do mkdir -p "$dir/$name"; done
make_deck high "$high" source
make_deck low "$low" source
make_deck preset "$preset" cap

# two runs at a time
run_deck high & first=$!
run_deck low & second=$!
wait $first || exit 1
wait $second || exit 1
run_deck preset

check_run high 49
check_run low 44
check_run preset 17

# per-cycle averages: cycle index, mean of each column
cycle_means() {
    awk -v T=$period 'NR == 1 { next }
    { t = $1
      if (started) for (c = 2; c <= NF; c++) acc[c] += 0.5 * ($c + prev[c]) * (t - tp)
      while (started && t >= (k + 1) * T) {
          printf "%d", k; for (c = 2; c <= NF; c++) { printf " %.6e", acc[c] / T; acc[c] = 0 }; printf "\n"; k++ }
      started = 1; tp = t; for (c = 2; c <= NF; c++) prev[c] = $c }' "$1"
}
for name in high low preset; do cycle_means "$dir/$name/wave.txt" > "$dir/$name/cycles.txt"; done

# currents against vc, settling from en
awk -v mid="$mid" -v top="$top" '
FILENAME ~ /high/ { h[$1] = $2 * 1e6 }
FILENAME ~ /low/ { l[$1] = $2 * 1e6 }
END {
    up[1] = h[45]; dn[1] = -h[47]; up[2] = h[17]; dn[2] = -h[19]; up[3] = h[12]; dn[3] = -h[14]
    up[4] = l[12]; dn[4] = -l[14]; up[5] = l[40]; dn[5] = -l[42]
    split("0p12 0p20 mid 0p50 top", tag, " ")
    for (j = 1; j <= 5; j++) {
        if (up[j] <= 0 || dn[j] <= 0) { print "pump bench: wrong current sign at level " tag[j] > "/dev/stderr"; exit 1 }
        printf "iup_%s_ua = %.3f\nidn_%s_ua = %.3f\n", tag[j], up[j], tag[j], dn[j]
    }
    icp = (up[3] + dn[3]) / 2
    for (j = 1; j <= 5; j++) {
        m = up[j] - dn[j]; if (m < 0) m = -m; if (m > mis) mis = m
        a = up[j] / up[3] - 1; if (a < 0) a = -a; if (a > dup) dup = a
        b = dn[j] / dn[3] - 1; if (b < 0) b = -b; if (b > ddn) ddn = b
    }
    printf "icp_ua = %.3f\nmismatch_pct = %.3f\niup_dev_pct = %.3f\nidn_dev_pct = %.3f\n", icp, 100 * mis / icp, 100 * dup, 100 * ddn
    settle = 1
    for (k = 1; k <= 12; k++) { d = h[k] / h[12] - 1; if (d < 0) d = -d; if (d > 0.02) settle = k + 1 }
    printf "ref_settle_cycles = %d\n", settle - 1
}' "$dir/high/cycles.txt" "$dir/low/cycles.txt"

# dead zone from charge per cycle against e
deadzone() {
    awk -v errors="$errors" -v first="$2" -v T=$period -v label="$3" -v vdd="$vdd" '
    { q[$1] = $2 * T; p[$1] = $3; mode[$1] = $4 }
    END {
        ne = split(errors, ev, " ")
        for (j = 1; j <= ne; j++) { c = first + j - 1; e[j] = ev[j]; qq[j] = q[c]
            if (ev[j] == 0) { q0 = q[c]; pw = p[c]; md = mode[c] }
            if (ev[j] == 12) q12 = q[c]; if (ev[j] == 20) q20 = q[c]
            if (ev[j] == -12) qm12 = q[c]; if (ev[j] == -20) qm20 = q[c] }
        if ((label == "high" && md < 0.8 * vdd) || (label == "low" && md > 0.2 * vdd)) {
            print "pump bench: steering mode is not " label > "/dev/stderr"; exit 1 }
        iup = (q20 - q12) / 8e-12; idn = (qm12 - qm20) / 8e-12
        if (iup <= 0 || idn <= 0) { print "pump bench: no charge slope in mode " label > "/dev/stderr"; exit 1 }
        for (j = 1; j <= ne; j++) {
            if (e[j] == 0) continue
            ie = (e[j] > 0) ? iup : idn
            if ((qq[j] - q0) / (ie * e[j] * 1e-12) < 0.5) { dz = (e[j] < 0) ? -e[j] : e[j]; if (dz > worst) worst = dz }
        }
        printf "deadzone_%s_ps = %.1f\n", label, worst
        printf "power_%s_mw = %.4f\n", label, -pw * 1e3 * vdd
    }' "$1"
}
deadzone "$dir/high/cycles.txt" 22 high
deadzone "$dir/low/cycles.txt" 17 low

# preset and direction with vc free on the loop capacitor
awk '
{ vc[$1] = $2; vs[$1] = $3 }
END {
    preset = 0
    for (k = 1; k <= 8; k++) { d = vc[k] - vs[k]; if (d < 0) d = -d; if (d > 0.005) preset = k }
    printf "preset_cycles = %d\n", preset
    printf "vc_up_step_mv = %.3f\nvc_dn_step_mv = %.3f\n", 1e3 * (vc[12] - vc[11]), 1e3 * (vc[15] - vc[14])
}' "$dir/preset/cycles.txt"
