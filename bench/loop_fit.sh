#!/usr/bin/env bash
# usage: bash bench/loop_fit.sh DIR BAND
# The blocks that the loop bench's model comparison needs at this corner, each in its own folder
# under DIR: the band in use around the 1200 MHz lock point with its front cell, the pump's
# delayed-mode charge and its step run, dl_bias's step, and the pump driven by the detector from the
# line's own taps. Writes DIR/step_delay.txt, DIR/step_front.txt and DIR/step_figures.txt for
# step_bench, and prints fit_cpu_s.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
dir=${1:?work folder}
band=${2:?band in use}
root=$PWD
source "$root/bench/common.sh"
source "$root/bench/line_common.sh"

fail() { echo "loop fit: $*" >&2; exit 1; }

mkdir -p "$dir/band" "$dir/line" "$dir/pump" "$dir/bias" "$dir/path"

# the pump beside the flights, and dl_bias's step after them at the band's 1200 MHz lock point
SIGNOFF_DIR=$dir/pump bash "$root/bench/pump.sh" loop > "$dir/pump/run.log" 2> "$dir/pump/error.log" & pump_run=$!

# the band's flight at vsearch, whose lead comes from the bands below
search_flights "$dir/band" > "$dir/band/vsearch_v" || fail "the flights at vsearch failed"
band_table=$dir/band/line_table.txt
vsearch=$(awk -v b="$band" 'NR > 1 && $1 == b { print $2 }' "$band_table")
[ -n "$vsearch" ] || fail "no flight of band $band in $band_table"
table=$dir/line/line_table.txt
{ echo "band vc delay_ps"; awk -v b="$band" 'NR > 1 && $1 == b' "$band_table"; } > "$table"

