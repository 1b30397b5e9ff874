# shared steps of the bench scripts

calc() {
  awk "BEGIN { printf \"%.9g\", $1 }"
}

spice_faults() {
  grep -E -i '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter' "$1"
}

# one ngspice run, its user and system CPU seconds written to LOG.cpu
spice_timed() {
  local deck=$1 log=$2 status TIMEFORMAT=%3U+%3S
  { time (cd "$(dirname "$deck")" && ngspice -b "$deck" > "$log" 2>&1); } 2> "$log.time"
  status=$?
  awk -F+ '{ printf "%.1f\n", $1 + $2 }' "$log.time" > "$log.cpu"
  return $status
}

# ngspice must exit 0, log no fault and make every measure. ngspice can stop on a failed step
# with exit code 0, so each bench also checks that its waveforms reach the end time.
run_spice() {
  local deck=$1 log=$2
  if ! spice_timed "$deck" "$log"; then
    echo "ngspice exited with an error on $deck, see $log" >&2
    return 1
  fi
  if spice_faults "$log" > /dev/null; then
    echo "ngspice failed on $deck, see $log:" >&2
    spice_faults "$log" | head -3 >&2
    return 1
  fi
  if grep -E -q 'measurement .* failed|failed!' "$log"; then
    echo "a measurement failed in $log" >&2
    return 1
  fi
}

# value of a .meas result in a log
spice_value() {
  local log=$1 name=$2 value
  value=$(awk -v name="$name" 'tolower($1) == tolower(name) && $2 == "=" { print $3; exit }' "$log")
  if [ -z "$value" ]; then
    echo "no value of $name in $log" >&2
    return 1
  fi
  echo "$value"
}

# The IP on vdd_ip, bench drivers on their own supply so that power counts the IP alone.
# With "ramp" the supplies rise from zero over 200 ps, for decks that start with uic because
# their operating point has no unique solution.
bench_supplies() {
  local level="{vdd}"
  if [ "${1:-}" = ramp ]; then
    level="pwl(0 0 200p {vdd})"
  fi
  cat <<LINES
vdd_ip vdd 0 $level
vdd_bench vbench 0 $level
LINES
}


# a control level that starts at the other level and takes this one at time t
bench_control() {
  local node=$1 level=$2 at=$3 from
  from=$((1 - level))
  if [ "$at" = 0 ]; then
    echo "vsrc_$node src_$node 0 {$level*vdd}"
  else
    echo "vsrc_$node src_$node 0 pwl(0 {$from*vdd} $at {$from*vdd} $(calc "$at + 15e-12") {$level*vdd})"
  fi
  echo "rdrv_$node src_$node $node 1k"
  echo "cw_$node $node 0 {0.15f*wire*cscale}"
}

# fins of a kit inverter size and its input pin's extracted wiring to ground and to the output
kit_inverter() {
  case $1 in
    INVx1) echo "3 0.130f 0.080f" ;;
    INVx2) echo "6 0.230f 0.146f" ;;
    INVx4) echo "12 0.422f 0.286f" ;;
    *) echo "no kit inverter size $1" >&2; return 1 ;;
  esac
}

# A kit inverter's input as the next stage of a node: the bare devices at the kit size, on the
# bench supply, with the input pin's extracted wiring from the kit netlist beside them (part to
# ground, part to the output). The kit cells themselves carry their whole extracted wiring, which
# slows a transistor deck four to five times.
bench_inverter_load() {
  local name=$1 node=$2 size=$3 fins ground coupled spec
  spec=$(kit_inverter "$size") || return 1
  read -r fins ground coupled <<< "$spec"
  cat <<LINES
Nload_${name}_n load_$name $node 0 0 nmos_rvt l=20n nfin=$fins
Nload_${name}_p load_$name $node vbench vbench pmos_rvt l=20n nfin=$fins
Cload_${name}_pin $node 0 $ground
Cload_${name}_mil $node load_$name $coupled
LINES
}

# A kit inverter that drives a node from a bench source: the same devices and input pin wiring as
# bench_inverter_load, with its output on the node given.
bench_inverter_driver() {
  local name=$1 input=$2 output=$3 size=$4
  bench_inverter_load "$name" "$input" "$size" | sed "s/ load_$name / $output /"
}

# A kit inverter as a bench driver, written as the subcircuit bench_SIZE with the kit cell's pins
# (VSS VDD A Y): the bare devices at the kit size with the input pin's extracted wiring beside them.
bench_inverter_cell() {
  local size=$1 fins ground coupled spec
  spec=$(kit_inverter "$size") || return 1
  read -r fins ground coupled <<< "$spec"
  cat <<LINES
.subckt bench_$size vss vdd a y
Nn y a vss vss nmos_rvt l=20n nfin=$fins
Np y a vdd vdd pmos_rvt l=20n nfin=$fins
Cpin a vss $ground
Cmil a y $coupled
.ends
LINES
}
