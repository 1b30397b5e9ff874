# steps shared by the dline bench and the line table, after bench/common.sh

# wrapper deck DIR/NAME.sp around bench/DECK, with .param lines
line_deck() {
  local dir=$1 name=$2 deck=$3 line
  shift 3
  {
    echo "* $name, $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    for line in "$@"; do echo "$line"; done
    echo ".include \"$PWD/bench/$deck\""
  } > "$dir/$name.sp"
}

band_code() {
  echo ".param band=$1 t1lvl=$(($1 >= 1)) t2lvl=$(($1 >= 2)) t3lvl=$(($1 >= 3))"
}

# the decks DIR/NAME.sp for each NAME, two at a time
run_decks() {
  local dir=$1 name pid status=0 pids=()
  shift
  for name in "$@"; do
    if [ "${#pids[@]}" -eq 2 ]; then
      wait "${pids[0]}" || status=1
      pids=("${pids[1]}")
    fi
    run_spice "$dir/$name.sp" "$dir/$name.log" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  return $status
}

# a line flight in ps: four times the short deck's two stages, or the whole line's eight
flight_ps() {
  local log=$1 value
  if value=$(spice_value "$log" quarter 2> /dev/null); then
    calc "4 * $value * 1e12"
  else
    value=$(spice_value "$log" flight) || return 1
    calc "$value * 1e12"
  fi
}

# the front cell's delay in ps, from ref's rise to ph0's, of a short deck's log
front_ps() {
  local value
  value=$(spice_value "$1" front) || return 1
  calc "$value * 1e12"
}

# CPU seconds of every run in the folders given; a pattern that matched no file adds nothing
cpu_total() {
  local file
  for file in "$@"; do
    [[ $file == *'*'* && ! -e $file ]] || cat "$file"
  done | awk '{ total += $1 } END { printf "%.1f\n", total }'
}

# Half the flight that a row of TABLE at BAND and VC is expected to take, in seconds, from the
# nearest rows of the same band and their log-slope (6 /V with one row), or from the band below at
# the same vc and a band step of 1.55. That advance sets the running line's state before the edge, and
# 10% off in it moves the flight by 0.4% (band 3 at vsearch, tt).
flight_lead() {
  awk -v band="$2" -v vc="$3" '
    function abs(x) { return x < 0 ? -x : x }
    NR > 1 && $1 == band { n++; v[n] = $2; d[n] = $3 }
    NR > 1 && $1 == band - 1 && abs($2 - vc) < 0.0005 { below = $3 }
    END {
      if (n == 0) { if (below == "") exit 1; printf "%.4g\n", 0.5e-12 * 1.55 * below; exit }
      best = 1
      for (i = 2; i <= n; i++) if (abs(v[i] - vc) < abs(v[best] - vc)) best = i
      slope = 6; other = 0
      for (i = 1; i <= n; i++) if (i != best && (other == 0 || abs(v[i] - vc) < abs(v[other] - vc))) other = i
      if (other && abs(v[other] - v[best]) > 0.001) slope = -log(d[other] / d[best]) / (v[other] - v[best])
      if (slope < 2 || slope > 20) slope = 6
      printf "%.4g\n", 0.5e-12 * d[best] * exp(-slope * (vc - v[best]))
    }' "$1"
}

# vsearch from vref_gen, then one flight a band at vsearch into DIR/line_table.txt, band 0 from
# rest and each other band after a falling edge at half the flight that the band below and a band
# step of 1.55 give. Prints vsearch.
search_flights() {
  local dir=$1 vsearch level band lead delay table=$1/line_table.txt
  mkdir -p "$dir"
  line_deck "$dir" vsearch dline_vsearch.cir
  run_spice "$dir/vsearch.sp" "$dir/vsearch.log" || return 1
  vsearch=$(awk '$1 == "v(vsearch)" && $2 == "=" { print $3; exit }' "$dir/vsearch.log")
  [ -n "$vsearch" ] || { echo "no vsearch in $dir/vsearch.log" >&2; return 1; }
  level=$(printf '%.4f' "$vsearch")
  echo "band vc delay_ps" > "$table"
  for band in 0 1 2 3; do
    lead=0
    if (( band > 0 )); then
      lead=$(flight_lead "$table" "$band" "$level") || { echo "band $band: no lead at $level V" >&2; return 1; }
    fi
    line_deck "$dir" "b${band}_v$level" line_flight.cir "$(band_code "$band")" ".param vc=$level lead=$lead"
    run_decks "$dir" "b${band}_v$level" || return 1
    delay=$(flight_ps "$dir/b${band}_v$level.log") || { echo "band $band: no edge reached ph2 at $level V" >&2; return 1; }
    echo "$band $level $delay" >> "$table"
  done
  echo "$vsearch"
}

