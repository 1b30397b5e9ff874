#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
source bench/common.sh
source bench/line_common.sh

fail() { echo "spacing bench: $*" >&2; exit 1; }

measure_tool=$PWD/build/bin/cuatro_measure
[ -x "$measure_tool" ] || fail "$measure_tool is missing, run make measure"

frequency=1.2e9
period=$(calc "1 / $frequency")
threshold=$(calc "$vdd / 2")
seeds=$(seq 1 20)
sigma=0.01
taps=ph0,ph1,ph2,ph3,ph4,ph5,ph6,ph7,ph8

# The reference's first rise is at 20 ps. A seed's run holds a rising chain from ph0's second rise
# and a falling chain from its second fall, each after the line has run a period, and ends a
# sixteenth of a period and 30 ps past the falling chain's last tap. The band runs need only the
# rising chain, and the lock runs, which also give the systematic part, run 2.75 periods.
search_stop=$(calc "20e-12 + 2 * $period + 300e-12")
from=$(calc "20e-12 + 0.75 * $period")

# a run of the line in folder DIR/NAME: band, vc, stop and the line's netlist
line_run() {
  local name=$1 band=$2 vc=$3 stop=$4 line=$5
  mkdir -p "$dir/$name"
  line_deck "$dir/$name" run spacing.cir "$(band_code "$band")" ".include \"$line\"" \
    ".param vc=$vc period=$period stop=$stop"
}

# the nth rising edge (from 1) of a phase, or nothing
nth_rise() {
  "$measure_tool" edges "$1/spacing.txt" --signal "$2" --threshold "$threshold" --end "$3" |
    awk -v n="$4" '$1 == "edge_" (n - 1) { print $3 }'
}

# the running line's flight from ph0's second rise to ph8's second rise, in s; with no such edge of
# ph8 before the run's end, the period (the line is slower than T)
running_flight() {
  local folder=$1 stop=$2 launch arrival
  launch=$(nth_rise "$folder" ph0 "$stop" 2)
  [ -n "$launch" ] || { echo "no second rise of ph0 in $folder" >&2; return 1; }
  awk -v a="$launch" -v s="$stop" -v t="$period" 'BEGIN { exit !(a + t <= s) }' ||
    { echo "the run in $folder ends less than a period after ph0's second rise" >&2; return 1; }
  arrival=$(nth_rise "$folder" ph8 "$stop" 2)
  if [ -z "$arrival" ]; then
    echo "$period"
  else
    calc "$arrival - $launch"
  fi
}

line_nominal=$PWD/spice/vcdl.sp

# vsearch from vref_gen
line_deck "$dir" vsearch dline_vsearch.cir
run_spice "$dir/vsearch.sp" "$dir/vsearch.log" || fail "the vsearch deck failed"
vsearch=$(awk '$1 == "v(vsearch)" && $2 == "=" { print $3; exit }' "$dir/vsearch.log")
[ -n "$vsearch" ] || fail "no vsearch in $dir/vsearch.log"
level=$(printf '%.4f' "$vsearch")

# The search keeps the slowest band whose running flight at vsearch is shorter than T. Bands slow
# with their code, so the first band at T or slower ends it. They run two at a time.
pick=""
flight_search=""
for pair in "0 1" "2 3"; do
  names=()
  for band in $pair; do
    line_run "search$band" "$band" "$level" "$search_stop" "$line_nominal"
    names+=("search$band/run")
  done
  run_decks "$dir" "${names[@]}" || fail "a run at vsearch failed (bands $pair)"
  for band in $pair; do
    flight=$(running_flight "$dir/search$band" "$search_stop") || fail "band $band: no flight at vsearch"
    echo "band $band at vsearch: $(calc "$flight * 1e12") ps" >> "$dir/search.txt"
    awk -v d="$flight" -v t="$period" 'BEGIN { exit !(d < t) }' || break 2
    pick=$band
    flight_search=$flight
  done
done
[ -n "$pick" ] || fail "no band is faster than the period at vsearch"

