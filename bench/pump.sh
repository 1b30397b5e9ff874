#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
dir=$(cd "$SIGNOFF_DIR" && pwd)
vdd=$SIGNOFF_VDD
period=833.333e-12
source "$root/bench/common.sh"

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
        -v netlist="$SIGNOFF_NETLIST" -v root="$root" -v name="$name" -v options="$(bench_options)" '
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
        print options
        printf ".tran 0.5p %.4e 0 1p\n", ncyc * T
        print ".control"
        print "set wr_singlescale"
        print "set wr_vecnames"
        print "run"
        if (name == "window") print "wrdata wave.txt i(vvc) i(vddp) v(xcp.xsteer.mode) v(xcp.vbp_cp) v(xcp.vbn_cp)"
        else if (vc_mode == "source") print "wrdata wave.txt i(vvc) i(vddp) v(xcp.xsteer.mode)"
        else print "wrdata wave.txt v(vc) v(xcp.vsearch) i(vddp)"
        print "quit"
        print ".endc"
        print ".end"
    }' <<<"$schedule" > "$dir/$name/deck.sp"
}

# cp_ref with vref_gen, first at 1200 MHz and then at 600 MHz. An ideal copy of the iref diode,
# its drain held at the diode's own voltage, carries exactly the current that the diode takes.
ref_cycles_fast=36
ref_cycles_slow=24
ref_deck() {
    awk -v T=$period -v vdd="$vdd" -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" \
        -v fast=$ref_cycles_fast -v slow=$ref_cycles_slow -v options="$(bench_options)" '
    BEGIN {
        s = sprintf("0 %g", vdd); t = 0
        for (k = 0; k < fast + slow; k++) {
            p = (k < fast) ? T : 2 * T
            s = s sprintf(" %.4e %g %.4e 0 %.4e 0 %.4e %g", t + 1e-12, vdd, t + 16e-12, t + p / 2 + 1e-12, t + p / 2 + 16e-12, vdd)
            t += p
        }
        print "* pump bench ref"
        printf ".include \"%s\"\n.include \"%s\"\n", header, netlist
        print "vddp vddp 0 {vdd}"
        print "vddb vddb 0 {vdd}"
        printf "vrefd s_refd 0 pwl(%s)\n", s
        print "xirefd 0 vddb s_refd refd INVx2_ASAP7_75t_R"
        print "ven en 0 {vdd}"
        print "xvref en vref vsearch vddp 0 vref_gen"
        print "xref refd vref en iref vddp 0 cp_ref"
        print "ecopy copyd 0 iref 0 1"
        print "vcopy copyd copys 0"
        print "Ncopy copys iref 0 0 nmos_lvt l=40n nfin=8"
        print options
        printf ".tran 0.5p %.4e 0 1p\n", t
        print ".control"
        print "set wr_singlescale"
        print "set wr_vecnames"
        print "run"
        print "let cref = @c.xref.cref[capacitance]"
        print "echo \"cref = $&cref\""
        print "wrdata wave.txt i(vcopy) v(vref)"
        print "quit"
        print ".endc"
        print ".end"
    }' > "$dir/ref/deck.sp"
}

run_deck() {
    local name=$1
    spice_timed "$dir/$name/deck.sp" "$dir/$name/ngspice.log" || fail "$name: ngspice exited non-zero"
}

check_run() {
    local name=$1 stop=$2
    spice_faults "$dir/$name/ngspice.log" > /dev/null && fail "$name: error in ngspice.log"
    [ -s "$dir/$name/wave.txt" ] || fail "$name: no waveform"
    awk -v stop="$stop" 'NR > 1 { t = $1 } END { exit !(t >= stop - 2e-12) }' "$dir/$name/wave.txt" \
        || fail "$name: transient stopped early"
}

# stimulus
mid=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
errors="0 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 2 4 6 8 10 12 14 16 18 20"

# eleven levels from 0.12 V to vdd - 0.12 V, the sixth at vdd/2
levels=$(awk -v v="$vdd" 'BEGIN { for (j = 0; j <= 10; j++) printf "%.4f ", 0.12 + j * (v - 0.24) / 10 }')
nlevels=11
settle=14

# sweep START: one cycle at each error, after two settling cycles at zero
sweep() {
    local cycle=$(($1 + 2)) e
    printf 'err %d %d 0\n' "$1" "$cycle"
    for e in $errors; do printf 'err %d %d %s\n' "$cycle" $((cycle + 1)) "$e"; cycle=$((cycle + 1)); done
}

