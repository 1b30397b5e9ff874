* retime window edges, release and launch at 1200 MHz
* ph8 runs in step with ph0 for six cycles, then slides from -120 ps to +120 ps in 3 ps steps,
* one step a cycle. ph3 lags ph0 by 3/8 of a period (D = T) for the first half, then by 6/8.

.param period=833.333p
.param first=0.5n
.param ramp=15p
.param lead=6 points=81 offset=-120p step=3p
.param cycles={lead+points+3}
.param tstop={first+cycles*period}
.func at(k) {first+k*period}
.csparam first={first} period={period} lead={lead} points={points} offset={offset} step={step}

* flops power up in any state, so the supply ramps with uic instead of an operating point
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* kit inverters drive the inputs, so each source is the inverse of its input
xiph0 vss vdd ph0s ph0 INVx2_ASAP7_75t_R
xiph3 vss vdd ph3s ph3 INVx2_ASAP7_75t_R
xiph8 vss vdd ph8s ph8 INVx2_ASAP7_75t_R
xirun vss vdd runs run INVx2_ASAP7_75t_R
xilvl vss vdd lvls lvl INVx2_ASAP7_75t_R
xistart vss vdd starts start INVx2_ASAP7_75t_R

Vph0 ph0s 0 pulse({vdd} 0 {at(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles})

* ph8 and ph3 as sums of sources in series, one for each stretch of cycles
Vph8a ph8s ph8b pulse({vdd} 0 {at(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {lead})
Vph8b ph8b ph8c pulse(0 {-vdd} {at(lead)+offset-ramp/2} {ramp} {ramp} {period/2-ramp} {period+step} {points})
Vph8c ph8c 0 pulse(0 {-vdd} {at(lead+points)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 2)
Vph3a ph3s ph3b pulse({vdd} 0 {at(0)+3*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles/2})
Vph3b ph3b 0 pulse(0 {-vdd} {at(cycles/2)+6*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles/2})

Vstart starts 0 pwl(0 {vdd} {at(2.3)-ramp/2} {vdd} {at(2.3)+ramp/2} 0)
Vlvl lvls 0 pwl(0 {vdd} {at(3.4)-ramp/2} {vdd} {at(3.4)+ramp/2} 0)
Vrun runs 0 pwl(0 {vdd} {at(3.6)-ramp/2} {vdd} {at(3.6)+ramp/2} 0)

xdut ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss retime

* stage 1 of the line on run_r and lvl_r, the logic's inputs on the rest
xlrun_r vss vdd run_r lrun_r INVx2_ASAP7_75t_R
xllvl_r vss vdd lvl_r llvl_r INVx2_ASAP7_75t_R
Clrun_r run_r vss {0.5f*cscale}
Cllvl_r lvl_r vss {0.5f*cscale}
xlstart_r vss vdd start_r lstart_r INVx1_ASAP7_75t_R
xlsign vss vdd sign lsign INVx1_ASAP7_75t_R
xlwin_in vss vdd win_in lwin_in INVx1_ASAP7_75t_R
xlwin_out vss vdd win_out lwin_out INVx1_ASAP7_75t_R
xlharm vss vdd harm lharm INVx1_ASAP7_75t_R

.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p uic

.meas tran reached_end find v(ph0) at={tstop-0.5p}

* start goes high at 2.3 periods and must come through on the fourth ph0 falling edge
.meas tran ph0_fall4 when v(ph0)={vdd/2} fall=4
.meas tran start_r_rise when v(start_r)={vdd/2} rise=1 from={at(1)}
.meas tran start_r_early max v(start_r) from={at(1)} to={at(3.4)}

* lvl and run come through on the fifth and sixth ph0 rising edges
.meas tran ph0_rise5 when v(ph0)={vdd/2} rise=5
.meas tran ph0_rise6 when v(ph0)={vdd/2} rise=6
.meas tran lvl_r_rise when v(lvl_r)={vdd/2} rise=1 from={at(3.6)}
.meas tran run_r_rise when v(run_r)={vdd/2} rise=1 from={at(4.6)}

* harm with ph3 at T, then at 2T
.meas tran harm_t find v(harm) at={at(cycles/2+0.2)}
.meas tran harm_2t find v(harm) at={at(cycles-0.4)}

* window flags, each read a fifth of a period after the ph0 edge that sampled it
* The results take names other than win_in and win_out, which would hide the nodes' vectors.
.control
run
print points offset step
let point = 1
while point <= points
  let t = first + (lead + point + 0.2) * period
  meas tran in_flag find v(win_in) at=$&t
  meas tran out_flag find v(win_out) at=$&t
  echo "win_in_$&point = $&in_flag"
  echo "win_out_$&point = $&out_flag"
  let point = point + 1
end
quit
.endc
.end
