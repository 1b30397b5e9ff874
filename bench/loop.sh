#!/usr/bin/env bash
# closed loop on transistors at 600 and 1200 MHz under cuatro_ctrl, each from reset through the
# logic's own band search and released from vsearch, then a step of the reference at 1200 MHz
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
for mhz in "${frequencies[@]}"; do
  [[ $mhz == 600 || $mhz == 1200 ]] || fail "LOOP_FREQUENCIES takes one or two of 600 and 1200, not $mhz"
done
step=${LOOP_STEP:-phase}
[[ $step == phase || $step == frequency ]] || fail "LOOP_STEP takes phase or frequency, not $step"

# Schedule in reference cycles. cuatro_ctrl leaves its bench clock for clk_div before the divider's
# first edge and steps one state a logic cycle from there. It launches the first race on that edge,
# decides it on the next, launches and decides the second race on the two after, raises run on the
# fifth edge and start on the sixth, 20 cycles in, about 15 ps from ph0's edge 20 (before it at
# 600 MHz and after it at 1200 MHz at tt). Cycles count from the rise of start, so after (below) or
# one fewer of them come before the window's end. The window of static phase, ripple and power is
# the last eight of those, and at 1200 MHz the step follows at the next edge. The response runs for
# a fixed count of cycles and should end within 2 ps of the phase before the step. At ss, the
# slowest corner, the error was back within 2 ps five cycles after the step, and the count covers
# the 14 cycles of response that the model comparison takes. preset is the length of cp_ref's own
# run.
window=8
first_edge=20
declare -A after=([600]=24 [1200]=20)
declare -A response=([600]=0 [1200]=14)
declare -A preset=([600]=14 [1200]=22)
declare -A tmax=([600]=1p [1200]=1p)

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

# a node's level in FILE at the first point at or after a time
level_at() {
  awk -v name="$2" -v at="$3" '
    NR == 1 { for (i = 1; i <= NF; i++) if (tolower($i) == "v(" name ")" || tolower($i) == name) column = i; next }
    column && $1 >= at { print $column; found = 1; exit }
    END { exit !found }' "$1"
}

