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

# CPU seconds of every run in the folders given
cpu_total() {
  cat "$@" /dev/null | awk '{ total += $1 } END { printf "%.1f\n", total }'
}