# window: up held over every level going up, then dn held over every level coming down, three
# cycles a level and the last one measured. The bias loops take over a cycle to settle after a
# step of vc near the window's edges. Each hold starts a cycle ahead of its first level, so no
# measured cycle holds a switching edge.
per_level=3
window_schedule() {
    local cycle=$settle level
    echo "en 0 200"
    echo "vc 0 0.12"
    printf 'hold_up %d %d\n' $((settle - 1)) $((settle + per_level * nlevels))
    for level in $levels; do printf 'vc %d %s\n' "$cycle" "$level"; cycle=$((cycle + per_level)); done
    printf 'hold_dn %d %d\n' "$cycle" $((cycle + per_level * nlevels + 1))
    cycle=$((cycle + 1))
    for level in $(printf '%s\n' $levels | sort -rn); do printf 'vc %d %s\n' "$cycle" "$level"; cycle=$((cycle + per_level)); done
    echo "end $cycle"
}
window_end=$((settle + 2 * per_level * nlevels + 1))

# run high: settling from en with up held, then the s-high sweep at 0.20 V
high="en 1 60
vc 0 $mid
hold_up 1 13
vc 13 0.20
$(sweep 15)
end 38"

# run low: settling with zero-error pulses, then the s-low sweep at 0.50 V
# the operating point is solved at the middle of the window, where it converges
low="en 0 60
vc 0 $mid
vc 1 0.50
err 0 10 0
$(sweep 10)
end 33"

preset="en 0 30
hold 1 9
err 10 13 20
err 13 16 -20
end 17"

for name in window high low ref preset; do mkdir -p "$dir/$name"; done
make_deck window "$(window_schedule)" source
make_deck high "$high" source
make_deck low "$low" source
make_deck preset "$preset" cap
ref_deck

# two runs at a time, longest first
export dir
export -f run_deck spice_timed fail
printf '%s\n' window high low ref preset | xargs -P 2 -I{} bash -c 'run_deck {}' || fail "a run failed"

cycles_end() { awk -v c="$1" -v T=$period 'BEGIN { print c * T }'; }
check_run window "$(cycles_end $window_end)"
check_run high "$(cycles_end 38)"
check_run low "$(cycles_end 33)"
check_run preset "$(cycles_end 17)"
check_run ref "$(cycles_end $((ref_cycles_fast + 2 * ref_cycles_slow)))"

# per-cycle averages: cycle index, mean of each column
cycle_means() {
    awk -v T=$period 'NR == 1 { next }
    { t = $1
      if (started) for (c = 2; c <= NF; c++) acc[c] += 0.5 * ($c + prev[c]) * (t - tp)
      while (started && t >= (k + 1) * T) {
          printf "%d", k; for (c = 2; c <= NF; c++) { printf " %.6e", acc[c] / T; acc[c] = 0 }; printf "\n"; k++ }
      started = 1; tp = t; for (c = 2; c <= NF; c++) prev[c] = $c }' "$1"
}
for name in window high low preset; do cycle_means "$dir/$name/wave.txt" > "$dir/$name/cycles.txt"; done

# reference current against cref vref fref, over the last eight cycles at each frequency
cref=$(spice_value "$dir/ref/ngspice.log" cref) || fail "ref: no cref in ngspice.log"
awk -v T=$period -v fast=$ref_cycles_fast -v slow=$ref_cycles_slow -v cref="$cref" '
NR == 1 { next }
{ t = $1
  if (NR > 2) {
      for (j = 1; j <= 2; j++) {
          lo = (j == 1) ? (fast - 8) * T : (fast + 2 * (slow - 8)) * T
          hi = (j == 1) ? fast * T : (fast + 2 * slow) * T
          a = (tp > lo) ? tp : lo; b = (t < hi) ? t : hi
          if (b > a) { f = (b - a) / (t - tp)
              qi[j] += 0.5 * (ci + $2) * (t - tp) * f; qv[j] += 0.5 * (cv + $3) * (t - tp) * f; w[j] += b - a }
      }
  }
  tp = t; ci = $2; cv = $3 }