# "BAND VC" of the running line locked at PERIOD_PS in TABLE (band vc delay_ps, sorted by band and
# vc): the slowest band whose row at VSEARCH is faster than the period, and the vc at which its rows
# cross the period.
lock_point() {
  awk -v vsearch="$2" -v period="$3" '
    NR == 1 { next }
    $2 == vsearch && $3 < period + 0 { band = $1 }
    { v[$1, ++n[$1]] = $2; d[$1, n[$1]] = $3 }
    END {
      if (band == "") exit 1
      for (i = 2; i <= n[band]; i++) {
        a = d[band, i - 1]; b = d[band, i]
        if ((a - period) * (b - period) <= 0 && a != b) {
          printf "%d %.4f\n", band, v[band, i - 1] + (period - a) / (b - a) * (v[band, i] - v[band, i - 1])
          exit
        }
      }
      exit 1
    }' "$1"
}

# The band that the search picks at PERIOD (s) from the flights at vsearch in TABLE: the slowest
# whose flight is shorter than the period.
search_band() {
  awk -v period_ps="$(calc "$2 * 1e12")" 'NR > 1 && $3 < period_ps + 0 { band = $1 }
    END { if (band == "") exit 1; print band }' "$1"
}

# The search's races at vsearch on the short race deck (bench/race_chain.cir), at the logic timing
# of 1200 and 600 MHz, into DIR/race_table.txt (band period_ps flight_ps). Each deck runs band 2's
# race from rest and then, a quiet logic cycle later, band 3's or band 1's. A row's flight is four
# times the deck's from the launching ph0 edge to ph2, the line's from ph0 to ph8. Prints each
# flight, race_cpu_s and, given the running line's table, each race against the running flight.
# VSEARCH comes from vref_gen when not given.
race_flights() {
  local dir=$1 vsearch=${2:-} running=${3:-} mhz second race band name log flight names=()
  local table=$1/race_table.txt
  local -A rows=()
  mkdir -p "$dir"
  if [ -z "$vsearch" ]; then
    line_deck "$dir" vsearch dline_vsearch.cir
    run_spice "$dir/vsearch.sp" "$dir/vsearch.log" || return 1
    vsearch=$(awk '$1 == "v(vsearch)" && $2 == "=" { print $3; exit }' "$dir/vsearch.log")
    [ -n "$vsearch" ] || { echo "no vsearch in $dir/vsearch.log" >&2; return 1; }
  fi
  for mhz in 1200 600; do
    for second in 3 1; do
      name=race_${mhz}_b$second
      line_deck "$dir" "$name" race_chain.cir "$(band_code 2)" \
        ".param period=$(calc "1e-6 / $mhz") vc=$vsearch second=$second"
      names+=("$name")
    done
  done
  run_decks "$dir" "${names[@]}" || return 1

  for mhz in 1200 600; do
    for second in 3 1; do
      log=$dir/race_${mhz}_b$second.log
      if grep '^race deck:' "$log" >&2 || ! spice_value "$log" race_end > /dev/null; then
        echo "the race deck $log did not run to its end" >&2
        return 1
      fi
      for race in 0 1; do
        band=$(( race == 0 ? 2 : second ))
        flight=$(spice_value "$log" "flight_$race") || return 1
        flight=$(calc "$flight * 1e12")

        # band 2's race from rest is the same in both decks of a timing
        if [ -n "${rows[$band $mhz]:-}" ]; then
          if ! awk -v a="${rows[$band $mhz]}" -v b="$flight" 'BEGIN { exit !(a - b < 0.5 && b - a < 0.5) }'; then
            echo "band $band's race at $mhz MHz gave ${rows[$band $mhz]} and $flight ps in two decks" >&2
            return 1
          fi
          continue
        fi
        rows[$band $mhz]=$flight
      done
    done
  done

  {
    echo "# written by race_flights (bench/line_common.sh) from bench/race_chain.cir on the schematic, $SIGNOFF_CORNER corner, vc at vsearch ($(printf '%.4f' "$vsearch") V), flight from ph0 to ph8"
    echo "band period_ps flight_ps"
    for band in 2 3 1; do
      for mhz in 1200 600; do
        printf '%d %.3f %.2f\n' "$band" "$(calc "1e6 / $mhz")" "${rows[$band $mhz]}"
      done
    done
  } > "$table"
  for band in 2 3 1; do
    for mhz in 1200 600; do
      printf 'race_%d_b%d_flight_ps = %.2f\n' "$mhz" "$band" "${rows[$band $mhz]}"
    done
  done
  [ -z "$running" ] || race_shares "$table" "$running" "$vsearch" || return 1
  echo "race_cpu_s = $(cpu_total "$dir"/race_*.log.cpu)"
}

