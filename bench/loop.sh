#!/usr/bin/env bash
# closed loop on transistors at 1200 MHz, released from vsearch
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/cuatro_measure
source "$root/bench/common.sh"

# bench/loop.cir fixes the reference at 1200 MHz, the release at 12 periods and the end 44 after it
period=833.333e-12
release=10e-9
stop=46.6667e-9
band=$(pick_band "$(calc "1/$period")" "$dir/band")
echo "$release" > "$dir/release_s"

cat > "$dir/loop.sp" <<DECK
* cuatro-delay closed loop, $SIGNOFF_CORNER, band $band
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param t1lvl=$((band >= 1)) t2lvl=$((band >= 2)) t3lvl=$((band >= 3))
.include "$root/bench/loop.cir"
DECK

run_spice "$dir/loop.sp" "$dir/loop.log"

# the detector must have been released once, after the hold, or the figures mean nothing
"$measure" edges "$dir/loop.txt" --signal xdut.start_r --threshold "$(calc "$vdd/2")" --end "$stop" > "$dir/start_r.edges"
if ! awk -v release="$release" '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 }
    END { exit !(count == 1 && first > release) }' "$dir/start_r.edges"; then
  echo "the detector was not released once after $release s, see $dir/start_r.edges" >&2
  exit 1
fi

# figures
"$measure" loop "$dir/loop.txt" --ref ph0 --fb ph8 --threshold "$(calc "$vdd/2")" \
  --release "$release" --end "$stop" --window 16 --band 2e-12 > "$dir/loop.figures"
grep -E '^(settle_cycles|start_error_ps|static_phase_ps|ripple_pp_ps|settled|cycles) = ' "$dir/loop.figures"
supply=$(spice_value "$dir/loop.log" supply_a)
echo "power_mw = $(calc "-1000*$supply*$vdd")"
echo "band = $band"
echo "cpu_s = $(cat "$dir/loop.log.cpu")"
