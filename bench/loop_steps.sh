#!/usr/bin/env bash
# closed loop on transistors at 1200 MHz under cuatro_ctrl, then a phase and a frequency step against the model
set -euo pipefail

root=$PWD
dir=$(cd "${SIGNOFF_DIR:?}" && pwd)
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
measure=$root/build/bin/cuatro_measure
step_bench=$root/build/bin/step_bench
source "$root/bench/common.sh"
source "$root/bench/line_common.sh"

fail() { echo "loop steps bench: $*" >&2; exit 1; }

# signoff copies the blocks when the bench starts, and cp_steer may change under a long run
steer_md5=$(md5sum "$root/spice/cp_steer.sp" | cut -c1-32)

# times fixed by bench/loop_lock.cir and bench/loop_steps.cir
period=833.333e-12
lock_stop=56.6667e-9
steps_stop=68.1e-9
phase_edge=48
frequency_edge=64
threshold=$(calc "$vdd/2")

make build/bin/cuatro_measure > "$dir/build.log" 2>&1 || { tail -n 30 "$dir/build.log" >&2; fail "build failed"; }

# cuatro_ctrl for d_cosim, built in this run's folder since vlnggen leaves state in its own
mkdir -p "$dir/cosim"
(cd "$dir/cosim" && ngspice vlnggen -- --top-module cuatro_cosim "$root/tb/cuatro_cosim.v" \
  "$root"/rtl/cuatro_sync.sv "$root"/rtl/cuatro_regs.sv "$root"/rtl/cuatro_seq.sv "$root"/rtl/cuatro_lock.sv \
  "$root"/rtl/cuatro_ctrl.sv > vlnggen.log 2>&1) || fail "vlnggen failed, see $dir/cosim/vlnggen.log"
[ -s "$dir/cosim/cuatro_cosim.so" ] || fail "vlnggen wrote no cuatro_cosim.so"
cp "$dir/cosim/cuatro_cosim.so" "$dir/cuatro_cosim.so"

# The pump bench runs two decks at a time, next to the band choice and the tuning run, and the two
# transistor runs follow, so that no more than three ngspice runs go at once.
mkdir -p "$dir/pump"
SIGNOFF_DIR=$dir/pump bash "$root/bench/pump.sh" > "$dir/pump/run.log" 2> "$dir/pump/error.log" & pump_run=$!

# vsearch, for the tuning sweep
cat > "$dir/vsearch.sp" <<DECK
* loop bench, vsearch
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
$(bench_supplies)
$(bench_control en 1 0)
xvref en vref vsearch vdd 0 vref_gen
.control
op
print v(vsearch)
quit
.endc
.end
DECK
run_spice "$dir/vsearch.sp" "$dir/vsearch.log" || fail "vsearch run failed"
vsearch=$(awk '$1 == "v(vsearch)" && $2 == "=" { print $3; exit }' "$dir/vsearch.log")
[ -n "$vsearch" ] || fail "no vsearch in $dir/vsearch.log"

mkdir -p "$dir/band"
search_flights "$dir/band" > /dev/null || fail "the flights at vsearch failed"
band=$(search_band "$dir/band/line_table.txt" "$period") || fail "no band picked"
band_params=".param bandhi=$((band >> 1)) bandlo=$((band & 1))"

for deck in lock steps; do
  cat > "$dir/$deck.sp" <<DECK
* cuatro-delay closed loop, $SIGNOFF_CORNER, band $band, $deck
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
$band_params
.include "$root/bench/loop_$deck.cir"
DECK
done

# The sweep runs from 50 mV above vsearch to 100 mV below it, which holds the lock point and both
# steps. Further down the reference pulse dies in the line, shorter than three stage delays.
vbottom=$(calc "$vsearch - 0.1")
cat > "$dir/tuning.sp" <<DECK
* loop bench, delay against vc in band $band, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param t1lvl=$((band >= 1)) t2lvl=$((band >= 2)) t3lvl=$((band >= 3))
.param vsearch=$vsearch vtop=$(calc "$vsearch + 0.05") vbottom=$vbottom
.include "$root/bench/loop_tuning.cir"
DECK

run_spice "$dir/tuning.sp" "$dir/tuning.log" || fail "the tuning run failed"
if ! wait "$pump_run"; then
  tail -n 5 "$dir/pump/error.log" >&2
  fail "the pump bench failed"
fi