# Lock vc by secant steps in ln D from vsearch, the first with a log-slope of 6 /V. A lock within
# 0.3% of T moves the spacing's systematic part by far less than its printed digits.
vlow=0.12
vhigh=$(calc "$vdd - 0.12")
vc_before=$level
flight_before=$flight_search
vc=$(calc "$level - log($period / $flight_search) / 6")
seed_stop=""
for step in 1 2 3 4 5; do
  vc=$(awk -v v="$vc" -v lo="$vlow" -v hi="$vhigh" 'BEGIN { printf "%.5f", (v < lo) ? lo : ((v > hi) ? hi : v) }')
  name=lock$step
  line_run "$name" "$pick" "$vc" "$(calc "20e-12 + 2.75 * $period + 300e-12")" "$line_nominal"
  run_decks "$dir" "$name/run" || fail "the lock run at $vc V failed"
  flight=$(running_flight "$dir/$name" "$(calc "20e-12 + 2.75 * $period + 300e-12")") ||
    fail "no flight in the lock run at $vc V"
  echo "lock step $step: vc $vc V, $(calc "$flight * 1e12") ps" >> "$dir/search.txt"
  if awk -v d="$flight" -v t="$period" 'BEGIN { e = d / t - 1; exit !(e < 0.003 && e > -0.003) }'; then
    locked=$name
    break
  fi
  next_vc=$(awk -v v0="$vc_before" -v d0="$flight_before" -v v1="$vc" -v d1="$flight" -v t="$period" 'BEGIN {
    slope = (log(d0) - log(d1)) / (v1 - v0)
    if (slope < 2 || slope > 20) slope = 6
    printf "%.6f", v1 - log(t / d1) / slope }')
  vc_before=$vc
  flight_before=$flight
  vc=$next_vc
done
[ -n "${locked:-}" ] || fail "no lock within 0.3% of the period in five steps, see $dir/search.txt"

# the seeds' runs end past the falling chain that starts at ph0's second fall
fall=$("$measure_tool" edges "$dir/$locked/spacing.txt" --signal ph0 --threshold "$threshold" \
  --end "$(calc "20e-12 + 2.75 * $period + 300e-12")" --falling | awk '$1 == "edge_1" { print $3 }')
[ -n "$fall" ] || fail "no second fall of ph0 in the lock run"
seed_stop=$(calc "$fall + 1.0625 * $period + 30e-12")
lock_stop=$(calc "20e-12 + 2.75 * $period + 300e-12")

spacing_of() {
  "$measure_tool" spacing "$1/spacing.txt" --taps "$taps" --threshold "$threshold" --from "$from" --end "$2"
}
spacing_of "$dir/$locked" "$lock_stop" > "$dir/systematic.txt" || fail "no spacing in the lock run"
systematic=$(spice_value "$dir/systematic.txt" spacing_ps) || fail "no systematic spacing"

# The loop relocks every seed, since the offsets of dl_bias alone move the line's delay by up to a
# third of T. A flight from rest at the nominal lock vc (band 0 switches no capacitor in, so its
# flight is the running one) and the nominal log-slope give each seed's first lock step. A seed
# whose running flight then lies over 1% from T takes secant steps on its own points, three steps
# at most, because the log-slope is flatter near the top of the window than at the nominal lock.
slope=$(awk -v v0="$vc_before" -v d0="$flight_before" -v v1="$vc" -v d1="$flight" 'BEGIN {
  s = (v1 != v0) ? (log(d0) - log(d1)) / (v1 - v0) : 6
  if (s < 2 || s > 20) s = 6
  printf "%.4f", s }')
cat "$SIGNOFF_NETLIST" "$line_nominal" > "$dir/line_cells.sp"
flights=()
for seed in $seeds; do
  name=$(printf 'seed%02d' "$seed")
  mkdir -p "$dir/$name"
  "$measure_tool" mismatch "$dir/line_cells.sp" --top vcdl --seed "$seed" --sigma "$sigma" > "$dir/$name/line.sp" ||
    fail "seed $seed: no mismatch netlist"
  line_deck "$dir/$name" first spacing_flight.cir "$(band_code "$pick")" ".include \"$dir/$name/line.sp\"" ".param vc=$vc"
  flights+=("$name/first")
done
run_decks "$dir" "${flights[@]}" || fail "a seed's flight from rest failed"

