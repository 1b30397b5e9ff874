#!/usr/bin/env bash
# closed loop on transistors at 600 and 1200 MHz, each released from vsearch in the band the search picks
set -euo pipefail

root=$PWD
dir=$(cd "${SIGNOFF_DIR:?}" && pwd)
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
measure=$root/build/bin/cuatro_measure
source "$root/bench/common.sh"

fail() { echo "loop bench: $*" >&2; exit 1; }

threshold=$(calc "$vdd/2")
figures=(settle_cycles start_error_ps static_phase_ps ripple_pp_ps power_mw)
rules=settle_cycles:larger,start_error_ps:smaller,static_phase_ps:magnitude,ripple_pp_ps:larger,power_mw:larger

# Periods before the release, from the release to the end of the window, and of the window itself,
# over which static phase, ripple and power are taken. The run ends with the window, so that a later
# step can follow it in the same run. The hold lets two flights through the line before the one
# that makes the error at release: the first ph0 edge finds stage 1 still closed by retime, and the
# next flight runs about 110 ps slow (tt, 1200 MHz) on the band switches' levels from the operating
# point. preset is the length of cp_ref's own run. Both runs take 1 ps: a 2 ps step moved static
# phase by 0.4 ps at 600 MHz and ripple by 0.12 ps at ff and 1200 MHz.
# LOOP_FREQUENCIES="1200" (or "600") runs one end alone while working; the sign-off runs both.
read -r -a frequencies <<< "${LOOP_FREQUENCIES:-600 1200}"
window=8
declare -A hold=([600]=3 [1200]=3)
declare -A after=([600]=24 [1200]=20)
declare -A preset=([600]=14 [1200]=22)
declare -A tmax=([600]=1p [1200]=1p)

# The band is the search's pick from one flight a band at vsearch on the dline bench's short deck
# (bench/line_common.sh). The loop measurement pairs each ph0 edge with the ph8 edge within half a
# period, so the line must start between T/2 and T. Shorter, ph8 would be paired with its own
# launch edge.
source "$root/bench/line_common.sh"
mkdir -p "$dir/band"
search_flights "$dir/band" > "$dir/band/vsearch_v" 2> "$dir/band.err" ||
  { cat "$dir/band.err" >&2; fail "the flights at vsearch failed"; }
declare -A band
for mhz in "${frequencies[@]}"; do
  period=$(calc "1e-6/$mhz")
  band[$mhz]=$(search_band "$dir/band/line_table.txt" "$period") || fail "no band is faster than $period s at vsearch"
  delay=$(awk -v b="${band[$mhz]}" 'NR > 1 && $1 == b { print $3 * 1e-12 }' "$dir/band/line_table.txt")
  if ! awk "BEGIN { exit !($delay > $period / 2) }"; then
    fail "at $mhz MHz band ${band[$mhz]} delays $delay s at vsearch, under half the period," \
      "so the first comparison would take ph8's own launch edge"
  fi
done

