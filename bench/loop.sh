#!/usr/bin/env bash
# closed loop on transistors at 600 and 1200 MHz under cuatro_ctrl, each released from vsearch in the
# band the search picks, then a step of the reference at 1200 MHz
set -euo pipefail

root=$PWD
dir=$(cd "${SIGNOFF_DIR:?}" && pwd)
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
measure=$root/build/bin/cuatro_measure
source "$root/bench/common.sh"

fail() { echo "loop bench: $*" >&2; exit 1; }

threshold=$(calc "$vdd/2")
figures=(settle_cycles start_error_ps static_phase_ps ripple_pp_ps power_mw)
rules=settle_cycles:larger,start_error_ps:smaller,static_phase_ps:magnitude,ripple_pp_ps:larger,power_mw:larger

# LOOP_FREQUENCIES="1200" (or "600") runs one end alone while working; the sign-off runs both.
# LOOP_STEP=frequency makes the step at 1200 MHz a 2% rise of the reference frequency in place of
# the phase step of 5% of the period.
read -r -a frequencies <<< "${LOOP_FREQUENCIES:-600 1200}"
step=${LOOP_STEP:-phase}
[[ $step == phase || $step == frequency ]] || fail "LOOP_STEP takes phase or frequency, not $step"

# Schedule in reference cycles. cuatro_ctrl leaves its bench clock for clk_div before the divider's
# first edge, raises run on that edge and start on the next, four cycles later, within a few
# picoseconds of ph0's edge 4 (before it at tt, after it at ss). Cycles count from the rise of
# start, so after (below) or one fewer of them come before the window's end. The window of static
# phase, ripple and power is the last eight of those, and at 1200 MHz the step follows at the next
# edge. The response runs for a fixed count of cycles and must end within 2 ps of the phase before
# the step. At ss, the slowest corner, the error was back within 2 ps five cycles after the step,
# and the count covers the 14 cycles of response that the model comparison takes. preset is the
# length of cp_ref's own run.
window=8
first_edge=4
declare -A after=([600]=24 [1200]=20)
declare -A response=([600]=0 [1200]=14)
declare -A preset=([600]=14 [1200]=22)
declare -A tmax=([600]=1p [1200]=1p)

# The band is the one that the circuit's search picks at this frequency, from the races at vsearch
# as cuatro_ctrl launches them (race_flights in bench/line_common.sh): band 2 from rest, then band 3
# or 1 after a quiet logic cycle. The line table of single running flights at vsearch stays for the
# model comparison's block runs. The loop measurement pairs each ph0 edge with the ph8 edge within
# half a period, so the running line must start between T/2 and T. Shorter, ph8 would be paired
# with its own launch edge.
source "$root/bench/line_common.sh"
mkdir -p "$dir/band"
search_flights "$dir/band" > "$dir/band/vsearch_v" 2> "$dir/band.err" ||
  { cat "$dir/band.err" >&2; fail "the flights at vsearch failed"; }
race_flights "$dir/band" "$(cat "$dir/band/vsearch_v")" > "$dir/band/race.log" 2> "$dir/band/race.err" ||
  { cat "$dir/band/race.err" >&2; fail "the search races failed, see $dir/band"; }
declare -A band
echo "mhz band" > "$dir/band/picks.txt"
for mhz in "${frequencies[@]}"; do
  period=$(calc "1e-6/$mhz")
  pick=$("$measure" race-band "$dir/band/race_table.txt" --mhz "$mhz") || fail "no band from the races at $mhz MHz"
  band[$mhz]=$(awk '$1 == "race_band" { print $3 }' <<< "$pick")
  [ -n "${band[$mhz]}" ] || fail "no band from the races at $mhz MHz"
  echo "$mhz ${band[$mhz]}" >> "$dir/band/picks.txt"
  delay=$(awk -v b="${band[$mhz]}" 'NR > 1 && $1 == b { print $3 * 1e-12 }' "$dir/band/line_table.txt")
  [ -n "$delay" ] || fail "no running flight of band ${band[$mhz]} at vsearch"
  if ! awk "BEGIN { exit !($delay > $period / 2) }"; then
    fail "at $mhz MHz band ${band[$mhz]} delays $delay s at vsearch, under half the period," \
      "so the first comparison would take ph8's own launch edge"
  fi
  echo "loop bench: $mhz MHz, band ${band[$mhz]} from the races" >&2
