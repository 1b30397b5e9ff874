#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
dir=$(cd "$SIGNOFF_DIR" && pwd)
vdd=$SIGNOFF_VDD
period=833.333e-12
source "$root/bench/common.sh"

fail() { echo "pump bench: $*" >&2; exit 1; }

measure=$root/build/bin/cuatro_measure
[ -x "$measure" ] || fail "$measure is missing, run make measure"
corner=$(sed -n '1s/^\* *//p' "$SIGNOFF_HEADER")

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

# a whole-number .param of one of the bench's decks
deck_param() {
    local value
    value=$(awk -v name="$2" '$1 == ".param" {
        for (i = 2; i <= NF; i++) if (split($i, pair, "=") == 2 && pair[1] == name) print pair[2]
    }' "$root/bench/$1")
    [[ $value =~ ^[0-9]+$ ]] || fail "no whole-number .param $2 in bench/$1"
    echo "$value"
}

cycles_end() { calc "$1 * $period"; }

# the error list of bench/pump_sweep.cir in its order, in ps
errors=$(grep -oE '(^|[ +])e[0-9]+=-?[0-9]+p?' "$root/bench/pump_sweep.cir" | tr -d ' +' | sed 's/p$//' |
    sort -t= -k1.2n | cut -d= -f2 | paste -sd, -)
count=$(tr ',' '\n' <<< "$errors" | wc -l)
[ "$count" -eq "$(grep -cE '^vu[0-9]+ ' "$root/bench/pump_sweep.cir")" ] ||
    fail "bench/pump_sweep.cir lists $count errors against its count of up pulses"

# s high: settling from en with up held, then the sweep at 0.20 V. Four zero-error cycles lead,
# after which the zero-error charge moves by less than 0.001 fC a cycle at tt.
high_hold_from=1 high_hold_to=13 high_first=18 high_vc=0.20
deck high pump_sweep.cir \
    ".param en_at=1 vc_at=13 vc_level=$high_vc hold_level={vdd} hold_from=$high_hold_from hold_to=$high_hold_to" \
    ".param zero_from=14 sweep_at=$high_first tstop=$((high_first + count))"

# s low: zero-error pulses from the start, then the sweep at 0.50 V. The operating point is solved
# at the middle of the window, where it converges.
low_first=12 low_vc=0.50
deck low pump_sweep.cir ".param en_at=0 vc_at=1 vc_level=$low_vc hold_level=0 hold_from=0 hold_to=1" \
    ".param zero_from=0 sweep_at=$low_first tstop=$((low_first + count))"

settle=$(deck_param pump_window.cir settle) per_level=$(deck_param pump_window.cir per_level)
deck window pump_window.cir
deck ref pump_ref.cir
preset_cycles=$(deck_param pump_preset.cir cycles)
deck preset pump_preset.cir

# two runs at a time, longest first
export dir
export -f run_deck spice_timed fail
printf '%s\n' window high low preset ref | xargs -P 2 -I{} bash -c 'run_deck {}' || fail "a run failed"
for name in window high low ref preset; do check_run "$name"; done

# per-cycle records of the runs
declare -A cycles=([window]=$((settle + 2 * per_level * 11 + 1)) [high]=$((high_first + count))
    [low]=$((low_first + count)) [preset]=$preset_cycles)
for name in window high low preset; do
    "$measure" pump-cycles "$dir/$name/wave.txt" --period $period --end "$(cycles_end "${cycles[$name]}")" \
        > "$dir/$name/cycles.txt" || fail "$name: no cycle means"
done
gates=(--threshold "$(calc "$vdd / 2")" --up-gate xcp.xcore.gupb --dn-gate xcp.xcore.gdnb)
for name in high low; do
    "$measure" pump-pulses "$dir/$name/wave.txt" --period $period --end "$(cycles_end "${cycles[$name]}")" \
        "${gates[@]}" > "$dir/$name/pulses.txt" || fail "$name: no switch pulses"
done

# reference current
cref=$(spice_value "$dir/ref/ngspice.log" cref) || fail "ref: no cref in ngspice.log"
"$measure" pump-reference "$dir/ref/wave.txt" --period $period --fast "$(deck_param pump_ref.cir fast)" \
    --slow "$(deck_param pump_ref.cir slow)" --cref "$cref" --current 'i(vcopy)' --voltage vref \
    > "$dir/ref/figures.txt" || fail "ref: no reference figures"
cat "$dir/ref/figures.txt"

# currents against vc: eleven levels from 0.12 V to vdd - 0.12 V, the sixth at vdd/2
levels=$(awk -v v="$vdd" 'BEGIN { for (j = 0; j <= 10; j++) printf "%s%.4f", j ? "," : "", 0.12 + j * (v - 0.24) / 10 }')
"$measure" pump-levels "$dir/window/wave.txt" --period $period --levels "$levels" \
    --settle "$settle" --per-level "$per_level" \
    --iref "$(spice_value "$dir/ref/figures.txt" iref_1200_ua)" --current 'i(vvc)' \
    --source-bias xcp.vbp_cp --sink-bias xcp.vbn_cp --table "$dir/model_pump.txt" --corner "$corner" ||
    fail "window: no currents"

# reference settling, up held from cycle 1
"$measure" pump-settle "$dir/high/wave.txt" --period $period --current 'i(vvc)' --from $high_hold_from \
    --to $((high_hold_to - 1)) || fail "high: no reference settling"

# switch pulses and charge against error in both steering modes
sweep=(--period $period --errors "$errors" --first-high $high_first --first-low $low_first)
"$measure" pump-switch "$dir/high/wave.txt" --low "$dir/low/wave.txt" "${sweep[@]}" "${gates[@]}" \
    > "$dir/switch.txt" || fail "no switch figures"
cat "$dir/switch.txt"
"$measure" pump-charge "$dir/high/wave.txt" --low "$dir/low/wave.txt" "${sweep[@]}" --vdd "$vdd" \
    --current 'i(vvc)' --supply 'i(vddp)' --mode xcp.xsteer.mode --pump-table "$dir/model_pump.txt" \
    --vc-high $high_vc --vc-low $low_vc --deadzone-high "$(spice_value "$dir/switch.txt" deadzone_high_ps)" \
    --table "$dir/model_charge.txt" --corner "$corner" || fail "no charge figures"

# preset and direction with vc free on the loop capacitor
"$measure" pump-preset "$dir/preset/wave.txt" --period $period --vc vc --target xcp.vsearch --hold-to 8 \
    --up-cycle 12 --dn-cycle 15 || fail "preset: no figures"

cat "$dir"/{window,high,low,ref,preset}/ngspice.log.cpu | awk '{ s += $1 } END { printf "cpu_s = %.1f\n", s }'
