#!/usr/bin/env bash
# the search's races through the whole line with retime and div4 (bench/race.cir), each against the
# short race deck's flight
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
dir=$SIGNOFF_DIR
source bench/common.sh
source bench/line_common.sh

fail() { echo "race bench: $*" >&2; exit 1; }

race_flights "$dir/short" > "$dir/short.log" 2> "$dir/short.err" ||
  { cat "$dir/short.err" >&2; fail "the short race decks failed, see $dir/short"; }
vsearch=$(spice_value "$dir/short/vsearch.log" "v(vsearch)") || fail "no vsearch from the short race decks"
short=$dir/short/race_table.txt

names=()
for mhz in 1200 600; do
  for second in 3 1; do
    line_deck "$dir" "whole_${mhz}_b$second" race.cir ".param period=$(calc "1e-6 / $mhz") vc=$vsearch second=$second"
    names+=("whole_${mhz}_b$second")
  done
done
run_decks "$dir" "${names[@]}" || fail "a whole-line race deck failed"

# A race's flight runs from its launching ph0 edge to ph8. The sampler sees it as the period plus
# the time by which ds trails cs, so sign = 1 exactly when that is shorter than the period.
half=$(calc "$SIGNOFF_VDD / 2")
declare -A seen=()
for mhz in 1200 600; do
  period=$(calc "1e6 / $mhz")
  for second in 3 1; do
    log=$dir/whole_${mhz}_b$second.log
    if grep '^race deck:' "$log" >&2 || ! spice_value "$log" race_end > /dev/null; then
      fail "the race deck $log did not run to its end"
    fi
    for race in 0 1; do
      band=$(( race == 0 ? 2 : second ))
      [ -z "${seen[$band $mhz]:-}" ] || continue
      seen[$band $mhz]=1
      for figure in ph0 ph8 ds cs sample; do
        value=$(spice_value "$log" "${figure}_$race") || fail "no ${figure}_$race in $log"
        printf -v "${figure}_at" '%s' "$value"
      done
      whole=$(calc "($ph8_at - $ph0_at) * 1e12")
      sampled=$(calc "$period + ($ds_at - $cs_at) * 1e12")
      sign=$(awk -v s="$sample_at" -v h="$half" 'BEGIN { print (s > h ? 1 : 0) }')
      flight=$(awk -v b="$band" -v p="$period" '/^[0-9]/ && $1 == b && ($2 - p < 0.01 && p - $2 < 0.01) { print $3 }' "$short")
      [ -n "$flight" ] || fail "no band $band row at $period ps in $short"

      # the sample must agree with the sampler's flight, except within its setup
      if ! awk -v f="$sampled" -v p="$period" -v s="$sign" \
        'BEGIN { d = f - p; exit !((d < -5 && s == 1) || (d > 5 && s == 0) || (d >= -5 && d <= 5)) }'; then
        fail "$log: band $band's race is $sampled ps at the sampler against $period ps, and sign was $sign"
      fi
      printf 'race_%d_b%d_whole_ps = %.2f\n' "$mhz" "$band" "$whole"
      printf 'race_%d_b%d_short_ps = %.2f\n' "$mhz" "$band" "$flight"
      printf 'race_%d_b%d_whole_minus_short_ps = %.2f\n' "$mhz" "$band" "$(calc "$whole - $flight")"
      printf 'race_%d_b%d_sampled_ps = %.2f\n' "$mhz" "$band" "$sampled"
      echo "race_${mhz}_b${band}_sign = $sign"
    done
  done
done
grep -E '^race_cpu_s = ' "$dir/short.log"
echo "whole_race_cpu_s = $(cpu_total "$dir"/whole_*.log.cpu)"
echo "cpu_s = $(cpu_total "$dir"/whole_*.log.cpu "$dir"/short/*.log.cpu)"