END {
    if (w[1] < 8 * T * 0.999 || w[2] < 16 * T * 0.999) { print "pump bench: ref waveform too short" > "/dev/stderr"; exit 1 }
    for (j = 1; j <= 2; j++) {
        f = (j == 1) ? 1 / T : 0.5 / T
        iref = qi[j] / w[j]; vref = qv[j] / w[j]
        if (iref <= 0) { print "pump bench: no reference current" > "/dev/stderr"; exit 1 }
        tag = (j == 1) ? "1200" : "600"
        printf "iref_%s_ua = %.3f\nref_ratio_%s = %.4f\n", tag, 1e6 * iref, tag, iref / (cref * vref * f)
    }
}' "$dir/ref/wave.txt" > "$dir/ref/figures.txt" || fail "ref: no reference figures"
cat "$dir/ref/figures.txt"

# currents against vc, the last cycle of each level
awk -v levels="$levels" -v settle=$settle -v n=$nlevels -v p=$per_level \
    -v table="$dir/model_pump.txt" -v corner="$(sed -n '1s/^\* *//p' "$SIGNOFF_HEADER")" \
    -v iref="$(awk '$1 == "iref_1200_ua" { print $3 }' "$dir/ref/figures.txt")" '
{ c[$1] = $2 * 1e6; vbp[$1] = $5; vbn[$1] = $6 }
END {
    split(levels, vc, " ")
    for (j = 1; j <= n; j++) {
        up[j] = c[settle + p * j - 1]; dn[j] = -c[settle + p * (2 * n - j + 1)]
        if (up[j] <= 0 || dn[j] <= 0) { printf "pump bench: wrong current sign at %s V\n", vc[j] > "/dev/stderr"; exit 1 }
    }
    m = (n + 1) / 2
    icp = (up[m] + dn[m]) / 2
    printf "# generated by the pump bench at the %s corner: up and down currents held against vc, 1200 MHz reference\n", corner > table
    print "vc iup_ua idn_ua" > table
    for (j = 1; j <= n; j++) {
        printf "%.4f %.3f %.3f\n", vc[j], up[j], dn[j] > table
        tag = sprintf("%.3f", vc[j]); sub(/\./, "p", tag)
        printf "iup_%s_ua = %.3f\nidn_%s_ua = %.3f\n", tag, up[j], tag, dn[j]
        x = up[j] - dn[j]; if (x < 0) x = -x; if (x > mis) mis = x
        a = up[j] / icp - 1; if (a < 0) a = -a; if (a > dup) dup = a
        b = dn[j] / icp - 1; if (b < 0) b = -b; if (b > ddn) ddn = b
        if (j == 1 || up[j] < upmin) upmin = up[j]; if (up[j] > upmax) upmax = up[j]
        if (j == 1 || dn[j] < dnmin) dnmin = dn[j]; if (dn[j] > dnmax) dnmax = dn[j]
    }
    printf "icp_ua = %.3f\nicp_over_iref = %.3f\n", icp, icp / iref
    printf "iup_min_ua = %.3f\niup_max_ua = %.3f\nidn_min_ua = %.3f\nidn_max_ua = %.3f\n", upmin, upmax, dnmin, dnmax
    printf "mismatch_pct = %.3f\niup_dev_pct = %.3f\nidn_dev_pct = %.3f\n", 100 * mis / icp, 100 * dup, 100 * ddn
    printf "vbp_cp_top_v = %.4f\nvbn_cp_bottom_v = %.4f\n", vbp[settle + p * n - 1], vbn[settle + 2 * p * n]
}' "$dir/window/cycles.txt" || fail "window: no currents"

# reference settling, up held from cycle 1
awk '{ h[$1] = $2 }
END {
    settle = 1
    for (k = 1; k <= 12; k++) { d = h[k] / h[12] - 1; if (d < 0) d = -d; if (d > 0.02) settle = k + 1 }
    printf "ref_settle_cycles = %d\n", settle - 1
}' "$dir/high/cycles.txt"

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
deadzone "$dir/high/cycles.txt" 17 high
deadzone "$dir/low/cycles.txt" 12 low

# preset and direction with vc free on the loop capacitor
awk '
{ vc[$1] = $2; vs[$1] = $3 }
END {
    preset = 0
    for (k = 1; k <= 8; k++) { d = vc[k] - vs[k]; if (d < 0) d = -d; if (d > 0.005) preset = k }
    printf "preset_cycles = %d\n", preset
    printf "vc_up_step_mv = %.3f\nvc_dn_step_mv = %.3f\n", 1e3 * (vc[12] - vc[11]), 1e3 * (vc[15] - vc[14])
}' "$dir/preset/cycles.txt"

cat "$dir"/{window,high,low,ref,preset}/ngspice.log.cpu | awk '{ s += $1 } END { printf "cpu_s = %.1f\n", s }'