done

# The model comparison's block runs at this corner, beside the transistor runs: the band in use at
# 1200 MHz, the pump's delayed-mode charge and step run, and dl_bias's step.
fit_run=
if [[ " ${frequencies[*]} " == *" 1200 "* ]]; then
  bash "$root/bench/loop_fit.sh" "$dir/fit" "$dir/band/line_table.txt" "${band[1200]}" > "$dir/fit.log" 2> "$dir/fit.err" &
  fit_run=$!
fi

# cuatro_ctrl for d_cosim, built in this run's folder since vlnggen leaves state in its own
mkdir -p "$dir/cosim"
(cd "$dir/cosim" && ngspice vlnggen -- --top-module cuatro_loop_cosim "$root/tb/cuatro_loop_cosim.v" \
  "$root"/rtl/cuatro_sync.sv "$root"/rtl/cuatro_regs.sv "$root"/rtl/cuatro_seq.sv "$root"/rtl/cuatro_lock.sv \
  "$root"/rtl/cuatro_ctrl.sv > vlnggen.log 2>&1) || fail "vlnggen failed, see $dir/cosim/vlnggen.log"
[ -s "$dir/cosim/cuatro_loop_cosim.so" ] || fail "vlnggen wrote no cuatro_loop_cosim.so"

# Reference source as a PWL of 15 ps edges, rising edge k starting at its time and falling half a
# period later. With a phase step every edge from the step on comes T/20 late. With a frequency step
# the period is T/1.02 from the edge before the step, so the step's edge is the first that moves.
reference_pwl() {
  local period=$1 edges=$2 kind=$3 at=$4
  awk -v period="$period" -v edges="$edges" -v kind="$kind" -v at="$at" -v vdd="$vdd" 'BEGIN {
    fast = period / 1.02
    printf "vsrc_ref src_ref 0 pwl("
    for (k = 0; k < edges; k++) {
      t = k * period; high = period / 2
      if (kind == "phase" && k >= at) t += period / 20
      if (kind == "frequency" && k >= at - 1) { t = (at - 1) * period + (k - at + 1) * fast; high = fast / 2 }
      printf "%s%.9e 0 %.9e %s %.9e %s %.9e 0", k ? "\n+ " : "", t, t + 15e-12, vdd, t + high, vdd, t + high + 15e-12
    }
    print ")"
  }'
}

# time at which rising edge AT of the reference source starts, after the step of that kind
edge_start() {
  awk -v period="$1" -v at="$2" -v kind="$3" 'BEGIN {
    t = kind == "phase" ? (at + 0.05) * period : (at - 1) * period + period / 1.02
    printf "%.9e\n", t }'
}