# Six flights 15 mV apart below vsearch, then two at a time until one is slower than the 1200 MHz
# period. The running line's picks lock 10 to 65 mV under vsearch, but the band that the search
# keeps can lock well under that (band 0 at tt about 115 mV).
names=()
batch=()
step=0
while (( step < 6 )) || ! awk 'NR > 1 && $3 > 833.333 { found = 1 } END { exit !found }' "$table"; do
  (( step < 16 )) || fail "no flight of band $band is slower than 833 ps down to $vc V, see $table"
  while (( step < 6 || ${#batch[@]} < 2 )); do
    step=$((step + 1))
    vc=$(printf '%.4f' "$(calc "$vsearch - 0.015 * $step")")
    lead=$(flight_lead "$table" "$band" "$vc") || fail "no lead at $vc V"
    line_deck "$dir/line" "b${band}_v$vc" line_flight.cir "$(band_code "$band")" ".param vc=$vc lead=$lead"
    batch+=("b${band}_v$vc")
  done
  run_decks "$dir/line" "${batch[@]}" || fail "a flight of band $band failed"
  for name in "${batch[@]}"; do
    delay=$(flight_ps "$dir/line/$name.log") || fail "no edge reached ph2 in $dir/line/$name.log"
    echo "$band ${name#*_v} $delay" >> "$table"
  done
  names+=("${batch[@]}")
  batch=()
done
band_dir=$dir/band
front=$dir/line/front_table.txt
echo "band vc front_ps" > "$front"
value=$(front_ps "$band_dir/b${band}_v$vsearch.log") || fail "no front delay in $band_dir/b${band}_v$vsearch.log"
echo "$band $vsearch $value" >> "$front"
for name in "${names[@]}"; do
  value=$(front_ps "$dir/line/$name.log") || fail "no front delay in $dir/line/$name.log"
  echo "$band ${name#*_v} $value" >> "$front"
done
{
  echo "# written by bench/loop_fit.sh from the short deck on the schematic, band $band, $SIGNOFF_CORNER corner"
  head -n 1 "$table"
  tail -n +2 "$table" | sort -k2,2g
} > "$dir/step_delay.txt"
{
  echo "# written by bench/loop_fit.sh from the same runs, ref's rise to ph0's"
  head -n 1 "$front"
  tail -n +2 "$front" | sort -k2,2g
} > "$dir/step_front.txt"

# the lock point at 1200 MHz must lie inside the flights
lock_vc=$(awk 'NR > 2 && previous != "" && $3 <= 833.333 && before > 833.333 {
    printf "%.4f", previous + (833.333 - before) / ($3 - before) * ($2 - previous); found = 1; exit }
  NR > 2 { previous = $2; before = $3 } END { exit !found }' "$dir/step_delay.txt") ||
  fail "the flights of band $band do not span 833 ps, see $dir/step_delay.txt"
echo "fit_lock_vc_v = $lock_vc"
bash "$root/bench/bias_step.sh" "$dir/bias" "$lock_vc" "$band" > "$dir/bias/run.log" 2> "$dir/bias/error.log" &
bias_run=$!

# the detector driven from the line's own taps at the same lock point, once cp_ref's state is there
wait "$pump_run" || { tail -n 5 "$dir/pump/error.log" >&2; fail "the pump bench's short run failed"; }
[ -s "$dir/pump/model_charge.txt" ] || fail "the pump bench wrote no charge table"
bash "$root/bench/pump_path.sh" "$dir/path" "$band" "$lock_vc" "$dir/pump/ref_1200/state.txt" \
  > "$dir/path/run.log" 2> "$dir/path/error.log" || { tail -n 5 "$dir/path/error.log" >&2; fail "the pump path deck failed"; }
wait "$bias_run" || { tail -n 5 "$dir/bias/error.log" >&2; fail "the dl_bias step failed"; }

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
need "$dir/pump/run.log" charge_vc_low_v slow_charge_fc_per_mv_up slow_charge_fc_per_mv_dn \
  slow_time_constant_ps_up slow_time_constant_ps_dn
need "$dir/bias/run.log" bias_tau_n_ps bias_tau_p_ps
need "$dir/path/run.log" path_lead_ps path_centroid_ps_dn path_centroid_ps_up path_reset_up_ps path_reset_dn_ps
cscale=$(awk -F= 'tolower($1) == ".param cscale" { print $2 }' "$SIGNOFF_HEADER")
[ -n "$cscale" ] || fail "no cscale in $SIGNOFF_HEADER"
capacitance=$(awk '$1 == "Cloop" { sub(/^\{/, "", $4); sub(/p\*cscale\}$/, "", $4); print $4 }' "$root/spice/loop_cap.sp")
[[ $capacitance =~ ^[0-9.]+$ ]] || fail "cannot read Cloop from spice/loop_cap.sp"
cat >> "$figures" <<FIGURES
vsearch_v = $vsearch
pump_reference_mhz = 1200
vref_v = $(calc "$SIGNOFF_VDD / 2")
loop_capacitance_pf = $(calc "$capacitance * $cscale")
FIGURES

pump_cpu=$(awk '$1 == "cpu_s" && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$dir/pump/run.log") ||
  fail "no cpu_s from the pump bench's short run"
bias_cpu=$(awk '$1 == "cpu_s" && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$dir/bias/run.log") ||
  fail "no cpu_s from the dl_bias step"
path_cpu=$(awk '$1 == "cpu_s" && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$dir/path/run.log") ||
  fail "no cpu_s from the pump path deck"
echo "fit_cpu_s_band = $(cpu_total "$dir"/band/*.log.cpu)"
echo "fit_cpu_s_line = $(cpu_total "$dir"/line/*.log.cpu)"
echo "fit_cpu_s_pump = $pump_cpu"
echo "fit_cpu_s_bias = $bias_cpu"
echo "fit_cpu_s_path = $path_cpu"
echo "fit_cpu_s = $(calc "$(cpu_total "$dir"/band/*.log.cpu) + $(cpu_total "$dir"/line/*.log.cpu) + $pump_cpu + $bias_cpu + $path_cpu")"
