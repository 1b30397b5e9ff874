#!/usr/bin/env bash
# closed loop on transistors at 1200 MHz, released from vsearch
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/cuatro_measure
source "$root/bench/common.sh"

freq=1.2e9
period=$(calc "1/$freq")
release=$(calc "12*$period")
stop=$(calc "$release + 44*$period")
band=$(pick_band "$freq" "$dir/band")
echo "$release" > "$dir/release_s"

# whole deck
cat > "$dir/loop.sp" <<DECK
* cuatro-delay closed loop, $SIGNOFF_CORNER, band $band
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/vcdl.sp"
.include "$root/spice/charge_pump.sp"
.include "$root/spice/cuatro_delay.sp"
.param period=$period

$(bench_supplies ramp)
$(bench_reference ref)
$(bench_control en 1 0)
$(bench_control rst_n 1 2e-9)
$(bench_control run 1 0)
$(bench_control lvl 1 0)
$(bench_control freeze 0 0)
$(bench_control start 1 $release)
$(bench_control hold 0 $release)
$(band_controls "$band")

xdut ref en rst_n start hold run lvl t1 t2 t3 freeze x4 clk_div sign win_in win_out harm
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vc vdd 0 cuatro_delay
$(bench_loads)

$(bench_options)
.tran 1p $stop 0 1p uic
.meas tran supply_a avg i(vdd_ip) from=$(calc "$stop-16*$period") to=$stop
.control
set wr_singlescale
set wr_vecnames
run
wrdata $dir/loop.txt v(ph0) v(ph8) v(vc) v(xdut.start_r)
quit
.endc
.end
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