# one run, its figures in RUN/figures.txt
loop_run() {
  local mhz=$1 run=$dir/$1 period step_at window_end stop edges node value drift first lock_cycle
  local release count settled_phase source_time cycles from
  local -a conditions=()
  period=$(calc "1e-6/$mhz")
  step_at=$((first_edge + after[$mhz]))
  window_end=$(calc "$step_at*$period")
  stop=$(calc "($step_at+${response[$mhz]})*$period")
  mkdir -p "$run"
  cp "$dir/cosim/cuatro_loop_cosim.so" "$run/"

  # cp_ref alone until its servo and filter have settled
  cat > "$run/preset.sp" <<DECK
* cp_ref preset, $SIGNOFF_CORNER, $mhz MHz, band ${band[$mhz]}
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param period=$period stop=$(calc "${preset[$mhz]}*$period")
.param t1lvl=$((band[$mhz] >= 1)) t2lvl=$((band[$mhz] >= 2)) t3lvl=$((band[$mhz] >= 3))
.include "$root/bench/cpref_preset.cir"
DECK
  run_spice "$run/preset.sp" "$run/preset.log" || return 1

  # Its last four periods must move iref and the servo's output by less than 5 mV. A servo left at a
  # rail moves them by tens of millivolts. At ss and 1200 MHz, the slowest case, 22 periods move iref
  # by 1.0 mV in the last four and leave it within 0.15 mV of its final level.
  for node in iref vg; do
    value=$(spice_value "$run/preset.log" ${node}_end) || return 1
    drift=$(spice_value "$run/preset.log" ${node}_back) || return 1
    drift=$(calc "$value - $drift")
    if ! awk "BEGIN { exit !($drift < 5e-3 && $drift > -5e-3) }"; then
      echo "loop bench: at $mhz MHz cp_ref's $node moved $drift V over the last four periods of its preset, see $run/preset.log" >&2
      return 1
    fi
  done
  for node in x vg vgz diode filter; do
    value=$(spice_value "$run/preset.log" ${node}_end) || return 1
    conditions+=("v(xdut.xpump.xref.$node)=$value")
  done
  value=$(spice_value "$run/preset.log" iref_end) || return 1
  conditions+=("v(xdut.xpump.iref)=$value")

  # d_cosim's outputs reach the circuit only after their delay, so the operating point takes the
  # logic's reset levels (hold high, band 2) on the pins that it drives high.
  conditions+=("v(hold)=$vdd" "v(t1)=$vdd" "v(t2)=$vdd" "v(t3)=0")

  {
    echo "* cuatro-delay closed loop, $SIGNOFF_CORNER, $mhz MHz, band ${band[$mhz]}"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param period=$period stop=$stop window=$window window_end=$window_end tmax=${tmax[$mhz]}"
    echo ".param bandhi=$((band[$mhz] >> 1)) bandlo=$((band[$mhz] & 1))"
    if (( response[$mhz] > 0 )); then
      reference_pwl "$period" "$((step_at + response[$mhz] + 1))" "$step" "$step_at"
    else
      reference_pwl "$period" "$((step_at + 1))" none 0
    fi
    echo "* cp_ref's servo and filter as its own run at this frequency left them"
    echo ".ic ${conditions[*]}"
    echo ".include \"$root/bench/loop.cir\""
  } > "$run/loop.sp"
  if (( response[$mhz] > 0 )); then
    source_time=$(edge_start "$period" "$step_at" "$step")
    echo ".meas tran vc_before_step find v(vc) at=$source_time" >> "$run/loop.sp"
  fi
  run_spice "$run/loop.sp" "$run/loop.log" || return 1

  # one release by the logic, the detector released after it, no search race launched on the
  # bench clock, and no calibration failure
  "$measure" edges "$run/loop.txt" --signal start --threshold "$threshold" --end "$stop" > "$run/start.edges" || return 1
  release=$(awk '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 } END { if (count == 1) print first }' \
    "$run/start.edges")
  if [ -z "$release" ]; then
    echo "loop bench: at $mhz MHz the logic did not raise start once, see $run/start.edges" >&2
    return 1
  fi
  echo "$release" > "$run/release_s"
  "$measure" edges "$run/loop.txt" --signal xdut.start_r --threshold "$threshold" --end "$stop" \
    > "$run/start_r.edges" || return 1
  if ! awk -v release="$release" '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 }
      END { exit !(count == 1 && first > release) }' "$run/start_r.edges"; then
    echo "loop bench: at $mhz MHz the detector was not released once after $release s, see $run/start_r.edges" >&2
    return 1
  fi
  for node in xdut.lvl_r cal_fail; do
    "$measure" edges "$run/loop.txt" --signal "$node" --threshold "$threshold" --end "$stop" > "$run/$node.edges" || return 1
    if ! grep -q '^edges = 0$' "$run/$node.edges"; then
      echo "loop bench: at $mhz MHz $node rose, see $run/$node.edges" >&2
      return 1
    fi
  done

  "$measure" loop "$run/loop.txt" --ref ph0 --fb ph8 --threshold "$threshold" --release "$release" \
    --end "$stop" --stop "$window_end" --window $window --band 2e-12 --flag freeze > "$run/loop.figures" || return 1
  if ! grep -q '^settled = 1$' "$run/loop.figures"; then
    echo "loop bench: at $mhz MHz the phase has not settled before the last $window cycles, see $run/loop.figures" >&2
    return 1
  fi
  cycles=$(awk '$1 == "cycles" { print $3 }' "$run/loop.figures")
  if [ -z "$cycles" ] || (( cycles < after[$mhz] - 1 || cycles > after[$mhz] )); then
    echo "loop bench: at $mhz MHz the window ends $cycles cycles after the release, not ${after[$mhz]}," \
      "so the logic released the loop off the schedule, see $run/loop.figures" >&2
    return 1
  fi

  # released from vsearch with the line faster than T, ph8 must come early at the first comparison
  first=$(awk '$1 == "first_error_ps" { print $3 }' "$run/loop.figures")
  if [ -z "$first" ] || ! awk "BEGIN { exit !($first < 0) }"; then
    echo "loop bench: at $mhz MHz ph8 came $first ps after ph0 at the first comparison, so the line" \
      "did not start faster than the period, see $run/loop.figures" >&2
    return 1
  fi

  # lock asserted once and held to the end
  "$measure" edges "$run/loop.txt" --signal freeze --threshold "$threshold" --end "$stop" --falling \
    > "$run/unlock.edges" || return 1
  if ! grep -q '^edges = 0$' "$run/unlock.edges"; then
    echo "loop bench: at $mhz MHz lock dropped, see $run/unlock.edges" >&2
    return 1
  fi
  lock_cycle=$(awk '$1 == "flag_cycle" { print $3 }' "$run/loop.figures")

  value=$(spice_value "$run/loop.log" supply_a) || return 1
  {
    grep -E '^(settle_cycles|start_error_ps|static_phase_ps|ripple_pp_ps) = ' "$run/loop.figures"
    echo "power_mw = $(calc "-1000*$value*$vdd")"
  } > "$run/figures.txt"
  echo "lock_cycle = $lock_cycle" > "$run/lock.txt"
  (( response[$mhz] > 0 )) || return 0

  # The step: lock before it, the edges from eight cycles before it, Vc just before it and the time
  # at which the reference source's first moved rising edge crosses vdd/2.
  if ! awk -v at="$source_time" '$1 == "flag_time_s" { exit !($3 < at) }' "$run/loop.figures"; then
    echo "loop bench: at $mhz MHz lock was not asserted before the step, see $run/loop.figures" >&2
    return 1
  fi
  echo "$(calc "$source_time + 7.5e-12")" > "$run/step_edge_s"
  spice_value "$run/loop.log" vc_before_step > "$run/vc_before_step_v" || return 1
  from=$(calc "($step_at - 8.5) * $period")
  for node in ph0 ph8; do
    "$measure" edges "$run/loop.txt" --signal $node --threshold "$threshold" --end "$stop" > "$run/$node.edges" || return 1
    awk -v from="$from" '$1 ~ /^edge_/ && $3 >= from { kept[n++] = $3 }
      END { print "edges = " n; for (k = 0; k < n; k++) printf "edge_%d = %s\n", k, kept[k] }' \
      "$run/$node.edges" > "$run/step.$node"
  done

  # the last two cycles back within 2 ps of the phase before the step
  settled_phase=$(awk '$1 == "final_phase_ps" { print $3 }' "$run/loop.figures")
  "$measure" loop "$run/loop.txt" --ref ph0 --fb ph8 --threshold "$threshold" --release "$source_time" \
    --end "$stop" --window 2 > "$run/step.figures" || return 1
  count=$(awk '$1 == "cycles" { print $3 }' "$run/step.figures")
  if [ -z "$count" ] || (( count < response[$mhz] )); then
    echo "loop bench: at $mhz MHz $count cycles after the step against ${response[$mhz]}, see $run/step.figures" >&2
    return 1
  fi
  awk -v settled="$settled_phase" '$1 == "final_phase_ps" { mean = $3 } $1 == "ripple_pp_ps" { spread = $3 }
    END { d = mean - settled; if (d < 0) d = -d; printf "step_last_error_ps = %.4f\n", d + spread / 2 }' \
    "$run/step.figures" > "$run/step.txt"
  if ! awk '$1 == "step_last_error_ps" { exit !($3 <= 2) }' "$run/step.txt"; then
    echo "loop bench: at $mhz MHz the last two cycles after the $step step lie $(cat "$run/step.txt") from the" \
      "phase before it, over 2 ps, see $run/step.figures" >&2
    return 1
  fi
}

