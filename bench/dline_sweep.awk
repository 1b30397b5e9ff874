# usage: awk -v band=B -v slowest=T -v vdd=V -v vsearch=V -v vlow=V -v vhigh=V -v vbottom=V -f bench/dline_sweep.awk
# prints the .param lines of one band's sweep for bench/dline.cir

function number(name, text) {
  if (text !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
    printf "dline_sweep: %s '%s' is not a number\n", name, text > "/dev/stderr"
    exit 1
  }
  return text + 0
}

BEGIN {
  number("band", band); number("vdd", vdd); number("vsearch", vsearch); number("vlow", vlow); number("vhigh", vhigh)
  number("vbottom", vbottom)
  if (vbottom + 0 >= vsearch + 0) {
    printf "dline_sweep: vbottom %s V is not below vsearch %s V\n", vbottom, vsearch > "/dev/stderr"
    exit 1
  }
  if (band !~ /^[0-3]$/) {
    printf "dline_sweep: band '%s' is not 0 to 3\n", band > "/dev/stderr"
    exit 1
  }

  # the slowest-flight deck ends at 30 ns
  if (number("slowest flight", slowest) <= 0 || slowest + 0 >= 30e-9) {
    printf "dline_sweep: slowest flight %s s is not between 0 and 30 ns\n", slowest > "/dev/stderr"
    exit 1
  }

  # A reference pulse shorter than about three stage delays dies in the line at the bottom of the
  # sweep, so the period of the sweep grows with the slowest flight.
  period = 500e-12 * 1.3 ^ band
  if (period < 0.75 * slowest)
    period = 0.75 * slowest
  fill_period = (band == 0) ? 833.333e-12 : period

  # The slowest flight, from a reference edge to ph8 at the bottom of the sweep, fills the line
  # before the hold flights start and sets how long the run goes on after the last launch.
  # 10% and 100 ps cover the lag of vc and of the bias nets behind the sweep.
  longest = 1.1 * slowest + 100e-12
  start = 300e-12
  search_from = start + longest
  hold_end = search_from + longest + 2 * fill_period
  top_time = hold_end + period
  ramp_end = top_time + 13 * period
  stop = ramp_end + longest

  # reference pulses at the fill period up to the end of the hold, then at the sweep period
  t = start
  while (t < hold_end) {
    fill_pulses++
    t += fill_period
  }
  sweep_start = t
  while (t < ramp_end) {
    sweep_pulses++
    t += period
  }

  printf ".param vsearch=%g vtop=%g vbottom=%g\n", vsearch, vhigh + 0.08, vbottom
  printf ".param start=%.9e fill_period=%.9e fill_pulses=%d\n", start, fill_period, fill_pulses
  printf ".param sweep_start=%.9e period=%.9e sweep_pulses=%d\n", sweep_start, period, sweep_pulses
  printf ".param search_from=%.6e hold_end=%.6e top_time=%.6e ramp_end=%.6e stop=%.6e\n",
    search_from, hold_end, top_time, ramp_end, stop
  printf ".param current_from=%.6e current_to=%.6e\n", hold_end - 2 * fill_period, hold_end
}
