* vc_preset from zero, then three cycles of each sign of a 20 ps error, vc free on the loop capacitor
.include ../spice/charge_pump.sp

.param period=833.333p
.param t0=180p
.param trst=30p
.param ramp=15p
.param err=20p
.param cycles=16
.param tstop={cycles*period}
.func at(k) {k*period+t0}

vddp vddp 0 {vdd}
vddb vddb 0 {vdd}

vrefd s_refd 0 pulse({vdd} 0 0 {ramp} {ramp} {period/2-ramp} {period})
xirefd 0 vddb s_refd refd bench_INVx2
vph0 s_ph0 0 pulse({vdd} 0 150p {ramp} {ramp} {period/2-ramp} {period})
xiph0 0 vddb s_ph0 ph0 bench_INVx2

ven s_en 0 pwl(0 {vdd} 50p {vdd} {50p+ramp} 0)
xien 0 vddb s_en en bench_INVx2
vhold s_hold 0 pwl(0 {vdd} {period+50p} {vdd} {period+50p+ramp} 0 {9*period+50p} 0 {9*period+50p+ramp} {vdd})
xihold 0 vddb s_hold hold bench_INVx2
vfrz s_frz 0 {vdd}
xifrz 0 vddb s_frz freeze bench_INVx2

* up leads by err in cycles 10 to 12, dn leads by err in cycles 13 to 15
vup_lead s_up u1 pulse({vdd} 0 {at(10)} {ramp} {ramp} {err+trst-ramp} {period} 3)
vup_lag u1 0 pulse(0 {-vdd} {at(13)+err} {ramp} {ramp} {trst-ramp} {period} 3)
vdn_lag s_dn d1 pulse({vdd} 0 {at(10)+err} {ramp} {ramp} {trst-ramp} {period} 3)
vdn_lead d1 0 pulse(0 {-vdd} {at(13)} {ramp} {ramp} {err+trst-ramp} {period} 3)
bupb s_upb 0 v={vdd}-v(s_up)
bdnb s_dnb 0 v={vdd}-v(s_dn)
xiup 0 vddb s_up up bench_INVx2
xiupb 0 vddb s_upb upb bench_INVx2
xidn 0 vddb s_dn dn bench_INVx2
xidnb 0 vddb s_dnb dnb bench_INVx2

xcp up upb dn dnb ph0 refd en freeze hold vc vddp 0 charge_pump
xcap vc 0 loop_cap
.ic v(vc)=0

.options method=trap rshunt=1e9
.tran 0.5p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vc) v(xcp.vsearch)
run
wrdata wave.txt v(vc) v(xcp.vsearch)
quit
.endc
.end