# two transistor runs side by side, each released by the logic: lock from the release, and the steps
run_spice "$dir/lock.sp" "$dir/lock.log" > "$dir/lock.err" 2>&1 & lock_run=$!
run_spice "$dir/steps.sp" "$dir/steps.log" > "$dir/steps.err" 2>&1 & steps_run=$!
status=0
for name in lock steps; do
  run=${name}_run
  if ! wait "${!run}"; then
    echo "loop bench: the $name run failed:" >&2
    cat "$dir/$name.err" >&2
    status=1
  fi
done
(( status == 0 )) || exit 1

# the logic must have released the detector once and held lock from then on
release_of() {
  local wave=$1 stop=$2 name=$3
  "$measure" edges "$wave" --signal src_hold --threshold "$threshold" --end "$stop" --falling > "$dir/$name.release"
  awk '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 } END { if (count != 1) exit 1; print first }' \
    "$dir/$name.release" || fail "the logic did not release $name once, see $dir/$name.release"
}
release=$(release_of "$dir/loop.txt" "$lock_stop" lock)
steps_release=$(release_of "$dir/steps.txt" "$steps_stop" steps)
"$measure" edges "$dir/loop.txt" --signal xdut.start_r --threshold "$threshold" --end "$lock_stop" > "$dir/start_r.edges"
if ! awk -v release="$release" '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 }
    END { exit !(count == 1 && first > release) }' "$dir/start_r.edges"; then
  fail "the detector was not released once after $release s, see $dir/start_r.edges"
fi
awk -v release="$release" -v stop="$lock_stop" -v period="$period" \
  'BEGIN { exit !(release + 40 * period < stop) }' || fail "the release at $release s leaves under 40 periods"

# Lock run figures. The logic raises run with start, so the line is empty at the release and the
# first ph8 edge comes a line delay later. The figures start at the ph0 edge that meets it, and the
# ph0 edges before it still count as cycles from the release.
"$measure" edges "$dir/loop.txt" --signal ph0 --threshold "$threshold" --end "$lock_stop" > "$dir/lock.ph0"
"$measure" edges "$dir/loop.txt" --signal ph8 --threshold "$threshold" --end "$lock_stop" > "$dir/lock.ph8"
first_fb=$(awk -v release="$release" '$1 ~ /^edge_/ && $3 > release { print $3; exit }' "$dir/lock.ph8")
[ -n "$first_fb" ] || fail "no ph8 edge after the release"
measure_from=$(calc "$first_fb - $period / 2")
empty_cycles=$(awk -v release="$release" -v from="$measure_from" \
  '$1 ~ /^edge_/ && $3 >= release && $3 < from { count++ } END { print count + 0 }' "$dir/lock.ph0")
"$measure" loop "$dir/loop.txt" --ref ph0 --fb ph8 --threshold "$threshold" \
  --release "$measure_from" --end "$lock_stop" --window 16 --band 2e-12 > "$dir/loop.figures"
echo "lock run $dir/lock.sp: settle_cycles to cpu_s"
grep -E '^(start_error_ps|static_phase_ps|ripple_pp_ps|settled|cycles) = ' "$dir/loop.figures"
settle=$(awk '$1 == "settle_cycles" && $2 == "=" { print $3 }' "$dir/loop.figures")
[ -n "$settle" ] || fail "no settle_cycles in $dir/loop.figures"
echo "settle_cycles = $((settle + empty_cycles))"
echo "empty_cycles = $empty_cycles"
supply=$(spice_value "$dir/lock.log" supply_a) || fail "no supply current"
echo "power_mw = $(calc "-1000*$supply*$vdd")"
echo "release_ns = $(calc "$release*1e9")"
echo "band = $band"
echo "cpu_s = $(cat "$dir/lock.log.cpu")"
echo "steps run $dir/steps.sp and tuning run $dir/tuning.sp (the pump bench in $dir/pump not counted)"
echo "steps_cpu_s = $(cat "$dir/steps.log.cpu")"
echo "tuning_cpu_s = $(cat "$dir/tuning.log.cpu")"

# lock held through both steps
phase_time=$(calc "$phase_edge * $period")
awk -v release="$steps_release" -v phase="$phase_time" -v period="$period" \
  'BEGIN { exit !(release + 16 * period < phase) }' || fail "the steps run released at $steps_release s, too late to settle"
