#!/usr/bin/env bash
# block benches at this corner, each in its own folder, then the loop model with the verilated logic
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

fail() { echo "model bench: $*" >&2; exit 1; }
source bench/common.sh
source bench/line_common.sh

make build/bin/cuatro_measure build/bin/model_bench > "$dir/build.log" 2>&1 ||
  { tail -n 30 "$dir/build.log" >&2; fail "build failed"; }

# block benches side by side, the same scripts as their own benches, sharing no results with them
block_bench() {
  local name=$1; shift
  mkdir -p "$dir/$name"
  SIGNOFF_DIR=$dir/$name "$@" > "$dir/$name/run.log" 2> "$dir/$name/error.log"
}
block_bench line bash bench/line_table.sh "$dir/line" & line=$!
block_bench pump bash bench/pump.sh & pump=$!
block_bench retime bash bench/timing.sh retime & retime=$!
block_bench bias bash bench/bias_step.sh "$dir/bias" & bias=$!
block_bench race race_flights "$dir/race" & race=$!
status=0
for name in line pump retime bias race; do
  if ! wait "${!name}"; then
    echo "model bench: the $name bench failed:" >&2
    tail -n 5 "$dir/$name/error.log" >&2
    status=1
  fi
done

# The line table runs from vsearch down past each band's slowest lock point where the running line
# hands over, and the races, slower than the running line, keep some bands for longer periods, so
# the table takes rows further down those bands too.
if [ -s "$dir/line/line_table.txt" ] && [ -s "$dir/race/race_table.txt" ]; then
  level=$(awk '$1 == "vsearch_v" && $2 == "=" { print $3 }' "$dir/line/run.log")
  race_rows "$dir/line" "$dir/line/line_table.txt" "$dir/race/race_table.txt" "$level" 0.02 2> "$dir/line/rows.err" &&
    model_tables "$dir/line" 2>> "$dir/line/rows.err" ||
    { cat "$dir/line/rows.err" >&2; fail "the line table's rows under the races' picks failed"; }
fi

# The charge's timing with the detector driven from the line's own taps, in the band that the running
# line takes at 1200 MHz and at its lock point there. It runs even when a block bench above failed,
# so that every table of the corner is written.
if [ -s "$dir/line/line_table.txt" ] && [ -s "$dir/pump/ref_1200/state.txt" ]; then
  level=$(printf '%.4f' "$(awk '$1 == "vsearch_v" && $2 == "=" { print $3 }' "$dir/line/run.log")")
  read -r path_band path_vc < <(lock_point "$dir/line/line_table.txt" "$level" 833.333) ||
    fail "no lock point at 1200 MHz in $dir/line/line_table.txt"
  mkdir -p "$dir/path"
  bash bench/pump_path.sh "$dir/path" "$path_band" "$path_vc" "$dir/pump/ref_1200/state.txt" \
    > "$dir/path/run.log" 2> "$dir/path/error.log" ||
    { tail -n 5 "$dir/path/error.log" >&2; fail "the pump path deck failed"; }
  echo "pump path: band $path_band at $path_vc V"
fi
(( status == 0 )) || exit 1

# what the model needs from each
[ -s "$dir/line/model_dline.txt" ] || fail "the line table wrote no delay table ($dir/line/model_dline.txt)"
[ -s "$dir/line/model_front.txt" ] || fail "the line table wrote no front table ($dir/line/model_front.txt)"
[ -s "$dir/pump/model_pump.txt" ] || fail "the pump bench wrote no pump table ($dir/pump/model_pump.txt)"
[ -s "$dir/path/run.log" ] || fail "the pump path deck did not run"
[ -s "$dir/race/race_table.txt" ] || fail "the race decks wrote no race table ($dir/race/race_table.txt)"
race_shares "$dir/race/race_table.txt" "$dir/line/line_table.txt" "$(awk '$1 == "vsearch_v" && $2 == "=" { print $3 }' "$dir/line/run.log")" ||
  fail "no running flight at vsearch for the races"
figures=$dir/model_figures.txt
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
need "$dir/line/run.log" vsearch_v
need "$dir/pump/run.log" preset_cycles ref_settle_cycles \
  charge_ratio_low_up charge_ratio_low_dn charge_ratio_high_up charge_ratio_high_dn \
  charge_ratio_low_up_600 charge_ratio_low_dn_600 charge_ratio_high_up_600 charge_ratio_high_dn_600 iref_1200_ua iref_600_ua
