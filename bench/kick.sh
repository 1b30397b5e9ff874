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
$(line_at_vsearch 1)
$(kick_source)
$(bench_options)
.tran 1p $stop 0 1p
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
echo "kick_cpu_s = $(cat "$dir/kick.log.cpu")"
echo "kicks = $kicks"
grep '^edges = ' "$dir/kick.edges"
