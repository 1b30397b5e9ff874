#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
source bench/common.sh
source bench/line_common.sh

fail() { echo "dline bench: $*" >&2; exit 1; }

measure_tool=$PWD/build/bin/cuatro_measure
[ -x "$measure_tool" ] || fail "$measure_tool is missing, run make measure"

# The window of vc is where the pump holds its current.
vlow=0.12
vhigh=$(calc "$vdd - 0.12")

# Which deck gives what. Every row of the table comes from the short deck (bench/line_chain.cir,
# four times the flight from ph0 to ph2), each flight after a falling edge at half its expected
# flight, as in a line locked at that period: the rows at vhigh and from vsearch down past each
# band's slowest lock point (bench/line_table.sh), and the flights at vlow. The whole line
# (bench/dline_flight.cir) gives band 0 at vlow, vsearch and vhigh from rest, and the short deck
# must agree with it within 1% there. Band 0 switches no band capacitor in, so its flight does not
# depend on the edge before.
# The table's rows under vsearch lie 40 mV apart, twice the model's spacing, to hold the bench's
# CPU. Every other row of a 20 mV table at ss moved the lock points at 750, 900 and 1200 MHz by
# 0.5 mV at most, interpolated in ln D.
bash bench/line_table.sh "$dir/table" 0.04 > "$dir/table.log" || fail "the line table failed, see $dir/table.log"
vsearch=$(spice_value "$dir/table.log" vsearch_v) || fail "no vsearch from the line table"
level=$(printf '%.4f' "$vsearch")

# The search picks its band by races through a line that is at rest or has been quiet for a logic
# cycle, which fly slower than the running line in bands 1 to 3. The bench times those races on the
# short race deck as cuatro_ctrl launches them, takes the picks from them and each lock point from
# the running line's table, since a locked line runs.
race_flights "$dir/race" "$vsearch" "$dir/table/line_table.txt" > "$dir/race.log" 2> "$dir/race.err" ||
  { cat "$dir/race.err" >&2; fail "the search races failed, see $dir/race"; }
races=$dir/race/race_table.txt

# rows further down each band that the races pick, to its slowest lock point
rows=$dir/race_rows.txt
cp "$dir/table/line_table.txt" "$rows"
race_rows "$dir/rows" "$rows" "$races" "$vsearch" 0.04 2> "$dir/rows.err" ||
  { cat "$dir/rows.err" >&2; fail "the rows under the races' picks failed"; }