"$measure" edges "$dir/steps.txt" --signal src_lock --threshold "$threshold" --end "$steps_stop" > "$dir/steps.lock"
"$measure" edges "$dir/steps.txt" --signal src_lock --threshold "$threshold" --end "$steps_stop" --falling > "$dir/steps.unlock"
awk -v phase="$phase_time" '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 }
  END { exit !(count == 1 && first < phase) }' "$dir/steps.lock" || fail "no lock before the phase step, see $dir/steps.lock"
awk '$1 == "edges" { exit $3 != 0 }' "$dir/steps.unlock" || fail "lock dropped in the steps run, see $dir/steps.unlock"

# the model's tables from this corner: the tuning run's band, and the pump bench
flights=("$measure" flights "$dir/tuning.dat" --launch ph0 --arrival ph8 --control vc --threshold "$threshold"
  --end "$(calc "33 * $period + 3e-9")" --band "$band")
rows=$("${flights[@]}" --from 7e-9) || fail "no swept flights in $dir/tuning.dat"
launches=$(awk -v from=7e-9 -v threshold="$threshold" '
  NR > 1 && $1 >= from && previous != "" && previous < threshold && $2 >= threshold { count++ }
  NR > 1 { previous = $2 }
  END { print count + 0 }' "$dir/tuning.dat")
[ "$launches" -eq "$(wc -l <<< "$rows")" ] || fail "$launches launches in the sweep against $(wc -l <<< "$rows") arrivals"
{
  echo "# written by the loop bench's tuning run, band $band, $SIGNOFF_CORNER corner"
  echo "band vc delay_ps"
  sort -k2,2g <<< "$rows"
} > "$dir/step_delay.txt"
[ -s "$dir/pump/model_pump.txt" ] || fail "the pump bench wrote no pump table"

figures=$dir/step_figures.txt
: > "$figures"
need() {
  local log=$1 name line
  shift
  for name in "$@"; do
    line=$(grep -E "^$name = [-+0-9.eE]+$" "$log") || fail "no $name in $log"
    [ "$(wc -l <<< "$line")" -eq 1 ] || fail "$name printed more than once in $log"
    echo "$line" >> "$figures"
  done
}
need "$dir/pump/run.log" deadzone_high_ps deadzone_low_ps switch_width_high_ps switch_width_low_ps
cscale=$(awk -F= 'tolower($1) == ".param cscale" { print $2 }' "$SIGNOFF_HEADER")
[ -n "$cscale" ] || fail "no cscale in $SIGNOFF_HEADER"
capacitance=$(awk '$1 == "Cloop" { sub(/^\{/, "", $4); sub(/p\*cscale\}$/, "", $4); print $4 }' "$root/spice/loop_cap.sp")
[[ $capacitance =~ ^[0-9.]+$ ]] || fail "cannot read Cloop from spice/loop_cap.sp"
cat >> "$figures" <<FIGURES
vsearch_v = $vsearch
pump_reference_mhz = 1200
vref_v = $(calc "$vdd / 2")
loop_capacitance_pf = $(calc "$capacitance * $cscale")
latency_cycles = 1
FIGURES

# the comparison
make -f Makefile -f model/step.mk build/bin/step_bench > "$dir/step_build.log" 2>&1 ||
  { tail -n 30 "$dir/step_build.log" >&2; fail "step_bench build failed"; }
for signal in ph0 ph8; do
  "$measure" edges "$dir/steps.txt" --signal "$signal" --threshold "$threshold" --end "$steps_stop" > "$dir/steps.$signal"
done
vc_at() {
  awk -v at="$1" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vc)") column = i; next }
    column && $1 <= at { value = $column } END { if (value == "") exit 1; print value }' "$dir/steps.txt" ||
    fail "no vc before $1 s in $dir/steps.txt"
}
"$step_bench" --delay "$dir/step_delay.txt" --pump "$dir/pump/model_pump.txt" --figures "$figures" \
  --ref "$dir/steps.ph0" --fb "$dir/steps.ph8" --band "$band" --period 833.333 \
  --from "$(calc "($phase_edge - 8) * $period * 1e12")" \
  --vc-phase "$(vc_at "$phase_time")" --vc-frequency "$(vc_at "$(calc "$frequency_edge * $period")")" \
  > "$dir/step.log" 2>&1 || { cat "$dir/step.log" >&2; fail "the step comparison failed"; }
echo "steps run against the model fitted from the tuning run and the pump bench"
grep -E '^(model_error_pct|phase_step_error_pct|frequency_step_error_pct|phase_first_correction_ps|frequency_first_correction_ps|step_vc_v) = ' \
  "$dir/step.log"
echo "cp_steer_md5 = $steer_md5"
