#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
source bench/common.sh

fail() { echo "dline bench: $*" >&2; exit 1; }

measure_tool=$root/build/bin/cuatro_measure
[ -x "$measure_tool" ] || fail "$measure_tool is missing, run make measure"

vlow=0.12
vhigh=$(calc "$vdd - 0.12")

# vsearch from vref_gen, at a plain operating point since this deck holds none of the line's latches
cat > "$dir/vsearch.sp" <<DECK
* dline bench, vsearch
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

# one transient a band: vc held at vsearch while the line fills, then swept over the window.
# band 0 fills at 1200 MHz so that the hold also gives the line's supply current there.
band_deck() {
  local band=$1 supplies controls options loads
  supplies=$(bench_supplies)
  loads=$(bench_inverter_load x4 x4 INVx4; bench_inverter_load refd refd INVx2; bench_inverter_load pb0 pb0 INVx2
    bench_inverter_load pb3 pb3 INVx2; bench_inverter_load pb8 pb8 INVx2)
  options=$(bench_options)
  controls=$(band_controls "$band"; bench_control run 1 0; bench_control lvl 0 0)
  awk -v band="$band" -v supplies="$supplies" -v controls="$controls" -v options="$options" -v loads="$loads" -v vdd="$vdd" -v vsearch="$vsearch" \
      -v vlow="$vlow" -v vhigh="$vhigh" -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v root="$root" -v slowest="$2" '
  BEGIN {
    # A reference pulse shorter than about three stage delays dies in the line at the bottom of the
    # sweep, so the period of the sweep grows with the slowest flight.
    period = 500e-12 * 1.3 ^ band
    if (period < 0.75 * slowest)
      period = 0.75 * slowest
    fill_period = (band == 0) ? 833.333e-12 : period

    # The slowest flight, from a reference edge to ph8 at the bottom of the sweep, fills the line
    # before the hold flights start and sets how long the run goes on after the last launch.
    # 10% and 100 ps cover the lag of vc and of the bias nets behind the sweep.
    longest = 1.1 * slowest + 100e-12
    start = 300e-12
    record_from = 100e-12
    search_from = start + longest
    hold_end = search_from + longest + 2 * fill_period
    top_time = hold_end + period
    ramp_end = top_time + 13 * period
    stop = ramp_end + longest
    vtop = vhigh + 0.08
    vbottom = vlow - 0.08

    # reference, 15 ps edges
    ref = sprintf("0 0 %.6e 0", start)
    t = start
    while (t < ramp_end) {
      p = (t < hold_end) ? fill_period : period
      ref = ref sprintf(" %.6e 0 %.6e %g %.6e %g %.6e 0", t + 1e-12, t + 16e-12, vdd, t + p / 2, vdd, t + p / 2 + 15e-12)
      t += p
    }

    print "* dline bench, band " band
    printf ".include \"%s\"\n.include \"%s\"\n.include \"%s/spice/vcdl.sp\"\n\n", header, netlist, root
    print supplies
    print "vdd_line vline 0 {vdd}"
    print ""
    printf "vsrc_ref src_ref 0 pwl(%s)\n", ref
    print "rdrv_ref src_ref ref 150"
    print "croute_ref ref 0 {1f*cscale}"
    # vc reaches the line through a source resistance onto the loop capacitor, as in the IP: driven
    # straight from the source, band 2 stopped with a time step too small at tt, ss and ff
    printf "vsrc_vc src_vc 0 pwl(0 %g %.6e %g %.6e %g %.6e %g)\n", vsearch, hold_end, vsearch, top_time, vtop, ramp_end, vbottom
    print "rdrv_vc src_vc vc 1k"
    print "xcap vc 0 loop_cap"
    print ""
    print "xref ref refp refn refd vdd 0 ref_buf"
    print "xline refp refn vc t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8"
    print "+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vline 0 vcdl"
    print "xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb"
    print "xout x4i x4 vdd 0 out_buf"
    print ""
    print loads
    print "cload_x4 x4 0 {5f*cscale}"
    print ""
    print controls
    print ""
    printf ".param search_from=%.6e hold_end=%.6e top_time=%.6e stop=%.6e\n", search_from, hold_end, top_time, stop
    print ".save v(ph0) v(ph8) v(vc) i(vdd_line)"
    print options
    printf ".tran 1p %.6e %.6e 1p\n", stop, record_from
    print ""
    print ".control"
    print "set wr_singlescale"
    print "set wr_vecnames"
    print "run"
    printf "meas tran line_current avg i(vdd_line) from=%.6e to=%.6e\n", hold_end - 2 * fill_period, hold_end
    # ngspice can write the last time point twice, which the reader rejects, so the record goes on a 1 ps grid
    print "linearize"
    printf "wrdata band%d.dat v(ph0) v(ph8) v(vc) i(vdd_line)\n", band
    print "quit"
    print ".endc"
    print ".end"
  }'
}

