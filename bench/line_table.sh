#!/usr/bin/env bash
# usage: bash bench/line_table.sh DIR [STEP]
# Writes DIR/line_table.txt (band vc delay_ps) of this corner from the short deck, one flight a
# row, the same table with a title line as DIR/model_dline.txt for the model, the front cell's delay
# of the same runs as DIR/model_front.txt (band vc front_ps), and prints vsearch_v and the CPU of
# its runs. Rows under vsearch lie STEP apart (default 0.02 V).
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
dir=${1:?work folder}
step=${2:-0.02}
source bench/common.sh
source bench/line_common.sh

fail() { echo "line table: $*" >&2; exit 1; }

measure_tool=$PWD/build/bin/cuatro_measure
[ -x "$measure_tool" ] || fail "$measure_tool is missing, run make measure"
mkdir -p "$dir"

# Rows at vhigh, the top of the pump's window, and from vsearch down each band that the search
# can leave in use, until the delay passes the band's slowest lock point by 5%. That covers the
# 2% relock step and the model's cubic past the last lock point.
# Every flight but band 0's first starts after a falling edge at half its expected flight, as in a
# running line locked at that period. Band 0 switches no capacitor in, so its first flight runs from
# rest. The rows at vsearch go first, a band at a time, to give each the band below's flight.
vsearch=$(search_flights "$dir") || fail "the flights at vsearch failed"
vhigh=$(calc "$SIGNOFF_VDD - 0.12")
table=$dir/line_table.txt
for round in $(seq 1 20); do
  plan=$("$measure_tool" table-plan "$table" --vsearch "$vsearch" --vhigh "$vhigh" --step "$step" --vfloor 0.12 --margin 0.05) ||
    fail "no plan for the next rows"
  [ -n "$plan" ] || break
  names=()
  while read -r band vc; do
    name=b${band}_v$vc
    lead=$(flight_lead "$table" "$band" "$vc") || fail "band $band: no lead at $vc V"
    line_deck "$dir" "$name" line_flight.cir "$(band_code "$band")" ".param vc=$vc lead=$lead"
    names+=("$name")
  done <<< "$plan"
  run_decks "$dir" "${names[@]}" || fail "a flight of round $round failed"
  while read -r band vc; do
    delay=$(flight_ps "$dir/b${band}_v$vc.log") || fail "band $band: no edge reached ph2 at $vc V"
    echo "$band $vc $delay" >> "$table"
  done <<< "$plan"
done
[ -z "$plan" ] || fail "the plan did not end in 20 rounds"

model_tables "$dir" || fail "no model tables"
echo "vsearch_v = $vsearch"
echo "line_table_rows = $(( $(wc -l < "$table") - 1 ))"
echo "line_table_cpu_s = $(cpu_total "$dir"/*.log.cpu)"