# A seed's points (vc, flight) go to its points file, one a line, the flight from rest first.
in_window() {
  awk -v v="$1" -v lo="$vlow" -v hi="$vdd" 'BEGIN { exit !(v >= lo && v <= hi - 0.01) }'
}
next_vc() {
  awk -v t="$period" -v s="$slope" '{ v[NR] = $1; d[NR] = $2 }
    END {
      n = NR
      if (n >= 2 && v[n] != v[n - 1]) {
        k = (log(d[n - 1]) - log(d[n])) / (v[n] - v[n - 1])
        if (k >= 2 && k <= 20) s = k
      }
      printf "%.5f", v[n] + log(d[n] / t) / s
    }' "$1"
}
pending=()
for seed in $seeds; do
  name=$(printf 'seed%02d' "$seed")
  first=$(spice_value "$dir/$name/first.log" flight) || fail "seed $seed: no flight from rest"
  echo "$vc $first" > "$dir/$name/points"
  pending+=("$name")
done
steps=0
for step in 1 2 3; do
  (( ${#pending[@]} > 0 )) || break
  names=()
  for name in "${pending[@]}"; do
    seed_vc=$(next_vc "$dir/$name/points")
    in_window "$seed_vc" || fail "$name: lock vc $seed_vc V lies outside $vlow V to 10 mV under vdd"
    line_run "$name/step$step" "$pick" "$seed_vc" "$seed_stop" "$dir/$name/line.sp"
    echo "$seed_vc" > "$dir/$name/step$step/vc"
    names+=("$name/step$step/run")
  done
  run_decks "$dir" "${names[@]}" || fail "a seed's run of lock step $step failed"
  steps=$((steps + ${#names[@]}))
  left=()
  for name in "${pending[@]}"; do
    folder=$dir/$name/step$step
    seed_flight=$(running_flight "$folder" "$seed_stop") || fail "$folder: no running flight"
    echo "$(cat "$folder/vc") $seed_flight" >> "$dir/$name/points"
    if awk -v d="$seed_flight" -v t="$period" 'BEGIN { e = d / t - 1; exit !(e < 0.01 && e > -0.01) }'; then
      echo "$folder" > "$dir/$name/locked"
    else
      left+=("$name")
    fi
  done
  pending=("${left[@]+"${left[@]}"}")
done
(( ${#pending[@]} == 0 )) || fail "${pending[*]}: the running flight lies over 1% from T after three lock steps"

echo "seed spacing_ps tap vc_v flight_ps steps" > "$dir/seeds.txt"
for seed in $seeds; do
  name=$(printf 'seed%02d' "$seed")
  folder=$(cat "$dir/$name/locked")
  spacing_of "$folder" "$seed_stop" > "$folder/spacing.out" || fail "seed $seed: no spacing"
  chains=$(spice_value "$folder/spacing.out" chains) || fail "seed $seed: no chain count"
  [ "$chains" -eq 2 ] || fail "seed $seed: $chains chains measured, one rising and one falling expected"
  echo "$seed $(spice_value "$folder/spacing.out" spacing_ps) $(spice_value "$folder/spacing.out" spacing_tap)" \
    "$(tail -n 1 "$dir/$name/points" | awk '{ printf "%s %.3f", $1, $2 * 1e12 }') $(( $(wc -l < "$dir/$name/points") - 1 ))" >> "$dir/seeds.txt"
done

awk 'NR > 1 && (worst == "" || $2 > worst) { worst = $2; seed = $1 }
  END { printf "spacing_ps = %s\nspacing_worst_seed = %d\n", worst, seed }' "$dir/seeds.txt"
echo "spacing_systematic_ps = $systematic"
awk 'NR > 1 && (top == "" || $4 > top) { top = $4; seed = $1 }
  END { printf "spacing_seed_vc_max_v = %s\nspacing_seed_vc_max_seed = %d\n", top, seed }' "$dir/seeds.txt"
echo "spacing_band = $pick"
echo "spacing_lock_vc_v = $vc"
echo "spacing_lock_flight_ps = $(calc "$flight * 1e12")"
echo "spacing_seed_runs = $steps"
echo "cpu_s = $(cpu_total "$dir"/*.log.cpu "$dir"/*/*.log.cpu "$dir"/*/*/*.log.cpu)"
