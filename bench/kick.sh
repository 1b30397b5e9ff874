#!/usr/bin/env bash
# one kick transient: twenty charge kicks on ph4 in one run of the line at 1200 MHz, timed
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
source "$root/bench/common.sh"

fail() { echo "kick bench: $*" >&2; exit 1; }

period=$(calc "1/1.2e9")
kicks=20
first=$(calc "4*$period")
stop=$(calc "$first + (2*$kicks + 2)*$period")

cat > "$dir/kick.sp" <<DECK
* kick bench, ${SIGNOFF_CORNER:?}
.include "${SIGNOFF_HEADER:?}"
.include "${SIGNOFF_NETLIST:?}"
.param period=$period kicks=$kicks first=$first tstop=$stop
.include "$root/bench/kick.cir"
DECK

run_spice "$dir/kick.sp" "$dir/kick.log" || fail "kick run failed"
"$root/build/bin/cuatro_measure" edges "$dir/kick.txt" --signal ph8 --threshold "$(calc "${SIGNOFF_VDD:?}/2")" \
  --end "$stop" > "$dir/kick.edges" || fail "no ph8 edges in $dir/kick.txt"
echo "kick_cpu_s = $(cat "$dir/kick.log.cpu")"
echo "kicks = $kicks"
grep '^edges = ' "$dir/kick.edges"