# one run, its figures in RUN/figures.txt
loop_run() {
  local mhz=$1 run=$dir/$1 period step_at window_end stop node value drift first lock_cycle lock_flag
  local release count settled_phase source_time cycles from band rises falls vc_end settle supply
  local -a conditions=() levels=() flag=()
  period=$(calc "1e-6/$mhz")
  step_at=$((first_edge + after[$mhz]))
  window_end=$(calc "$step_at*$period")
  stop=$(calc "($step_at+${response[$mhz]})*$period")
  mkdir -p "$run"
  cp "$dir/cosim/cuatro_loop_cosim.so" "$run/"

  # cp_ref alone until its servo and filter have settled, in band 2 as the logic's reset sets it
  cat > "$run/preset.sp" <<DECK
* cp_ref preset, $SIGNOFF_CORNER, $mhz MHz, band 2
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param period=$period stop=$(calc "${preset[$mhz]}*$period")
.param t1lvl=1 t2lvl=1 t3lvl=0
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
  # logic's reset levels (hold high, band 2, run and lvl low) on its pins.
  conditions+=("v(hold)=$vdd" "v(t1)=$vdd" "v(t2)=$vdd" "v(t3)=0" "v(run)=0" "v(lvl)=0")

  # Each latch of retime's launch, window and sign flops holds either level at the operating
  # point, which then fails in gmin and source stepping, so they start as after reset.
  for node in xr2.m1 r2_q xl2.m1 l2_q xw1.m1 w1_q xw2.m1 w2_q xt2.m1 t2_q; do
    conditions+=("v(xdut.xret.$node)=$vdd")
  done
  for node in xss.m1 ss_q xso.m1; do
    conditions+=("v(xdut.xret.$node)=0")
  done
  conditions+=("v(sign)=0")

  {
    echo "* cuatro-delay closed loop, $SIGNOFF_CORNER, $mhz MHz, band from the logic's search"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param period=$period stop=$stop window=$window window_end=$window_end tmax=${tmax[$mhz]}"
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

  # one release by the logic and the detector released after it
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

  # the search's two races launched through retime before the release
  "$measure" edges "$run/loop.txt" --signal xdut.lvl_r --threshold "$threshold" --end "$stop" \
    > "$run/xdut.lvl_r.edges" || return 1
  if ! awk -v release="$release" '$1 == "edges" { count = $3 } $1 ~ /^edge_/ && $3 < release { before++ }
      END { exit !(count == 2 && before == 2) }' "$run/xdut.lvl_r.edges"; then
    echo "loop bench: at $mhz MHz retime did not launch exactly two races before the release at $release s," \
      "see $run/xdut.lvl_r.edges" >&2
    return 1
  fi

  # The calibration timeout comes 24 logic cycles after the release, later than the run's end.
  "$measure" edges "$run/loop.txt" --signal cal_fail --threshold "$threshold" --end "$stop" > "$run/cal_fail.edges" || return 1
  if ! grep -q '^edges = 0$' "$run/cal_fail.edges"; then
    echo "loop bench: at $mhz MHz cal_fail rose before its timeout could end, see $run/cal_fail.edges" >&2
    return 1
  fi

  # the band that the search kept, as t1, t2 and t3 stand at the release
  for node in t1 t2 t3; do
    value=$(level_at "$run/loop.txt" "$node" "$release") || { echo "loop bench: no $node in $run/loop.txt" >&2; return 1; }
    levels+=("$value")
  done
  if ! band=$(awk -v vdd="$vdd" -v levels="${levels[*]}" 'BEGIN {
      split(levels, level, " ")
      for (k = 1; k <= 3; k++) {
        bit[k] = 0
        if (level[k] > 0.9 * vdd) bit[k] = 1
        else if (level[k] >= 0.1 * vdd) exit 1
      }
      if (bit[2] > bit[1] || bit[3] > bit[2]) exit 1
      print bit[1] + bit[2] + bit[3] }'); then
    echo "loop bench: at $mhz MHz t1, t2 and t3 stood at ${levels[*]} V at the release, no band code" >&2
    return 1
  fi
  echo "$band" > "$run/band"

  # lock as the logic raised it, never before the release
  "$measure" edges "$run/loop.txt" --signal freeze --threshold "$threshold" --end "$stop" > "$run/lock.edges" || return 1
  "$measure" edges "$run/loop.txt" --signal freeze --threshold "$threshold" --end "$stop" --falling \
    > "$run/unlock.edges" || return 1
  rises=$(awk '$1 == "edges" { print $3 }' "$run/lock.edges")
  falls=$(awk '$1 == "edges" { print $3 }' "$run/unlock.edges")
  if [ -z "$rises" ] || [ -z "$falls" ]; then
    echo "loop bench: at $mhz MHz no count of freeze's edges, see $run/lock.edges" >&2
    return 1
  fi
  if (( rises > 0 )); then
    if ! awk -v release="$release" '$1 == "edge_0" { exit !($3 > release) }' "$run/lock.edges"; then
      echo "loop bench: at $mhz MHz lock rose before the release at $release s, see $run/lock.edges" >&2
      return 1
    fi
    flag=(--flag freeze)
  fi

  "$measure" loop "$run/loop.txt" --ref ph0 --fb ph8 --threshold "$threshold" --release "$release" \
    --end "$stop" --stop "$window_end" --window $window --band 2e-12 "${flag[@]}" > "$run/loop.figures" || return 1
  cycles=$(awk '$1 == "cycles" { print $3 }' "$run/loop.figures")
  if [ -z "$cycles" ] || (( cycles < after[$mhz] - 1 || cycles > after[$mhz] )); then
    echo "loop bench: at $mhz MHz the window ends $cycles cycles after the release, not ${after[$mhz]}," \
      "so the logic released the loop off the schedule, see $run/loop.figures" >&2
    return 1
  fi
  vc_end=$(level_at "$run/loop.txt" vc "$window_end") || { echo "loop bench: no vc in $run/loop.txt" >&2; return 1; }
  vc_end=$(printf '%.4f' "$vc_end")

  # Released from vsearch in a band faster than T and slower than T/2, ph8 comes early at the first
  # comparison. Otherwise each ph0 edge is paired with ph8's edge within half a period of it, which
  # for a band under T/2 is the one that it launched itself.
  first=$(awk '$1 == "first_error_ps" { print $3 }' "$run/loop.figures")
  if [ -z "$first" ]; then
    echo "loop bench: at $mhz MHz no first comparison, see $run/loop.figures" >&2
    return 1
  fi
  if ! awk "BEGIN { exit !($first < 0) }"; then
    echo "loop bench: at $mhz MHz ph8 came $first ps after ph0 at the first comparison, so band $band" \
      "started slower than the period or faster than half of it" >&2
  fi

  # A phase that never came within 2 ps of its final mean counts the run's cycles and one more.
  settle=$(awk '$1 == "settle_cycles" { print $3 }' "$run/loop.figures")
  if ! grep -q '^settled = 1$' "$run/loop.figures"; then
    settle=$((cycles + 1))
    echo "loop bench: at $mhz MHz band $band did not settle within 2 ps in the $cycles cycles after the release" \
      "(Vc $vc_end V at the window's end), so settle_cycles is $settle, see $run/loop.figures" >&2
  fi

  # lock held from its rise to the end
  lock_flag=0
  if (( rises == 1 && falls == 0 )); then
    lock_flag=1
    lock_cycle=$(awk '$1 == "flag_cycle" { print $3 }' "$run/loop.figures")
  elif (( rises == 0 )); then
    lock_cycle=$((cycles + 1))
    echo "loop bench: at $mhz MHz lock never rose in band $band, whose phase ended at" \
      "$(awk '$1 == "final_phase_ps" { print $3 }' "$run/loop.figures") ps with Vc at $vc_end V," \
      "so lock_cycle is $lock_cycle" >&2
  else
    lock_cycle=$(awk '$1 == "flag_cycle" { print $3 }' "$run/loop.figures")
    echo "loop bench: at $mhz MHz lock rose $rises and fell $falls times, see $run/lock.edges and $run/unlock.edges" >&2
  fi
  [ -n "$lock_cycle" ] || { echo "loop bench: at $mhz MHz no flag_cycle, see $run/loop.figures" >&2; return 1; }

  # A run that did not reach and hold lock has no settling time and removed no error, so it gives
  # neither figure and the rows that take them fail on the missing figure.
  supply=$(spice_value "$run/loop.log" supply_a) || return 1
  {
    if (( lock_flag == 1 )); then
      echo "settle_cycles = $settle"
      grep -E '^start_error_ps = ' "$run/loop.figures"
    fi
    grep -E '^(static_phase_ps|ripple_pp_ps) = ' "$run/loop.figures"
    echo "power_mw = $(calc "-1000*$supply*$vdd")"
  } > "$run/figures.txt"
  (( lock_flag == 1 )) ||
    echo "loop bench: at $mhz MHz the loop did not hold lock, so it gives no settle_cycles and no start_error_ps" >&2
  {
    echo "lock_cycle = $lock_cycle"
    echo "lock_flag = $lock_flag"
  } > "$run/lock.txt"
  (( response[$mhz] > 0 )) || return 0

  # The step: the edges from eight cycles before it, Vc just before it and the time at which the
  # reference source's first moved rising edge crosses vdd/2.
  if (( lock_flag == 0 )) ||
      ! awk -v at="$source_time" '$1 == "flag_time_s" { exit !($3 < at) }' "$run/loop.figures"; then
    echo "loop bench: at $mhz MHz lock was not held from before the step" >&2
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

  # the last two cycles against the phase before the step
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
  fi
}

# Both runs side by side. The model comparison's block runs need the band that the 1200 MHz run's
# search kept, so they start when that run ends, beside the longer 600 MHz run.
declare -A job
for mhz in "${frequencies[@]}"; do
  loop_run "$mhz" & job[$mhz]=$!
done
status=0
fit_run=
for mhz in 1200 600; do
  [ -n "${job[$mhz]:-}" ] || continue
  if ! wait "${job[$mhz]}"; then
    echo "loop bench: the $mhz MHz run failed" >&2
    status=1
  elif (( mhz == 1200 )); then
    bash "$root/bench/loop_fit.sh" "$dir/fit" "$(cat "$dir/1200/band")" > "$dir/fit.log" 2> "$dir/fit.err" &
    fit_run=$!
  fi
done
(( status == 0 )) || exit 1

# the plot takes the 1200 MHz run
if [ -d "$dir/1200" ]; then
  ln -sf 1200/loop.txt "$dir/loop.txt"
  cp "$dir/1200/release_s" "$dir/release_s"
fi

# worse of the two, then each run's own; a figure that one run lacks has no worse
if (( ${#frequencies[@]} == 2 )); then
  for mhz in "${frequencies[@]}"; do
    awk 'NR == FNR { other[$1] = 1; next } $1 in other' "$dir/$(( mhz == 600 ? 1200 : 600 ))/figures.txt" \
      "$dir/$mhz/figures.txt" > "$dir/$mhz/shared_figures.txt"
  done
  shared_rules=$(awk -v rules="$rules" '{ have[$1] = 1 } END {
      n = split(rules, rule, ","); list = ""
      for (k = 1; k <= n; k++) { split(rule[k], part, ":"); if (part[1] in have) list = list (list == "" ? "" : ",") rule[k] }
      print list }' "$dir/${frequencies[0]}/shared_figures.txt")
  "$measure" worse "$dir/${frequencies[0]}/shared_figures.txt" --and "$dir/${frequencies[1]}/shared_figures.txt" \
    --rules "$shared_rules" > "$dir/worse.txt" || fail "no worse figures from the two runs"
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
  awk -v mhz="$mhz" '{ print $1 "_" mhz " = " $3 }' "$dir/$mhz/lock.txt"
  echo "band_$mhz = $(cat "$dir/$mhz/band")"
  echo "cpu_s_$mhz = $(cat "$dir/$mhz/loop.log.cpu")"
  echo "cpu_s_preset_$mhz = $(cat "$dir/$mhz/preset.log.cpu")"
done

# the step at 1200 MHz against the model fitted from this corner's block runs
if [ -n "$fit_run" ]; then
  sed 's/^\(step_[a-z_]*\) = /\1_1200 = /' "$dir/1200/step.txt"
  wait "$fit_run" || { cat "$dir/fit.err" >&2; fail "the model comparison's block runs failed"; }
  grep -E '^fit_' "$dir/fit.log"
  make -f Makefile -f model/step.mk build/bin/step_bench > "$dir/step_build.log" 2>&1 ||
    { tail -n 30 "$dir/step_build.log" >&2; fail "step_bench build failed"; }
  echo "model against the transistors after the $step step at 1200 MHz, each from its own settled phase:"
  "$root/build/bin/step_bench" --delay "$dir/fit/step_delay.txt" --front "$dir/fit/step_front.txt" \
    --charge "$dir/fit/pump/model_charge.txt" \
    --figures "$dir/fit/step_figures.txt" --ref "$dir/1200/step.ph0" --fb "$dir/1200/step.ph8" \
    --band "$(cat "$dir/1200/band")" --period 833.333 --step "$step" --cycles "${response[1200]}" > "$dir/step.log" 2>&1 ||
    { cat "$dir/step.log" >&2; fail "the model comparison failed"; }
  cat "$dir/step.log"
  fit_cpu=$(awk '$1 == "fit_cpu_s" { print $3 }' "$dir/fit.log")
  [ -n "$fit_cpu" ] || fail "no fit_cpu_s from the block runs"
  echo "cpu_s_fit = $fit_cpu"
fi
echo "cpu_s = $(cat "$dir"/*/preset.log.cpu "$dir"/*/loop.log.cpu |
  awk -v fit="${fit_cpu:-0}" '{ total += $1 } END { printf "%.1f", total + fit }')"