# comparator trips, nominal and with each device's threshold moved
mkdir -p "$dir/cmp"
devices=$(awk '$1 == ".subckt" && $2 == "cp_cmp" { inside = 1; next } $1 == ".ends" { inside = 0 }
  inside && /^[Nn]/ { print tolower($1) }' "$SIGNOFF_NETLIST")
[ -n "$devices" ] || fail "no devices of cp_cmp in $SIGNOFF_NETLIST"
cmp_deck() {
  local name=$1 device=$2 shift=$3
  line_deck "$dir/cmp" "$name" cmp_trip.cir ".control" "set device = $device" "set shift = $shift" ".endc"
}
line_deck "$dir/cmp" nominal cmp_trip.cir
names=(nominal)
for device in $devices; do
  cmp_deck "$device" "$device" -0.01
  names+=("$device")
done
run_decks "$dir/cmp" "${names[@]}" 2> "$dir/cmp/first.err" || true

# The dc sweep's first point does not always converge on cp_cmp's latch with a device moved, so
# such a device is run again with the opposite shift and then with half of it.
trips=$dir/cmp/trips.txt
echo "device shift_v low_v high_v" > "$trips"
trip_row() {
  local name=$1 device=$2 shift=$3 low high
  ! spice_faults "$dir/cmp/$name.log" > /dev/null || return 1
  low=$(spice_value "$dir/cmp/$name.log" low 2> /dev/null) || return 1
  high=$(spice_value "$dir/cmp/$name.log" high 2> /dev/null) || return 1
  echo "$device $shift $low $high" >> "$trips"
}
trip_row nominal nominal 0 || fail "no trips of the nominal comparator, see $dir/cmp/nominal.log"
for device in $devices; do
  trip_row "$device" "$device" -0.01 && continue
  for shift in 0.01 -0.005; do
    cmp_deck "${device}_$shift" "$device" "$shift"
    run_decks "$dir/cmp" "${device}_$shift" 2> "$dir/cmp/${device}_$shift.err" || true
    trip_row "${device}_$shift" "$device" "$shift" && continue 2
  done
  fail "no trips with $device moved, see $dir/cmp/$device*.log"
done
vref=$(spice_value "$dir/cmp/nominal.log" vref) || fail "no vref in $dir/cmp/nominal.log"
"$measure_tool" comparator "$trips" --vref "$vref" --sigma 0.01 > "$dir/cmp/figures.txt" ||
  fail "cuatro_measure comparator failed on $trips"
floor=$(spice_value "$dir/cmp/figures.txt" lock_floor_v) || fail "no lock floor"

# slow ends of the window a band at a time, each lead from the band below at vlow and the ratio of
# the two bands at vsearch, and the whole line where the short deck is checked
high=$(printf '%.4f' "$vhigh")
line_deck "$dir" whole_low dline_flight.cir "$(band_code 0)" ".param vc=$vlow"
line_deck "$dir" whole_search dline_flight.cir "$(band_code 0)" ".param vc=$level"
line_deck "$dir" whole_high dline_flight.cir "$(band_code 0)" ".param vc=$high"
run_decks "$dir" whole_low whole_search whole_high 2> "$dir/whole.err" &
whole=$!
search_row() {
  awk -v b="$1" -v v="$level" '$1 == b && $2 == v { print $3 }' "$dir/table/line_table.txt"
}
lead=0
for band in 0 1 2 3; do
  if (( band > 0 )); then
    lead=$(calc "0.5e-12 * $(flight_ps "$dir/low$((band - 1)).log") * $(search_row "$band") / $(search_row $((band - 1)))")
  fi
  line_deck "$dir" "low$band" line_flight.cir "$(band_code "$band")" ".param vc=$vlow lead=$lead"
  run_decks "$dir" "low$band" || fail "band $band: the flight at vlow failed"
done
wait "$whole" || { cat "$dir/whole.err" >&2; fail "a flight of the whole line failed"; }

table=$dir/dline_table.txt
cp "$rows" "$table"
for band in 0 1 2 3; do
  echo "$band $vlow $(flight_ps "$dir/low$band.log")" >> "$table"
done

table_row() {
  awk -v v="$1" '$1 == "0" && $2 == v { print $3 }' "$dir/table/line_table.txt"
}
agreement=$dir/agreement.txt
[ -n "$(table_row "$level")" ] && [ -n "$(table_row "$high")" ] || fail "no band 0 row at vsearch or vhigh in the line table"
{
  echo "band vc short_ps whole_ps"
  echo "0 $vlow $(flight_ps "$dir/low0.log") $(flight_ps "$dir/whole_low.log")"
  echo "0 $level $(table_row "$level") $(flight_ps "$dir/whole_search.log")"
  echo "0 $high $(table_row "$high") $(flight_ps "$dir/whole_high.log")"
} > "$agreement"

# Every figure and the CPU are printed before a failed check ends the bench.
measured=0
"$measure_tool" dline "$table" --vsearch "$vsearch" --vlow "$vlow" --vhigh "$high" --search-within 0.0005 \
  --row-gap 0.0405 --floor "$floor" --races "$races" > "$dir/measure.txt" 2> "$dir/measure.err" || measured=$?
cat "$dir/race.log"
cat "$dir/measure.txt"
cat "$dir/cmp/figures.txt"
awk 'NR > 1 { split("vlow vsearch vhigh", label)
  printf "short_b%d_%s_ps = %s\nwhole_b%d_%s_ps = %s\n", $1, label[NR - 1], $3, $1, label[NR - 1], $4 }' "$agreement"
agreed=0
"$measure_tool" agree "$agreement" --within 1 || agreed=$?
echo "vsearch_v = $vsearch"
echo "line_table_cpu_s = $(cpu_total "$dir"/table/*.log.cpu)"
echo "race_rows_cpu_s = $(cpu_total "$dir"/rows/*.log.cpu)"
echo "cpu_s = $(cpu_total "$dir"/*.log.cpu "$dir"/table/*.log.cpu "$dir"/cmp/*.log.cpu "$dir"/race/*.log.cpu "$dir"/rows/*.log.cpu)"
(( measured == 0 )) || { cat "$dir/measure.err" >&2; fail "cuatro_measure dline failed on $table"; }
(( agreed == 0 )) || fail "the short deck is more than 1% off the whole line"
