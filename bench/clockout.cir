* clock input and output blocks at 1200 MHz
* Eight phases and their complements come from ideal sources through kit inverters, so the
* figures are read in the fifth cycle, once the drivers and blocks have settled.

.param period=833.333p
.param first=100p
.param ramp=15p
.param cycles=6
.param tstop={first+cycles*period}
.param window={first+(cycles-2)*period}
.param quiet={window-period/16}
.csparam quiet={quiet} period={period} window={window} half={vdd/2}

* supplies
Vdrive vdrive 0 {vdd}
Vrb vdd_rb 0 {vdd}
Vec vdd_ec 0 {vdd}
Vob vdd_ob 0 {vdd}

* reference through a kit inverter, so its source is inverted
Vrefsrc refsrc 0 pulse({vdd} 0 {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
xrefdrv 0 vdrive refsrc ref INVx2_ASAP7_75t_R
xrb ref refp refn refd vdd_rb 0 ref_buf
Crefp refp 0 {1.5f*cscale}
Crefn refn 0 {1.5f*cscale}
Crefd refd 0 {2f*cscale}

* eight phases and their complements, phase k rising k/8 of a period after ph0
Vph0src ph0src 0 pulse({vdd} 0 {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn0src phn0src 0 pulse({vdd} 0 {first+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph1src ph1src 0 pulse({vdd} 0 {first+1*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn1src phn1src 0 pulse({vdd} 0 {first+1*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph2src ph2src 0 pulse({vdd} 0 {first+2*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn2src phn2src 0 pulse({vdd} 0 {first+2*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph3src ph3src 0 pulse({vdd} 0 {first+3*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn3src phn3src 0 pulse({vdd} 0 {first+3*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph4src ph4src 0 pulse({vdd} 0 {first+4*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn4src phn4src 0 pulse({vdd} 0 {first+4*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph5src ph5src 0 pulse({vdd} 0 {first+5*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn5src phn5src 0 pulse({vdd} 0 {first+5*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph6src ph6src 0 pulse({vdd} 0 {first+6*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn6src phn6src 0 pulse({vdd} 0 {first+6*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vph7src ph7src 0 pulse({vdd} 0 {first+7*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
Vphn7src phn7src 0 pulse({vdd} 0 {first+7*period/8+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles+1})
xph0drv 0 vdrive ph0src ph0 INVx2_ASAP7_75t_R
xphn0drv 0 vdrive phn0src phn0 INVx2_ASAP7_75t_R
xph1drv 0 vdrive ph1src ph1 INVx2_ASAP7_75t_R
xphn1drv 0 vdrive phn1src phn1 INVx2_ASAP7_75t_R
xph2drv 0 vdrive ph2src ph2 INVx2_ASAP7_75t_R
xphn2drv 0 vdrive phn2src phn2 INVx2_ASAP7_75t_R
xph3drv 0 vdrive ph3src ph3 INVx2_ASAP7_75t_R
xphn3drv 0 vdrive phn3src phn3 INVx2_ASAP7_75t_R
xph4drv 0 vdrive ph4src ph4 INVx2_ASAP7_75t_R
xphn4drv 0 vdrive phn4src phn4 INVx2_ASAP7_75t_R
xph5drv 0 vdrive ph5src ph5 INVx2_ASAP7_75t_R
xphn5drv 0 vdrive phn5src phn5 INVx2_ASAP7_75t_R
xph6drv 0 vdrive ph6src ph6 INVx2_ASAP7_75t_R
xphn6drv 0 vdrive phn6src phn6 INVx2_ASAP7_75t_R
xph7drv 0 vdrive ph7src ph7 INVx2_ASAP7_75t_R
xphn7drv 0 vdrive phn7src phn7 INVx2_ASAP7_75t_R
xec ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd_ec 0 edge_comb

* output buffer and its load
xob x4i x4 vdd_ob 0 out_buf
xload 0 vdrive x4 x4load INVx4_ASAP7_75t_R
Cx4 x4 0 {5f*cscale}
Cx4load x4load 0 {1f*cscale}

.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p

.meas tran reached_end find v(ref) at={tstop-0.5p}

* reference buffer, one period after quiet
.meas tran ref_rise when v(ref)={vdd/2} rise=1 td={quiet}
.meas tran ref_fall when v(ref)={vdd/2} fall=1 td={quiet}
.meas tran refp_rise when v(refp)={vdd/2} rise=1 td={quiet}
.meas tran refp_fall when v(refp)={vdd/2} fall=1 td={quiet}
.meas tran refn_rise when v(refn)={vdd/2} rise=1 td={quiet}
.meas tran refn_fall when v(refn)={vdd/2} fall=1 td={quiet}
.meas tran refd_rise when v(refd)={vdd/2} rise=1 td={quiet}
.meas tran refd_fall when v(refd)={vdd/2} fall=1 td={quiet}

* the sixteen taps, for the skew of their loads
.meas tran ph0_rise when v(ph0)={vdd/2} rise=1 td={quiet}
.meas tran ph0_fall when v(ph0)={vdd/2} fall=1 td={quiet}
.meas tran ph1_rise when v(ph1)={vdd/2} rise=1 td={quiet}
.meas tran ph1_fall when v(ph1)={vdd/2} fall=1 td={quiet}
.meas tran ph2_rise when v(ph2)={vdd/2} rise=1 td={quiet}
.meas tran ph2_fall when v(ph2)={vdd/2} fall=1 td={quiet}
.meas tran ph3_rise when v(ph3)={vdd/2} rise=1 td={quiet}
.meas tran ph3_fall when v(ph3)={vdd/2} fall=1 td={quiet}
.meas tran ph4_rise when v(ph4)={vdd/2} rise=1 td={quiet}
.meas tran ph4_fall when v(ph4)={vdd/2} fall=1 td={quiet}
.meas tran ph5_rise when v(ph5)={vdd/2} rise=1 td={quiet}
.meas tran ph5_fall when v(ph5)={vdd/2} fall=1 td={quiet}
.meas tran ph6_rise when v(ph6)={vdd/2} rise=1 td={quiet}
.meas tran ph6_fall when v(ph6)={vdd/2} fall=1 td={quiet}
.meas tran ph7_rise when v(ph7)={vdd/2} rise=1 td={quiet}
.meas tran ph7_fall when v(ph7)={vdd/2} fall=1 td={quiet}
.meas tran phn0_rise when v(phn0)={vdd/2} rise=1 td={quiet}
.meas tran phn0_fall when v(phn0)={vdd/2} fall=1 td={quiet}
.meas tran phn1_rise when v(phn1)={vdd/2} rise=1 td={quiet}
.meas tran phn1_fall when v(phn1)={vdd/2} fall=1 td={quiet}
.meas tran phn2_rise when v(phn2)={vdd/2} rise=1 td={quiet}
.meas tran phn2_fall when v(phn2)={vdd/2} fall=1 td={quiet}
.meas tran phn3_rise when v(phn3)={vdd/2} rise=1 td={quiet}
.meas tran phn3_fall when v(phn3)={vdd/2} fall=1 td={quiet}
.meas tran phn4_rise when v(phn4)={vdd/2} rise=1 td={quiet}
.meas tran phn4_fall when v(phn4)={vdd/2} fall=1 td={quiet}
.meas tran phn5_rise when v(phn5)={vdd/2} rise=1 td={quiet}
.meas tran phn5_fall when v(phn5)={vdd/2} fall=1 td={quiet}
.meas tran phn6_rise when v(phn6)={vdd/2} rise=1 td={quiet}
.meas tran phn6_fall when v(phn6)={vdd/2} fall=1 td={quiet}
.meas tran phn7_rise when v(phn7)={vdd/2} rise=1 td={quiet}
.meas tran phn7_fall when v(phn7)={vdd/2} fall=1 td={quiet}

* supply of each block over two whole cycles
.meas tran i_rb avg i(vrb) from={window-period} to={window+period}
.meas tran i_ec avg i(vec) from={window-period} to={window+period}
.meas tran i_ob avg i(vob) from={window-period} to={window+period}

* x4 edges, peaks and valleys in the period launched by the ph0 edge above
.control
run
print period
print window
meas tran x4_ph0 when v(ph0)=$&half rise=1 td=$&quiet
meas tran x4_rise1 when v(x4)=$&half rise=1 td=$&x4_ph0
meas tran x4_fall1 when v(x4)=$&half fall=1 td=$&x4_ph0
meas tran x4_rise2 when v(x4)=$&half rise=2 td=$&x4_ph0
meas tran x4_fall2 when v(x4)=$&half fall=2 td=$&x4_ph0
meas tran x4_rise3 when v(x4)=$&half rise=3 td=$&x4_ph0
meas tran x4_fall3 when v(x4)=$&half fall=3 td=$&x4_ph0
meas tran x4_rise4 when v(x4)=$&half rise=4 td=$&x4_ph0
meas tran x4_fall4 when v(x4)=$&half fall=4 td=$&x4_ph0
meas tran x4_peak1 max v(x4) from=$&x4_rise1 to=$&x4_fall1
meas tran x4_valley1 min v(x4) from=$&x4_fall1 to=$&x4_rise2
meas tran x4_peak2 max v(x4) from=$&x4_rise2 to=$&x4_fall2
meas tran x4_valley2 min v(x4) from=$&x4_fall2 to=$&x4_rise3
meas tran x4_peak3 max v(x4) from=$&x4_rise3 to=$&x4_fall3
meas tran x4_valley3 min v(x4) from=$&x4_fall3 to=$&x4_rise4
meas tran x4_peak4 max v(x4) from=$&x4_rise4 to=$&x4_fall4
let x4_end = x4_rise1 + period
meas tran x4_valley4 min v(x4) from=$&x4_fall4 to=$&x4_end
quit
.endc
.end
