#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
dir=$(cd "$SIGNOFF_DIR" && pwd)
vdd=$SIGNOFF_VDD
period=833.333e-12
source "$root/bench/common.sh"

fail() { echo "pump bench: $*" >&2; exit 1; }

# wrapper around one of the bench's decks, with the .param lines of this run
deck() {
    local name=$1 cir=$2 line
    shift 2
    mkdir -p "$dir/$name"
    {
        echo "* pump bench $name, $SIGNOFF_CORNER"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        for line in "$@"; do echo "$line"; done
        echo ".include \"$root/bench/$cir\""
    } > "$dir/$name/deck.sp"
}

run_deck() {
    local name=$1
    spice_timed "$dir/$name/deck.sp" "$dir/$name/ngspice.log" || fail "$name: ngspice exited non-zero"
}

check_run() {
    local name=$1
    spice_faults "$dir/$name/ngspice.log" > /dev/null && fail "$name: error in ngspice.log"
    [ -s "$dir/$name/wave.txt" ] || fail "$name: no waveform"
}

cycles_end() { awk -v c="$1" -v T=$period 'BEGIN { print c * T }'; }

# the error list of bench/pump_sweep.cir, in its order
errors="0 -192 -42 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 2 4 6 8 10 12 14 16 18 20 42 192"

# s high: settling from en with up held, then the sweep at 0.20 V. The pump's zero-error charge
# still moves by 0.02 fC a cycle two cycles after the step of vc, so eight zero-error cycles lead.
deck high pump_sweep.cir ".param en_at=1 vc_at=13 vc_level=0.20 hold_level={vdd} hold_from=1 hold_to=13" \
    ".param zero_from=14 sweep_at=22 tstop=47"
high_first=22 high_end=47

# s low: zero-error pulses from the start, then the sweep at 0.50 V. The operating point is solved
# at the middle of the window, where it converges.
deck low pump_sweep.cir ".param en_at=0 vc_at=1 vc_level=0.50 hold_level=0 hold_from=0 hold_to=1" \
    ".param zero_from=0 sweep_at=12 tstop=37"
low_first=12 low_end=37

deck window pump_window.cir
window_end=81
deck ref pump_ref.cir
ref_end=84
deck preset pump_preset.cir
preset_end=17

# two runs at a time, longest first
export dir
export -f run_deck spice_timed fail
printf '%s\n' window high low ref preset | xargs -P 2 -I{} bash -c 'run_deck {}' || fail "a run failed"
for name in window high low ref preset; do check_run "$name"; done

awk -v T=$period -v stop="$(cycles_end $window_end)" -f "$root/bench/pump_cycles.awk" "$dir/window/wave.txt" \
    > "$dir/window/cycles.txt" || fail "window: no cycle means"
awk -v T=$period -v stop="$(cycles_end $high_end)" -f "$root/bench/pump_cycles.awk" "$dir/high/wave.txt" \
    > "$dir/high/cycles.txt" || fail "high: no cycle means"
awk -v T=$period -v stop="$(cycles_end $low_end)" -f "$root/bench/pump_cycles.awk" "$dir/low/wave.txt" \
    > "$dir/low/cycles.txt" || fail "low: no cycle means"
awk -v T=$period -v stop="$(cycles_end $preset_end)" -f "$root/bench/pump_cycles.awk" "$dir/preset/wave.txt" \
    > "$dir/preset/cycles.txt" || fail "preset: no cycle means"

# reference current
cref=$(spice_value "$dir/ref/ngspice.log" cref) || fail "ref: no cref in ngspice.log"
awk -v T=$period -v fast=36 -v slow=24 -v cref="$cref" -v stop="$(cycles_end $ref_end)" \
    -f "$root/bench/pump_ref.awk" "$dir/ref/wave.txt" > "$dir/ref/figures.txt" || fail "ref: no reference figures"
cat "$dir/ref/figures.txt"

# currents against vc: eleven levels from 0.12 V to vdd - 0.12 V, the sixth at vdd/2
levels=$(awk -v v="$vdd" 'BEGIN { for (j = 0; j <= 10; j++) printf "%.4f ", 0.12 + j * (v - 0.24) / 10 }')
awk -v levels="$levels" -v settle=14 -v p=3 -v table="$dir/model_pump.txt" \
    -v corner="$(sed -n '1s/^\* *//p' "$SIGNOFF_HEADER")" \
    -v iref="$(awk '$1 == "iref_1200_ua" { print $3 }' "$dir/ref/figures.txt")" \
    -f "$root/bench/pump_levels.awk" "$dir/window/cycles.txt" || fail "window: no currents"

# reference settling, up held from cycle 1
awk '{ h[$1] = $2 }
END {
    if (!(12 in h) || h[12] <= 0) { print "pump bench: no held current in cycle 12" > "/dev/stderr"; exit 1 }
    settle = 1
    for (k = 1; k <= 12; k++) { d = h[k] / h[12] - 1; if (d < 0) d = -d; if (d > 0.02) settle = k + 1 }
    printf "ref_settle_cycles = %d\n", settle - 1
}' "$dir/high/cycles.txt" || fail "high: no reference settling"

# charge against error in both steering modes
awk -v errors="$errors" -v first=$high_first -v T=$period -v vdd="$vdd" -v label=high \
    -f "$root/bench/pump_deadzone.awk" "$dir/high/cycles.txt" || fail "high: no dead zone"
awk -v errors="$errors" -v first=$low_first -v T=$period -v vdd="$vdd" -v label=low \
    -f "$root/bench/pump_deadzone.awk" "$dir/low/cycles.txt" || fail "low: no dead zone"

# switch gate pulses: columns 5 and 6 of the sweep waveforms are gupb and gdnb inside cp_core
th=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
awk -v T=$period -v th="$th" -v up=5 -v dn=6 -v stop="$(cycles_end $high_end)" \
    -f "$root/bench/pump_pulses.awk" "$dir/high/wave.txt" > "$dir/high/pulses.txt" || fail "high: no switch pulses"
awk -v T=$period -v th="$th" -v up=5 -v dn=6 -v stop="$(cycles_end $low_end)" \
    -f "$root/bench/pump_pulses.awk" "$dir/low/wave.txt" > "$dir/low/pulses.txt" || fail "low: no switch pulses"
awk -v errors="$errors" -v first_high=$high_first -v first_low=$low_first \
    -f "$root/bench/pump_switch.awk" "$dir/high/pulses.txt" "$dir/low/pulses.txt" || fail "no switch figures"

# preset and direction with vc free on the loop capacitor
awk '
{ vc[$1] = $2; vs[$1] = $3 }
END {
    if (!(15 in vc)) { print "pump bench: preset run short" > "/dev/stderr"; exit 1 }
    preset = 0
    for (k = 1; k <= 8; k++) { d = vc[k] - vs[k]; if (d < 0) d = -d; if (d > 0.005) preset = k }
    printf "preset_cycles = %d\n", preset
    printf "vc_up_step_mv = %.3f\nvc_dn_step_mv = %.3f\n", 1e3 * (vc[12] - vc[11]), 1e3 * (vc[15] - vc[14])
}' "$dir/preset/cycles.txt" || fail "preset: no figures"

cat "$dir"/{window,high,low,ref,preset}/ngspice.log.cpu | awk '{ s += $1 } END { printf "cpu_s = %.1f\n", s }'