# both runs side by side
declare -A job
for mhz in "${frequencies[@]}"; do
  loop_run "$mhz" & job[$mhz]=$!
done
status=0
for mhz in "${frequencies[@]}"; do
  wait "${job[$mhz]}" || { echo "loop bench: the $mhz MHz run failed" >&2; status=1; }
done
(( status == 0 )) || exit 1

# the plot takes the 1200 MHz run
if [ -d "$dir/1200" ]; then
  ln -sf 1200/loop.txt "$dir/loop.txt"
  cp "$dir/1200/release_s" "$dir/release_s"
fi

# worse of the two, then each run's own
if (( ${#frequencies[@]} == 2 )); then
  "$measure" worse "$dir/${frequencies[0]}/figures.txt" --and "$dir/${frequencies[1]}/figures.txt" --rules "$rules" \
    > "$dir/worse.txt" || fail "no worse figures from the two runs"
  cat "$dir/worse.txt"
elif (( ${#frequencies[@]} == 1 )); then
  cat "$dir/${frequencies[0]}/figures.txt"
else
  fail "LOOP_FREQUENCIES takes one or two of 600 and 1200"
fi
for mhz in "${frequencies[@]}"; do
  for name in "${figures[@]}"; do
    awk -v name="$name" -v mhz="$mhz" '$1 == name { print name "_" mhz " = " $3 }' "$dir/$mhz/figures.txt"
  done
  echo "lock_cycle_$mhz = $(awk '{ print $3 }' "$dir/$mhz/lock.txt")"
  echo "band_$mhz = ${band[$mhz]}"
  echo "cpu_s_$mhz = $(cat "$dir/$mhz/loop.log.cpu")"
  echo "cpu_s_preset_$mhz = $(cat "$dir/$mhz/preset.log.cpu")"
done
cat "$dir/band/race.log"
echo "cpu_s_bands = $(cat "$dir"/band/*.log.cpu | awk '{ total += $1 } END { printf "%.1f", total }')"

# the step at 1200 MHz against the model fitted from this corner's block runs
if [ -n "$fit_run" ]; then
  sed 's/^\(step_[a-z_]*\) = /\1_1200 = /' "$dir/1200/step.txt"
  wait "$fit_run" || { cat "$dir/fit.err" >&2; fail "the model comparison's block runs failed"; }
  grep -E '^fit_' "$dir/fit.log"
  make -f Makefile -f model/step.mk build/bin/step_bench > "$dir/step_build.log" 2>&1 ||
    { tail -n 30 "$dir/step_build.log" >&2; fail "step_bench build failed"; }
  echo "model against the transistors after the $step step at 1200 MHz, each from its own settled phase:"
  "$root/build/bin/step_bench" --delay "$dir/fit/step_delay.txt" --charge "$dir/fit/pump/model_charge.txt" \
    --figures "$dir/fit/step_figures.txt" --ref "$dir/1200/step.ph0" --fb "$dir/1200/step.ph8" \
    --band "${band[1200]}" --period 833.333 --step "$step" --cycles "${response[1200]}" > "$dir/step.log" 2>&1 ||
    { cat "$dir/step.log" >&2; fail "the model comparison failed"; }
  cat "$dir/step.log"
  fit_cpu=$(awk '$1 == "fit_cpu_s" { print $3 }' "$dir/fit.log")
  [ -n "$fit_cpu" ] || fail "no fit_cpu_s from the block runs"
  echo "cpu_s_fit = $fit_cpu"
fi
echo "cpu_s = $(cat "$dir"/band/*.log.cpu "$dir"/*/preset.log.cpu "$dir"/*/loop.log.cpu |
  awk -v fit="${fit_cpu:-0}" '{ total += $1 } END { printf "%.1f", total + fit }')"
