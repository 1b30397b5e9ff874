#!/usr/bin/env bash
# one kick transient: twenty charge kicks on ph4 in one run of the line at 1200 MHz, timed
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
source "$root/bench/common.sh"

freq=1.2e9
period=$(calc "1/$freq")
kicks=20
charge=0.5e-15
width=2e-12
first=$(calc "4*$period")
stop=$(calc "$first + (2*$kicks + 2)*$period")

# kick k lands k/20 of a period later in its cycle, every second cycle
kick_source() {
  awk -v n="$kicks" -v t0="$first" -v p="$period" -v q="$charge" -v w="$width" 'BEGIN {
    line = "ikick 0 ph4 pwl(0 0"
    amp = q / w
    for (k = 0; k < n; k++) {
      t = t0 + 2 * k * p + k * p / n
      line = line sprintf(" %.6e 0 %.6e %.6e %.6e %.6e %.6e 0", t, t + 0.2e-12, amp, t + w, amp, t + w + 0.2e-12)
    }
    print line ")"
  }'
}

cat > "$dir/kick.sp" <<DECK
* twenty kicks on ph4, band 1 at vsearch
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/vcdl.sp"
.param period=$period
$(bench_supplies)
$(bench_reference ref)
$(band_controls 1)
$(bench_control en 1 0)
$(bench_control run 1 0)
$(bench_control lvl 1 0)
xrefbuf ref refp refn refd vdd 0 ref_buf
xvref en vref vsearch vdd 0 vref_gen
xline refp refn vsearch t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vdd 0 vcdl
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf
xload_x4 0 vbench x4 load_x4y INVx4_ASAP7_75t_R
cload_x4 x4 0 {5f*cscale}
xload_pb0 0 vbench pb0 load_pb0y INVx2_ASAP7_75t_R
xload_pb3 0 vbench pb3 load_pb3y INVx2_ASAP7_75t_R
xload_pb8 0 vbench pb8 load_pb8y INVx2_ASAP7_75t_R
$(kick_source)
$(bench_options)
.tran 1p $stop 0 $(calc "$period/200")
.control
set wr_singlescale
set wr_vecnames
run
wrdata $dir/kick.txt v(ph0) v(ph4) v(ph8)
quit
.endc
.end
DECK

run_spice "$dir/kick.sp" "$dir/kick.log"
"$root/build/bin/cuatro_measure" edges "$dir/kick.txt" --signal ph8 --threshold "$(calc "$SIGNOFF_VDD/2")" \
  --end "$stop" > "$dir/kick.edges"
echo "kick_cpu_s = $(awk '/Total analysis time/ { print $NF; exit }' "$dir/kick.log")"
echo "kicks = $kicks"
grep '^edges = ' "$dir/kick.edges"
