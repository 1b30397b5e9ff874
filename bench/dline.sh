#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
source bench/common.sh

fail() { echo "dline bench: $*" >&2; exit 1; }

measure_tool=$root/build/bin/cuatro_measure
[ -x "$measure_tool" ] || fail "$measure_tool is missing, run make measure"

# The window of vc is the plan's, where the pump holds its current. Its ends come from one edge
# through the line with vc held there. The swept table runs from above the window down to
# vsearch - 0.14 V. A band step near 1.5 and a log-slope near 6 /V put the lowest lock point
# that a search can give about 0.07 V under vsearch, and band 3's flights at vlow take up to
# 12 ns, so a sweep down to vlow would cost several times as much.
vlow=0.12
vhigh=$(calc "$vdd - 0.12")
threshold=$(calc "$vdd / 2")

# wrapper deck NAME.sp around bench/DECK, with .param lines
write_deck() {
  local name=$1 deck=$2 line
  shift 2
  {
    echo "* dline bench, $name, $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    for line in "$@"; do echo "$line"; done
    echo ".include \"$root/bench/$deck\""
  } > "$dir/$name.sp"
}

band_code() {
  echo ".param band=$1 t1lvl=$(($1 >= 1)) t2lvl=$(($1 >= 2)) t3lvl=$(($1 >= 3))"
}

deck_param() {
  local deck=$1 name=$2
  awk -v name="$name" '$1 == ".param" {
    for (i = 2; i <= NF; i++) { split($i, pair, "="); if (pair[1] == name) { print pair[2]; found = 1; exit } }
  } END { exit !found }' "$deck" || fail "no .param $name in $deck"
}

# two runs at a time
run_pairs() {
  local kind=$1 band pids=()
  for band in 0 1 2 3; do
    run_spice "$dir/$kind$band.sp" "$dir/$kind$band.log" &
    pids+=($!)
    if [ "${#pids[@]}" -eq 2 ]; then
      for pid in "${pids[@]}"; do wait "$pid" || fail "$kind run failed"; done
      pids=()
    fi
  done
}

write_deck vsearch dline_vsearch.cir
run_spice "$dir/vsearch.sp" "$dir/vsearch.log" || fail "vsearch run failed"
vsearch=$(awk '$1 == "v(vsearch)" && $2 == "=" { print $3; exit }' "$dir/vsearch.log")
[ -n "$vsearch" ] || fail "no vsearch in $dir/vsearch.log"

vbottom=$(calc "$vsearch - 0.14")

# the slowest flight of each band at the bottom of its ramp sizes its sweep, and one flight
# with vc at vlow gives the slow end of the window
for band in 0 1 2 3; do
  write_deck "slow$band" dline_slowest.cir "$(band_code "$band")" ".param vbottom=$vbottom"
  write_deck "end$band" dline_slowest.cir "$(band_code "$band")" ".param vbottom=$vlow"
done
run_pairs slow
run_pairs end

for band in 0 1 2 3; do
  slowest=$(spice_value "$dir/slow$band.log" slowest) || fail "band $band: no edge reached ph8 at the bottom of the sweep"
  sweep=$("$measure_tool" sweep-plan --band "$band" --slowest "$slowest" --vsearch "$vsearch" --vhigh "$vhigh" \
    --vbottom "$vbottom") || fail "band $band: no sweep for a slowest flight of $slowest s"
  write_deck "band$band" dline.cir "$(band_code "$band")" "$sweep"
done
run_pairs band

table=$dir/dline_table.txt
echo "band vc delay_ps" > "$table"

# The table holds the swept flights only, since the hold runs at another reference period and
# its flight does not line up with the sweep. The hold flight gives band 0's delay at vsearch.
for band in 0 1 2 3; do
  deck=$dir/band$band.sp
  stop=$(deck_param "$deck" stop)
  top_time=$(deck_param "$deck" top_time)
  flights=("$measure_tool" flights "$dir/band$band.dat" --launch ph0 --arrival ph8 --control vc
    --threshold "$threshold" --end "$stop" --band "$band")
  late_rows=$("${flights[@]}" --from "$(deck_param "$deck" search_from)") || fail "band $band: no flights in the hold"
  swept_rows=$("${flights[@]}" --from "$top_time") || fail "band $band: no swept flights"
  bash "$root/bench/dline_launches.sh" "$measure_tool" "$dir/band$band.dat" "$threshold" "$top_time" "$stop" \
    "$(wc -l <<< "$swept_rows")" > /dev/null || fail "band $band: a flight of the sweep did not arrive"

  hold_count=$(( $(wc -l <<< "$late_rows") - $(wc -l <<< "$swept_rows") ))
  search_row=$(head -n "$hold_count" <<< "$late_rows" |
    awk -v v="$vsearch" '$2 - v < 0.001 && v - $2 < 0.001 { row = $0 } END { if (row == "") exit 1; print row }') ||
    fail "band $band: no flight inside the vsearch hold"
  end_flight=$(spice_value "$dir/end$band.log" flight) || fail "band $band: no edge reached ph8 with vc at vlow"
  echo "$band $vlow $(calc "$end_flight * 1e12")" >> "$table"
  echo "$swept_rows" | sort -k2,2g >> "$table"
done

line_current=$(spice_value "$dir/band0.log" line_current) || fail "no line current"

{
  echo "# written by the dline bench (bench/dline.sh) on the schematic, $SIGNOFF_CORNER corner"
  cat "$table"
} > "$dir/model_dline.txt"

"$measure_tool" dline "$table" --vsearch "$vsearch" --vlow "$vlow" --vhigh "$vhigh" > "$dir/measure.txt" ||
  fail "cuatro_measure dline failed on $table"
cat "$dir/measure.txt"

# Between vlow and the ramp's bottom the table holds no row, so every lock point must lie in
# the swept part, with a 30 mV margin for the lag of the ramp's flights.
awk -v floor="$(calc "$vbottom + 0.03")" '$1 ~ /^lock_vc_at_/ && $3 + 0 < floor + 0 { print; bad = 1 }
  END { exit bad }' "$dir/measure.txt" || fail "a lock point lies under the swept part of the table (below $(calc "$vbottom + 0.03") V)"

echo "vsearch_v = $vsearch"
echo "line_power_mw = $(calc "-($line_current) * $vdd * 1e3")"
echo "sweep_bottom_v = $vbottom"
echo "cpu_s = $(cat "$dir"/slow[0-3].log.cpu "$dir"/end[0-3].log.cpu "$dir"/band[0-3].log.cpu | awk '{ total += $1 } END { print total }')"
