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

# The search's races at vsearch (bench/race.cir, the whole line with retime and div4), at the logic
# timing of 1200 and 600 MHz, into DIR/race_table.txt (band period_ps flight_ps). Each deck runs band
# 2's race from rest and then, a quiet logic cycle later, band 3's or band 1's. A row's flight is
# the period plus the time by which ph8's edge at retime's sampler (ds) trails the sampler's clock
# (cs), so sign = 1 exactly when the flight is shorter than the period. Prints each race's figures
# and race_cpu_s. VSEARCH comes from vref_gen when not given.
race_flights() {
  local dir=$1 vsearch=${2:-} mhz second race band name period log names=() table=$1/race_table.txt
  local figure value flight sample half ph0_at lvl_r_at ph8_at ds_at cs_at sample_at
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
      line_deck "$dir" "$name" race.cir ".param period=$(calc "1e-6 / $mhz") vc=$vsearch second=$second"
      names+=("$name")
    done
  done
  run_decks "$dir" "${names[@]}" || return 1

  half=$(calc "$SIGNOFF_VDD / 2")
  for mhz in 1200 600; do
    period=$(calc "1e6 / $mhz")
    for second in 3 1; do
      log=$dir/race_${mhz}_b$second.log
      if grep -q '^race deck:' "$log" || ! spice_value "$log" race_end > /dev/null; then
        echo "the race deck $log did not reach its end" >&2
        return 1
      fi
      for race in 0 1; do
        for figure in ph0 lvl_r ph8 ds cs sample; do
          value=$(spice_value "$log" "${figure}_$race") || return 1
          printf -v "${figure}_at" '%s' "$value"
        done
        band=$(( race == 0 ? 2 : second ))
        flight=$(calc "$period + ($ds_at - $cs_at) * 1e12")
        sample=$(awk -v s="$sample_at" -v h="$half" 'BEGIN { print (s > h ? 1 : 0) }')

        # the sampler must agree with the flight, except within its setup window
        if ! awk -v f="$flight" -v p="$period" -v s="$sample" \
          'BEGIN { d = f - p; exit !((d < -5 && s == 1) || (d > 5 && s == 0) || (d >= -5 && d <= 5)) }'; then
          echo "$log: race $race in band $band flies $flight ps against $period ps, and the sampler gave $sample" >&2
          return 1
        fi

        # band 2's race from rest is the same in both decks of a timing
        if [ -n "${rows[$band $mhz]:-}" ]; then
          if ! awk -v a="${rows[$band $mhz]}" -v b="$flight" 'BEGIN { exit !(a - b < 0.5 && b - a < 0.5) }'; then
            echo "band $band's race at $mhz MHz gave ${rows[$band $mhz]} and $flight ps in two decks" >&2
            return 1
          fi
          continue
        fi
        rows[$band $mhz]=$flight
        echo "race_${mhz}_b${band}_flight_ps = $flight"
        echo "race_${mhz}_b${band}_ph0_to_ph8_ps = $(calc "($ph8_at - $ph0_at) * 1e12")"
        echo "race_${mhz}_b${band}_lvl_r_after_ph0_ps = $(calc "($lvl_r_at - $ph0_at) * 1e12")"
        echo "race_${mhz}_b${band}_sign = $sample"
      done
    done
  done

  {
    echo "band period_ps flight_ps"
    for band in 2 3 1; do
      for mhz in 1200 600; do
        printf '%d %.3f %.1f\n' "$band" "$(calc "1e6 / $mhz")" "${rows[$band $mhz]}"
      done
    done
  } > "$table"
  echo "race_cpu_s = $(cpu_total "$dir"/race_*.log.cpu)"
}
