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
      -v vlow="$vlow" -v vhigh="$vhigh" -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v root="$root" '
  BEGIN {
    period = 500e-12 * 1.3 ^ band
    fill_period = (band == 0) ? 833.333e-12 : period
    longest = 2 * period
    start = 300e-12
    record_from = 100e-12
    search_from = start + 2 * fill_period
    hold_end = start + longest + 3 * fill_period
    top_time = hold_end + period
    ramp_end = top_time + 13 * period
    stop = ramp_end + longest + 100e-12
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

deck_param() {
  local deck=$1 name=$2
  awk -v name="$name" '$1 == ".param" {
    for (i = 2; i <= NF; i++) { split($i, pair, "="); if (pair[1] == name) { print pair[2]; exit } }
  }' "$deck"
}

table=$dir/dline_table.txt
echo "band vc delay_ps" > "$table"

for band in 0 1 2 3; do
  band_deck "$band" > "$dir/band$band.sp"
done

pids=()
for band in 0 1 2 3; do
  run_spice "$dir/band$band.sp" "$dir/band$band.log" &
  pids+=($!)
  if [ "${#pids[@]}" -eq 2 ]; then
    for pid in "${pids[@]}"; do wait "$pid" || fail "band run failed"; done
    pids=()
  fi
done

# The table holds the swept flights only, since the hold runs at another reference period and
# its flight does not line up with the sweep. The hold flight gives band 0's delay at vsearch.
for band in 0 1 2 3; do
  deck=$dir/band$band.sp
  flights=("$measure_tool" flights "$dir/band$band.dat" --launch ph0 --arrival ph8 --control vc
    --threshold "$(calc "$vdd / 2")" --end "$(deck_param "$deck" stop)" --band "$band")
  late_rows=$("${flights[@]}" --from "$(deck_param "$deck" search_from)") || fail "band $band: no flights in the hold"
  swept_rows=$("${flights[@]}" --from "$(deck_param "$deck" top_time)") || fail "band $band: no swept flights"

  hold_count=$(( $(wc -l <<< "$late_rows") - $(wc -l <<< "$swept_rows") ))
  search_row=$(head -n "$hold_count" <<< "$late_rows" |
    awk -v v="$vsearch" '$2 - v < 0.001 && v - $2 < 0.001 { row = $0 } END { if (row == "") exit 1; print row }') ||
    fail "band $band: no flight inside the vsearch hold"
  echo "$swept_rows" | sort -k2,2g >> "$table"
  [ "$band" != 0 ] || band0_search_delay=$(awk '{ print $3 }' <<< "$search_row")
done

line_current=$(spice_value "$dir/band0.log" line_current) || fail "no line current"

"$measure_tool" dline "$table" --vsearch "$vsearch" --vlow "$vlow" --vhigh "$vhigh" > "$dir/measure.txt" ||
  fail "cuatro_measure dline failed on $table"
cat "$dir/measure.txt"

echo "vsearch_v = $vsearch"
echo "band0_search_delay_ps = $band0_search_delay"
echo "line_power_mw = $(calc "-($line_current) * $vdd * 1e3")"
echo "cpu_s = $(cat "$dir"/band[0-3].log.cpu | awk '{ total += $1 } END { print total }')"
