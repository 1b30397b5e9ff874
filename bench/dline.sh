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

# vsearch from vref_gen
cat > "$dir/vsearch.sp" <<DECK
* dline bench, vsearch
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
$(bench_control en 1 0)
xvref en vref vsearch vdd 0 vref_gen
.control
op
print v(vsearch)
.endc
.end
DECK
run_spice "$dir/vsearch.sp" "$dir/vsearch.log" || fail "vsearch run failed"
vsearch=$(awk '$1 == "v(vsearch)" && $2 == "=" { print $3; exit }' "$dir/vsearch.log")
[ -n "$vsearch" ] || fail "no vsearch in $dir/vsearch.log"

# one transient a band: vc held at vsearch while the line fills, then swept over the window.
# band 0 fills at 1200 MHz so that the hold also gives the line's supply current there.
band_deck() {
  local band=$1 controls
  controls=$(band_controls "$band"; bench_control run 1 0; bench_control lvl 0 0)
  awk -v band="$band" -v controls="$controls" -v vdd="$vdd" -v vsearch="$vsearch" -v vlow="$vlow" -v vhigh="$vhigh" \
      -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v root="$root" '
  BEGIN {
    period = 500e-12 * 1.3 ^ band
    fill_period = (band == 0) ? 833.333e-12 : period
    longest = 2 * period
    start = 100e-12
    hold_end = start + longest + 3 * fill_period
    top_time = hold_end + period
    ramp_end = top_time + 13 * period
    stop = ramp_end + longest + 100e-12
    vtop = vhigh + 0.02
    vbottom = vlow - 0.02

    # reference, 15 ps edges, held low before start
    ref = sprintf("0 0 %.6e 0", start)
    t = start
    while (t < ramp_end) {
      p = (t < hold_end) ? fill_period : period
      ref = ref sprintf(" %.6e %g %.6e %g %.6e %g %.6e 0", t + 1e-12, 0, t + 16e-12, vdd, t + p / 2, vdd, t + p / 2 + 15e-12)
      t += p
    }

    print "* dline bench, band " band
    printf ".include \"%s\"\n.include \"%s\"\n.include \"%s/spice/vcdl.sp\"\n\n", header, netlist, root
    print "vdd_ip vdd 0 {vdd}"
    print "vdd_line vline 0 {vdd}"
    print "vdd_bench vbench 0 {vdd}"
    print ""
    printf "vsrc_ref src_ref 0 pwl(%s)\n", ref
    print "xdrv_ref 0 vbench src_ref ref INVx2_ASAP7_75t_R"
    printf "vsrc_vc vc 0 pwl(0 %g %.6e %g %.6e %g %.6e %g)\n", vsearch, hold_end, vsearch, top_time, vtop, ramp_end, vbottom
    print ""
    print "xref ref refp refn refd vdd 0 ref_buf"
    print "xline refp refn vc t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8"
    print "+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vline 0 vcdl"
    print "xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb"
    print "xout x4i x4 vdd 0 out_buf"
    print ""
    print "xload_x4 0 vbench x4 load_x4 INVx4_ASAP7_75t_R"
    print "cload_x4 x4 0 {5f*cscale}"
    print "xload_refd 0 vbench refd load_refd INVx2_ASAP7_75t_R"
    print "xload_pb0 0 vbench pb0 load_pb0 INVx2_ASAP7_75t_R"
    print "xload_pb3 0 vbench pb3 load_pb3 INVx2_ASAP7_75t_R"
    print "xload_pb8 0 vbench pb8 load_pb8 INVx2_ASAP7_75t_R"
    print ""
    print controls
    print ""
    printf ".param hold_end=%.6e top_time=%.6e stop=%.6e\n", hold_end, top_time, stop
    print ".options method=trap"
    printf ".tran 0.5p %.6e 0 1p\n", stop
    print ""
    print ".control"
    print "set wr_singlescale"
    print "set wr_vecnames"
    print "run"
    printf "wrdata band%d.dat v(ph0) v(ph8) v(vc) i(vdd_line)\n", band
    printf "meas tran line_current avg i(vdd_line) from=%.6e to=%.6e\n", hold_end - 2 * fill_period, hold_end
    print ".endc"
    print ".end"
  }'
}