# one run, its figures in RUN/figures.txt
loop_run() {
  local mhz=$1 run=$dir/$1 period release stop edges first supply node value drift
  local -a conditions=()
  period=$(calc "1e-6/$mhz")
  release=$(calc "${hold[$mhz]}*$period")
  stop=$(calc "(${hold[$mhz]}+${after[$mhz]})*$period")
  mkdir -p "$run"
  echo "$release" > "$run/release_s"

  # cp_ref alone until its servo and filter have settled
  cat > "$run/preset.sp" <<DECK
* cp_ref preset, $SIGNOFF_CORNER, $mhz MHz, band ${band[$mhz]}
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param period=$period stop=$(calc "${preset[$mhz]}*$period")
.param t1lvl=$((band[$mhz] >= 1)) t2lvl=$((band[$mhz] >= 2)) t3lvl=$((band[$mhz] >= 3))
.include "$root/bench/cpref_preset.cir"
DECK
  run_spice "$run/preset.sp" "$run/preset.log" || return 1

  # Its last four periods must move iref and the servo's output by less than 5 mV. A servo left at a
  # rail moves them by tens of millivolts. At ss and 1200 MHz, the slowest case, 22 periods move iref
  # by 1.0 mV in the last four and leave it within 0.15 mV of its final level.
  for node in iref vg; do
    value=$(spice_value "$run/preset.log" ${node}_end) || return 1
    drift=$(spice_value "$run/preset.log" ${node}_back) || return 1
    drift=$(calc "$value - $drift")
    if ! awk "BEGIN { exit !($drift < 5e-3 && $drift > -5e-3) }"; then
      echo "loop bench: at $mhz MHz cp_ref's $node moved $drift V over the last four periods of its preset, see $run/preset.log" >&2
      return 1
    fi
  done
  for node in x vg vgz diode filter; do
    value=$(spice_value "$run/preset.log" ${node}_end) || return 1
    conditions+=("v(xdut.xpump.xref.$node)=$value")
  done
  value=$(spice_value "$run/preset.log" iref_end) || return 1
  conditions+=("v(xdut.xpump.iref)=$value")

  cat > "$run/loop.sp" <<DECK
* cuatro-delay closed loop, $SIGNOFF_CORNER, $mhz MHz, band ${band[$mhz]}
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param period=$period release=$release stop=$stop window=$window tmax=${tmax[$mhz]}
.param t1lvl=$((band[$mhz] >= 1)) t2lvl=$((band[$mhz] >= 2)) t3lvl=$((band[$mhz] >= 3))
* cp_ref's servo and filter as its own run at this frequency left them
.ic ${conditions[*]}
.include "$root/bench/loop.cir"
DECK
  run_spice "$run/loop.sp" "$run/loop.log" || return 1

  # the detector must have been released once, after the hold, or the figures mean nothing
  "$measure" edges "$run/loop.txt" --signal xdut.start_r --threshold "$threshold" --end "$stop" \
    > "$run/start_r.edges" || return 1
  if ! awk -v release="$release" '$1 == "edges" { count = $3 } $1 == "edge_0" { first = $3 }
      END { exit !(count == 1 && first > release) }' "$run/start_r.edges"; then
    echo "loop bench: at $mhz MHz the detector was not released once after $release s, see $run/start_r.edges" >&2
    return 1
  fi

  "$measure" loop "$run/loop.txt" --ref ph0 --fb ph8 --threshold "$threshold" \
    --release "$release" --end "$stop" --window $window --band 2e-12 > "$run/loop.figures" || return 1
  if ! grep -q '^settled = 1$' "$run/loop.figures"; then
    echo "loop bench: at $mhz MHz the phase has not settled before the last $window cycles, see $run/loop.figures" >&2
    return 1
  fi

  # released from vsearch with the line faster than T, ph8 must come early at the first comparison
  first=$(awk '$1 == "first_error_ps" { print $3 }' "$run/loop.figures")
  if [ -z "$first" ] || ! awk "BEGIN { exit !($first < 0) }"; then
    echo "loop bench: at $mhz MHz ph8 came $first ps after ph0 at the first comparison, so the line" \
      "did not start faster than the period, see $run/loop.figures" >&2
    return 1
  fi

  supply=$(spice_value "$run/loop.log" supply_a) || return 1
  {
    grep -E '^(settle_cycles|start_error_ps|static_phase_ps|ripple_pp_ps) = ' "$run/loop.figures"
    echo "power_mw = $(calc "-1000*$supply*$vdd")"
  } > "$run/figures.txt"
}

# both runs side by side
declare -A job
for mhz in "${frequencies[@]}"; do
  loop_run "$mhz" & job[$mhz]=$!
done
status=0
for mhz in "${frequencies[@]}"; do
  wait "${job[$mhz]}" || { echo "loop bench: the $mhz MHz run failed" >&2; status=1; }
done
(( status == 0 )) || exit 1

# the plot takes the 1200 MHz run
if [ -d "$dir/1200" ]; then
  ln -sf 1200/loop.txt "$dir/loop.txt"
  cp "$dir/1200/release_s" "$dir/release_s"
fi

# worse of the two, then each run's own
if (( ${#frequencies[@]} == 2 )); then
  "$measure" worse "$dir/${frequencies[0]}/figures.txt" --and "$dir/${frequencies[1]}/figures.txt" --rules "$rules" \
    > "$dir/worse.txt" || fail "no worse figures from the two runs"
  cat "$dir/worse.txt"
elif (( ${#frequencies[@]} == 1 )); then
  cat "$dir/${frequencies[0]}/figures.txt"
else
  fail "LOOP_FREQUENCIES takes one or two of 600 and 1200"
fi
for mhz in "${frequencies[@]}"; do
  for name in "${figures[@]}"; do
    awk -v name="$name" -v mhz="$mhz" '$1 == name { print name "_" mhz " = " $3 }' "$dir/$mhz/figures.txt"
  done
  echo "band_$mhz = ${band[$mhz]}"
  echo "cpu_s_$mhz = $(cat "$dir/$mhz/loop.log.cpu")"
  echo "cpu_s_preset_$mhz = $(cat "$dir/$mhz/preset.log.cpu")"
done
echo "cpu_s_bands = $(cat "$dir"/band/*.log.cpu | awk '{ total += $1 } END { printf "%.1f", total }')"
echo "cpu_s = $(cat "$dir"/band/*.log.cpu "$dir"/*/preset.log.cpu "$dir"/*/loop.log.cpu |
  awk '{ total += $1 } END { printf "%.1f", total }')"
