* pfd reset delay, gain and linearity at 1200 MHz
* The detector is held for two cycles, then fb leads or lags ref by each offset for three cycles.

.param period=833.333p
.param first=0.5n
.param ramp=15p
.param start_at={first+1.75*period}
.param tstop={first+20.5*period}
.func edge(k) {first+k*period}

* offsets of fb against ref, three cycles each after five in step
.param e1=-20p e2=-5p e3=0 e4=5p e5=20p

Vdd vdd 0 {vdd}
Vdut vddp 0 {vdd}
Vss vss 0 0

* kit inverters drive the inputs, so each source is the inverse of its input
xir vss vdd refs ref INVx2_ASAP7_75t_R
xif vss vdd fbs fb INVx2_ASAP7_75t_R
xis vss vdd starts start INVx2_ASAP7_75t_R
Vref refs 0 pulse({vdd} 0 {edge(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 20)
Vstart starts 0 pwl(0 {vdd} {start_at-ramp/2} {vdd} {start_at+ramp/2} 0)

* fb as a sum of sources in series, one for each block of cycles
Vfb0 fbs fb1 pulse({vdd} 0 {edge(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 5)
Vfb1 fb1 fb2 pulse(0 {-vdd} {edge(5)+e1-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)
Vfb2 fb2 fb3 pulse(0 {-vdd} {edge(8)+e2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)
Vfb3 fb3 fb4 pulse(0 {-vdd} {edge(11)+e3-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)
Vfb4 fb4 fb5 pulse(0 {-vdd} {edge(14)+e4-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)
Vfb5 fb5 0 pulse(0 {-vdd} {edge(17)+e5-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)

xdut ref fb start up upb dn dnb vddp vss pfd

* switch gates of the pump
xlup vss vdd up lup INVx1_ASAP7_75t_R
xlupb vss vdd upb lupb INVx1_ASAP7_75t_R
xldn vss vdd dn ldn INVx1_ASAP7_75t_R
xldnb vss vdd dnb ldnb INVx1_ASAP7_75t_R
Clup up vss {0.5f*cscale}
Clupb upb vss {0.5f*cscale}
Cldn dn vss {0.5f*cscale}
Cldnb dnb vss {0.5f*cscale}

.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p

.meas tran reached_end find v(ref) at={tstop-0.5p}
.meas tran held_up max v(up) from=0 to={start_at}
.meas tran held_dn max v(dn) from=0 to={start_at}
.meas tran ilock avg i(Vdut) from={edge(10)} to={edge(11)}

* the third pulse of each block, from block 0 at zero offset to block 5 at e5
.meas tran upr0 when v(up)={vdd/2} rise=3
.meas tran upf0 when v(up)={vdd/2} fall=3
.meas tran dnr0 when v(dn)={vdd/2} rise=3
.meas tran dnf0 when v(dn)={vdd/2} fall=3
.meas tran upr1 when v(up)={vdd/2} rise=6
.meas tran upf1 when v(up)={vdd/2} fall=6
.meas tran dnr1 when v(dn)={vdd/2} rise=6
.meas tran dnf1 when v(dn)={vdd/2} fall=6
.meas tran upr2 when v(up)={vdd/2} rise=9
.meas tran upf2 when v(up)={vdd/2} fall=9
.meas tran dnr2 when v(dn)={vdd/2} rise=9
.meas tran dnf2 when v(dn)={vdd/2} fall=9
.meas tran upr3 when v(up)={vdd/2} rise=12
.meas tran upf3 when v(up)={vdd/2} fall=12
.meas tran dnr3 when v(dn)={vdd/2} rise=12
.meas tran dnf3 when v(dn)={vdd/2} fall=12
.meas tran ubf3 when v(upb)={vdd/2} fall=12
.meas tran ubr3 when v(upb)={vdd/2} rise=12
.meas tran dbf3 when v(dnb)={vdd/2} fall=12
.meas tran dbr3 when v(dnb)={vdd/2} rise=12
.meas tran upr4 when v(up)={vdd/2} rise=15
.meas tran upf4 when v(up)={vdd/2} fall=15
.meas tran dnr4 when v(dn)={vdd/2} rise=15
.meas tran dnf4 when v(dn)={vdd/2} fall=15
.meas tran upr5 when v(up)={vdd/2} rise=18
.meas tran upf5 when v(up)={vdd/2} fall=18
.meas tran dnr5 when v(dn)={vdd/2} rise=18
.meas tran dnf5 when v(dn)={vdd/2} fall=18
.end