# How much slower each race of RACES (band period_ps flight_ps) flies than the running line in its
# band at VSEARCH in TABLE (band vc delay_ps), in percent, and the running flights
race_shares() {
  awk -v vsearch="$3" '
    function abs(x) { return x < 0 ? -x : x }
    FNR == 1 { file++ }
    file == 1 && FNR > 1 && abs($2 - vsearch) < 0.0005 { running[$1] = $3 }
    file == 2 && /^[0-9]/ {
      if (!($1 in running)) { print "no running flight of band " $1 " at vsearch" > "/dev/stderr"; failed = 1; exit }
      printf "race_%d_b%d_from_rest_pct = %.2f\n", 1e6 / $2 + 0.5, $1, 100 * ($3 / running[$1] - 1)
    }
    END {
      if (failed || file < 2) exit 1
      for (band = 1; band <= 3; band++) printf "running_b%d_ps = %s\n", band, running[band]
    }' "$2" "$1"
}

# Rows further down each band that the races in RACES pick, to its slowest lock point by MARGIN,
# appended to TABLE (band vc delay_ps) from flights in DIR, STEP volts apart under vsearch.
race_rows() {
  local dir=$1 table=$2 races=$3 vsearch=$4 step=$5 margin=${6:-0.05} round plan band vc lead delay
  local names=() measure_tool=$PWD/build/bin/cuatro_measure
  mkdir -p "$dir"
  for round in $(seq 1 20); do
    plan=$("$measure_tool" race-plan "$table" --races "$races" --vsearch "$vsearch" --step "$step" --vfloor 0.12 \
      --margin "$margin") || { echo "no plan for the rows that the races' picks need" >&2; return 1; }
    [ -n "$plan" ] || return 0
    names=()
    while read -r band vc; do
      lead=$(flight_lead "$table" "$band" "$vc") || { echo "band $band: no lead at $vc V" >&2; return 1; }
      line_deck "$dir" "b${band}_v$vc" line_flight.cir "$(band_code "$band")" ".param vc=$vc lead=$lead"
      names+=("b${band}_v$vc")
    done <<< "$plan"
    run_decks "$dir" "${names[@]}" || { echo "a flight of round $round under the races' picks failed" >&2; return 1; }
    while read -r band vc; do
      delay=$(flight_ps "$dir/b${band}_v$vc.log") || { echo "band $band: no edge reached ph2 at $vc V" >&2; return 1; }
      echo "$band $vc $delay" >> "$table"
    done <<< "$plan"
  done
  echo "the rows under the races' picks did not end in 20 rounds" >&2
  return 1
}

# DIR/model_dline.txt and DIR/model_front.txt for the model from DIR/line_table.txt, sorted by band
# and vc, with the front cell's delay of each row's run in DIR
model_tables() {
  local dir=$1 table=$1/line_table.txt band vc front
  { head -n 1 "$table"; tail -n +2 "$table" | sort -k1,1n -k2,2g; } > "$table.sorted"
  mv "$table.sorted" "$table"
  {
    echo "# written by bench/line_table.sh from the short deck on the schematic, $SIGNOFF_CORNER corner, each flight after a falling edge at half its period"
    cat "$table"
  } > "$dir/model_dline.txt"
  {
    echo "# written by bench/line_table.sh from the short deck on the schematic, $SIGNOFF_CORNER corner, ref's rise to ph0's in the runs of the line table"
    echo "band vc front_ps"
    while read -r band vc _; do
      front=$(front_ps "$dir/b${band}_v$vc.log") || { echo "band $band: no front delay in $dir/b${band}_v$vc.log" >&2; return 1; }
      echo "$band $vc $front"
    done < <(tail -n +2 "$table")
  } > "$dir/model_front.txt"
}