need "$dir/retime/run.log" start_r_after_ph0_rise_ps narrow_early_ps narrow_late_ps wide_early_ps wide_late_ps harm_at_t harm_at_2t \
  sign_d0p9t sign_d1p2t sign_d1p6t sign_d0p9t_held sign_d1p2t_held sign_d1p6t_held \
  launch_error_ps_d0p9t launch_error_ps_d1p2t launch_error_ps_d1p6t
need "$dir/bias/run.log" bias_tau_n_ps bias_tau_p_ps
need "$dir/path/run.log" path_lead_ps path_centroid_ps_dn path_centroid_ps_up path_reset_up_ps path_reset_dn_ps

need "$dir/pump/run.log" charge_vc_high_v charge_vc_low_v

# The pump's slow tail may be refused by its fit, in which case the model gives its gains and
# withholds its acquisition figures.
for name in slow_charge_fc_per_mv_up slow_charge_fc_per_mv_dn slow_time_constant_ps_up slow_time_constant_ps_dn; do
  line=$(grep -E "^$name = [-+0-9.eE]+$" "$dir/pump/run.log") || continue
  [ "$(wc -l <<< "$line")" -eq 1 ] || fail "$name printed more than once in $dir/pump/run.log"
  echo "$line" >> "$figures"
done

# The pump bench's table is at 1200 MHz, and vref_gen sets vref at vdd/2. The loop capacitor is read from
# its netlist at this corner's cscale.
cscale=$(awk -F= 'tolower($1) == ".param cscale" { print $2 }' "$SIGNOFF_HEADER")
[ -n "$cscale" ] || fail "no cscale in $SIGNOFF_HEADER"
capacitance=$(awk '$1 == "Cloop" { sub(/^\{/, "", $4); sub(/p\*cscale\}$/, "", $4); print $4 }' spice/loop_cap.sp)
[[ $capacitance =~ ^[0-9.]+$ ]] || fail "cannot read Cloop from spice/loop_cap.sp"
cat >> "$figures" <<FIGURES
pump_reference_mhz = 1200
vref_v = $(awk -v v="$vdd" 'BEGIN { print v / 2 }')
loop_capacitance_pf = $(awk -v c="$capacitance" -v s="$cscale" 'BEGIN { print c * s }')
FIGURES

TIMEFORMAT=%3U+%3S
{ time build/bin/model_bench --delay "$dir/line/model_dline.txt" --front "$dir/line/model_front.txt" \
  --pump "$dir/pump/model_pump.txt" --charge "$dir/pump/model_charge.txt" \
  --charge-600 "$dir/pump/model_charge_600.txt" --race "$dir/race/race_table.txt" --figures "$figures" \
  > "$dir/model.log" 2>&1; } 2> "$dir/model.time" || { cat "$dir/model.log" >&2; fail "the model did not run"; }
grep -q '^failures = [0-9]*$' "$dir/model.log" || { cat "$dir/model.log" >&2; fail "the model gave no result"; }
cat "$dir/model.log"

# CPU of the block runs and the model
cpu() { awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$1"; }
line_cpu=$(cpu_total "$dir"/line/*.log.cpu)
pump_cpu=$(cpu "$dir/pump/run.log" cpu_s) || fail "no cpu_s from the pump bench"
retime_cpu=$(cpu "$dir/retime/run.log" cpu_s) || fail "no cpu_s from the retime bench"
bias_cpu=$(cpu "$dir/bias/run.log" cpu_s) || fail "no cpu_s from the bias step"
path_cpu=$(cpu "$dir/path/run.log" cpu_s) || fail "no cpu_s from the pump path deck"
race_cpu=$(cpu "$dir/race/run.log" race_cpu_s) || fail "no race_cpu_s from the race decks"
model_cpu=$(awk -F+ 'END { print $1 + $2 }' "$dir/model.time")
echo "cpu_s_line = $line_cpu"
echo "cpu_s_pump = $pump_cpu"
echo "cpu_s_retime = $retime_cpu"
echo "cpu_s_bias = $bias_cpu"
echo "cpu_s_path = $path_cpu"
echo "cpu_s_race = $race_cpu"
echo "cpu_s_model = $model_cpu"
printf 'cpu_s = %.1f\n' "$(calc "$line_cpu + $pump_cpu + $retime_cpu + $bias_cpu + $path_cpu + $race_cpu + $model_cpu")"
