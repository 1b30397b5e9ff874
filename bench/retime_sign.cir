* retime search sample at 1200 MHz, then the fine window sweep
* lvl rises three times, four periods apart, and each time ph8 follows the launch by D = 0.9T, 1.2T
* and 1.6T. The wrapper gives the launch delay of lvl_r after ph0 as .param launch, the number of
* fine sweep points as .param fine, and their source Vph8f, in series with the race pulses, with one
* ph8 edge for each ph0 edge from edge 15 on at the offset it lists.

.param period=833.333p
.param first=0.5n
.param ramp=15p
.param d0=0.9 d1=1.2 d2=1.6
.param tstop={first+(15.3+fine)*period}
.func at(k) {first+k*period}
.csparam first={first} period={period} fine={fine}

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

Vph0 ph0s 0 pulse({vdd} 0 {at(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {16+fine})
Vph3 ph3s 0 {vdd}
Vstart starts 0 {vdd}
Vrun runs 0 {vdd}

* lvl high from 2.4 to 4.4 periods, and twice more four periods apart, so lvl_r rises on edges 3, 7 and 11
Vlvl lvls 0 pulse({vdd} 0 {at(2.4)-ramp/2} {ramp} {ramp} {2*period-ramp} {4*period} 3)

* one ph8 pulse for each race, as long as lvl_r is high, three sources in series, then the fine sweep
Vph8a ph8s ph8b pulse({vdd} 0 {at(3+d0)+launch-ramp/2} {ramp} {ramp} {2*period-ramp} {4*period} 1)
Vph8b ph8b ph8c pulse(0 {-vdd} {at(7+d1)+launch-ramp/2} {ramp} {ramp} {2*period-ramp} {4*period} 1)
Vph8c ph8c ph8f pulse(0 {-vdd} {at(11+d2)+launch-ramp/2} {ramp} {ramp} {2*period-ramp} {4*period} 1)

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
.save v(ph0) v(lvl_r) v(sign) v(win_in) v(win_out)

.meas tran reached_end find v(ph0) at={tstop-0.5p}

* launch, capture edge and sign twice for each race, the second after lvl_r has fallen
.meas tran launch0 when v(lvl_r)={vdd/2} rise=1 from={at(2.5)}
.meas tran edge0 when v(ph0)={vdd/2} rise=4
.meas tran sign_a0 find v(sign) at={at(5.2)}
.meas tran sign_b0 find v(sign) at={at(6.6)}
.meas tran launch1 when v(lvl_r)={vdd/2} rise=1 from={at(6.5)}
.meas tran edge1 when v(ph0)={vdd/2} rise=8
.meas tran sign_a1 find v(sign) at={at(9.2)}
.meas tran sign_b1 find v(sign) at={at(10.6)}
.meas tran launch2 when v(lvl_r)={vdd/2} rise=1 from={at(10.5)}
.meas tran edge2 when v(ph0)={vdd/2} rise=12
.meas tran sign_a2 find v(sign) at={at(13.2)}
.meas tran sign_b2 find v(sign) at={at(14.6)}

* window flags of the fine sweep, each read 1.2 periods after the ph0 edge that sampled it
.control
run
let point = 1
while point <= fine
  let t = first + (point + 15.2) * period
  meas tran in_flag find v(win_in) at=$&t
  meas tran out_flag find v(win_out) at=$&t
  echo "win_in_$&point = $&in_flag"
  echo "win_out_$&point = $&out_flag"
  let point = point + 1
end
quit
.endc
.end
