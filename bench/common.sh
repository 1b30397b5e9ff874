# shared steps of the bench scripts

calc() {
  awk "BEGIN { printf \"%.9g\", $1 }"
}

# One solver setting for every deck, with default tolerances. The kit needs a maximum step of 1 ps
# or less in any deck with more than a few cells, so every .tran states it.
bench_options() {
  echo ".options method=trap rshunt=1e9"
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


# Reference and controls come from sources with 15 ps edges through a source resistance, and
# the reference pin carries 1 fF for its route. With a kit inverter or buffer, or an inverter of
# the same devices, driving these pins, ngspice stopped with a time step too small on them.
bench_reference() {
  local node=$1
  cat <<LINES
vsrc_$node src_$node 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rdrv_$node src_$node $node 150
croute_$node $node 0 {1f*cscale}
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

# thermometer code of a band
band_controls() {
  local band=$1 bit
  for bit in 1 2 3; do
    if [ "$band" -ge "$bit" ]; then
      bench_control "t$bit" 1 0
    else
      bench_control "t$bit" 0 0
    fi
  done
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

# next stages of the IP's outputs
bench_loads() {
  bench_inverter_load x4 x4 INVx4
  echo "cload_x4 x4 0 {5f*cscale}"
  echo "cload_div clk_div 0 {4f*cscale}"
  bench_inverter_load sign sign INVx1
  bench_inverter_load win_in win_in INVx1
  bench_inverter_load win_out win_out INVx1
  bench_inverter_load harm harm INVx1
}

# the line at vsearch in one band, driven as in the IP and loaded by edge_comb, out_buf and
# the buffered taps' next stages
line_at_vsearch() {
  local band=$1
  cat <<LINES
$(bench_supplies)
$(bench_reference ref)
$(band_controls "$band")
$(bench_control en 1 0)
$(bench_control run 1 0)
$(bench_control lvl 1 0)
xrefbuf ref refp refn refd vdd 0 ref_buf
xvref en vref vsearch vdd 0 vref_gen
xline refp refn vsearch t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vdd 0 vcdl
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf
$(bench_inverter_load x4 x4 INVx4)
cload_x4 x4 0 {5f*cscale}
$(bench_inverter_load pb0 pb0 INVx2)
$(bench_inverter_load pb3 pb3 INVx2)
$(bench_inverter_load pb8 pb8 INVx2)
LINES
}

# The flight of a rising edge through the line at vsearch, 1.5 ns after a falling one. The run
# starts from the operating point with the reference high, and stops when ph8 has risen or when
# the limit has passed without it.
# The edge before matters: a first flight from the operating point ran 25 ps slower at tt in band 1,
# because the band switches' nodes sit higher there than the falling flight leaves them.
line_delay_deck() {
  local band=$1 limit=$2 root=$PWD half end
  half=$(calc "$SIGNOFF_VDD/2")
  end=$(calc "1.7e-9 + $limit")
  cat <<DECK
* line delay at vsearch, band $band, at most $limit s
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/vcdl.sp"
.param period=3n
$(line_at_vsearch "$band" | sed 's/^vsrc_ref .*/vsrc_ref src_ref 0 pulse({vdd} 0 0 15p 15p {period\/2-15p} {period})/')
$(bench_options)
.tran 1p $end 0 1p
.control
stop when v(ph8) < $half
run
let fall_time = time[length(time)-1]
if fall_time < $end
  delete all
  stop when v(ph8) > $half
  resume
end
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
if end_time < $end
  meas tran launch when v(ph0)=$half rise=1
  meas tran arrival when v(ph8)=$half rise=1
  let line_delay = arrival - launch
  echo "line_delay = \$&line_delay"
else
  echo "line_delay = over"
end
quit
.endc
.end
DECK
}

# Line delay of one band at vsearch, or "over" when it exceeds the limit. Runs once a work folder
# and limit, so two frequencies share a flight, and again only when a longer limit is asked.
band_delay() {
  local band=$1 work=$2 limit=$3 known
  mkdir -p "$work"
  if [ -s "$work/band$band.delay" ]; then
    read -r known < "$work/band$band.delay"
    if [ "$known" != over ] || awk "BEGIN { exit !($(cat "$work/band$band.limit") >= $limit) }"; then
      echo "$known"
      return 0
    fi
  fi
  line_delay_deck "$band" "$limit" > "$work/band$band.sp"
  run_spice "$work/band$band.sp" "$work/band$band.log" || return 1
  spice_value "$work/band$band.log" line_delay > "$work/band$band.delay" || return 1
  echo "$limit" > "$work/band$band.limit"
  cat "$work/band$band.delay"
}

# The slowest band whose delay at vsearch is shorter than the period, by the search's two binary
# decisions: band 2 first, then band 3 or band 1. Band 0 wins no race in the search, so its own
# flight confirms it here.
pick_band() {
  local freq=$1 work=$2 period band=2 step delay
  period=$(calc "1/$freq")
  for step in 1 0; do
    delay=$(band_delay "$band" "$work" "$period") || return 1
    echo "$freq Hz: band $band delay $delay" >> "$work/bands.txt"
    if [ "$delay" != over ] && awk "BEGIN { exit !($delay < $period) }"; then
      band=$((band + step))
    else
      band=$((band - 1))
    fi
  done
  delay=$(band_delay "$band" "$work" "$period") || return 1
  echo "$freq Hz: band $band delay $delay" >> "$work/bands.txt"
  if [ "$delay" = over ] || ! awk "BEGIN { exit !($delay < $period) }"; then
    echo "no band is faster than the period $period at vsearch" >&2
    return 1
  fi
  echo "$band"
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