# ph0 and ph8 rising edges, paired in order; vc is averaged over each flight.
# keeps the last flight inside the vsearch hold and every flight after the corner at the top.
band_rows() {
  local band=$1 data=$2 hold_end=$3 top_time=$4
  awk -v band="$band" -v half="$(calc "$vdd / 2")" -v hold_end="$hold_end" -v top_time="$top_time" '
  NR == 1 { next }
  {
    t = $1; a = $2; b = $3; v = $4
    if (NR > 2) {
      if (pa < half && a >= half) rise0[++n0] = pt + (half - pa) * (t - pt) / (a - pa)
      if (pb < half && b >= half) rise8[++n8] = pt + (half - pb) * (t - pt) / (b - pb)
      area += (v + pv) / 2 * (t - pt)
    }
    time[NR] = t; integral[NR] = area
    pt = t; pa = a; pb = b; pv = v
  }
  function area_at(x,   lo, hi, mid) {
    lo = 2; hi = NR
    while (hi - lo > 1) { mid = int((lo + hi) / 2); if (time[mid] <= x) lo = mid; else hi = mid }
    return integral[lo]
  }
  END {
    if (n0 < 3 || n8 < 3) { print "too few edges" > "/dev/stderr"; exit 1 }
    search = -1
    for (i = 1; i <= n8; i++) {
      if (rise8[i] <= rise0[i]) { print "ph8 edge " i " precedes its ph0 edge" > "/dev/stderr"; exit 1 }
      vc = (area_at(rise8[i]) - area_at(rise0[i])) / (rise8[i] - rise0[i])
      delay = (rise8[i] - rise0[i]) * 1e12
      if (rise8[i] <= hold_end) { search = i; search_vc = vc; search_delay = delay }
      else if (rise0[i] >= top_time) printf "%d %.4f %.3f\n", band, vc, delay
    }
    if (search < 0) { print "no flight inside the vsearch hold" > "/dev/stderr"; exit 1 }
    printf "%d %.4f %.3f\n", band, search_vc, search_delay
  }' "$data"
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

for band in 0 1 2 3; do
  log=$dir/band$band.log
  stop=$(awk '/^\.param hold_end/ { split($4, s, "="); print s[2] }' "$dir/band$band.sp")
  last=$(tail -n 1 "$dir/band$band.dat" | awk '{ print $1 }')
  awk -v a="$last" -v b="$stop" 'BEGIN { exit !(a >= b * 0.999) }' || fail "band $band stopped at $last s, before $stop s"
  hold_end=$(awk '/^\.param hold_end/ { split($2, s, "="); print s[2] }' "$dir/band$band.sp")
  top_time=$(awk '/^\.param hold_end/ { split($3, s, "="); print s[2] }' "$dir/band$band.sp")
  band_rows "$band" "$dir/band$band.dat" "$hold_end" "$top_time" | sort -k2,2g >> "$table" || fail "band $band edges"
done

line_current=$(spice_value "$dir/band0.log" line_current) || fail "no line current"

"$measure_tool" dline "$table" --vsearch "$vsearch" --vlow "$vlow" --vhigh "$vhigh" > "$dir/measure.txt" ||
  fail "cuatro_measure dline failed on $table"
cat "$dir/measure.txt"

echo "vsearch_v = $vsearch"
awk -v v="$vsearch" '$1 == "0" && $2 == sprintf("%.4f", v) { print "band0_search_delay_ps = " $3; found = 1 }
  END { exit !found }' "$table" || fail "no band 0 row at vsearch"
echo "line_power_mw = $(calc "-($line_current) * $vdd * 1e3")"