# One edge through the line with vc at the bottom of the sweep, from the reference pin to ph8.
# The run stops at ph8's edge, and the limit of 12 ns only ends a line that never passes it.
slow_deck() {
  local band=$1 threshold
  threshold=$(calc "$vdd / 2")
  cat <<DECK
* dline bench, slowest flight of band $band
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/vcdl.sp"
$(bench_supplies)
vdd_line vline 0 {vdd}
vsrc_ref src_ref 0 pwl(0 0 300p 0 315p {vdd})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}
vsrc_vc src_vc 0 $(calc "$vlow - 0.08")
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap
xref ref refp refn refd vdd 0 ref_buf
xline refp refn vc t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vline 0 vcdl
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf
$(bench_inverter_load x4 x4 INVx4; bench_inverter_load refd refd INVx2; bench_inverter_load pb0 pb0 INVx2)
$(bench_inverter_load pb3 pb3 INVx2; bench_inverter_load pb8 pb8 INVx2)
cload_x4 x4 0 {5f*cscale}
$(band_controls "$band"; bench_control run 1 0; bench_control lvl 0 0)
.save v(ref) v(ph8)
$(bench_options)
.tran 1p 12n 0 1p
.control
stop when v(ph8) > $threshold
run
meas tran launch when v(ref)=$threshold rise=1
meas tran arrival when v(ph8)=$threshold rise=1
let slowest = arrival - launch
echo "slowest = \$&slowest"
quit
.endc
.end
DECK
}

deck_param() {
  local deck=$1 name=$2
  awk -v name="$name" '$1 == ".param" {
    for (i = 2; i <= NF; i++) { split($i, pair, "="); if (pair[1] == name) { print pair[2]; exit } }
  }' "$deck"
}

table=$dir/dline_table.txt
echo "band vc delay_ps" > "$table"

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

for band in 0 1 2 3; do
  slow_deck "$band" > "$dir/slow$band.sp"
done
run_pairs slow

for band in 0 1 2 3; do
  slowest=$(spice_value "$dir/slow$band.log" slowest) || fail "band $band: no edge reached ph8 at the bottom of the sweep"
  awk -v t="$slowest" 'BEGIN { exit !(t > 0 && t < 12e-9) }' || fail "band $band: slowest flight $slowest s"
  band_deck "$band" "$slowest" > "$dir/band$band.sp"
done
run_pairs band

# The table holds the swept flights only, since the hold runs at another reference period and
# its flight does not line up with the sweep. The hold flight gives band 0's delay at vsearch.
for band in 0 1 2 3; do
  deck=$dir/band$band.sp
  flights=("$measure_tool" flights "$dir/band$band.dat" --launch ph0 --arrival ph8 --control vc
    --threshold "$(calc "$vdd / 2")" --end "$(deck_param "$deck" stop)" --band "$band")
  late_rows=$("${flights[@]}" --from "$(deck_param "$deck" search_from)") || fail "band $band: no flights in the hold"
  swept_rows=$("${flights[@]}" --from "$(deck_param "$deck" top_time)") || fail "band $band: no swept flights"

  # the flight reader lets the last launch go without an arrival, the sweep must not
  launches=$(awk -v from="$(deck_param "$deck" top_time)" -v threshold="$(calc "$vdd / 2")" '
    NR > 1 && $1 >= from && previous != "" && previous < threshold && $2 >= threshold { count++ }
    NR > 1 { previous = $2 }
    END { print count + 0 }' "$dir/band$band.dat")
  [ "$launches" -eq "$(wc -l <<< "$swept_rows")" ] ||
    fail "band $band: $launches launches in the sweep against $(wc -l <<< "$swept_rows") arrivals"

  hold_count=$(( $(wc -l <<< "$late_rows") - $(wc -l <<< "$swept_rows") ))
  search_row=$(head -n "$hold_count" <<< "$late_rows" |
    awk -v v="$vsearch" '$2 - v < 0.001 && v - $2 < 0.001 { row = $0 } END { if (row == "") exit 1; print row }') ||
    fail "band $band: no flight inside the vsearch hold"
  echo "$swept_rows" | sort -k2,2g >> "$table"
  [ "$band" != 0 ] || band0_search_delay=$(awk '{ print $3 }' <<< "$search_row")
done

line_current=$(spice_value "$dir/band0.log" line_current) || fail "no line current"

{
  echo "# written by the dline bench (bench/dline.sh) on the schematic, ${SIGNOFF_CORNER:?} corner"
  cat "$table"
} > "$dir/model_dline.txt"

"$measure_tool" dline "$table" --vsearch "$vsearch" --vlow "$vlow" --vhigh "$vhigh" > "$dir/measure.txt" ||
  fail "cuatro_measure dline failed on $table"
cat "$dir/measure.txt"

echo "vsearch_v = $vsearch"
echo "band0_search_delay_ps = $band0_search_delay"
echo "line_power_mw = $(calc "-($line_current) * $vdd * 1e3")"
echo "cpu_s = $(cat "$dir"/slow[0-3].log.cpu "$dir"/band[0-3].log.cpu | awk '{ total += $1 } END { print total }')"
