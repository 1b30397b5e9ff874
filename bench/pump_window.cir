* pump currents against vc over the window, vc held by a source
* Up is held over every level going up, then dn over every level coming down, two cycles a level
* with the second one measured. The bias loops settle within the cycle of a step of vc (a third
* cycle agreed with the second within 0.02% at tt), and each hold starts a cycle ahead of its first
* level, so no measured cycle holds a switching edge. The wrapper sets the .ic of cp_ref's servo
* and filter from a cp_ref run at 1200 MHz, so the settle cycles only let the bias loops and the
* mode latch start.
.include ../spice/charge_pump.sp

.param period=833.333p
.param t0=180p
.param ramp=15p
.param settle=3
.param per_level=2
.param levels=7
.func at(k) {k*period+t0}
.func level(j) {0.12+j*(vdd-0.24)/6}
.func rise_at(j) {(settle+per_level*j)*period}
.func fall_at(j) {(settle+per_level*levels+1+per_level*j)*period}
.param up_from={settle-1}
.param dn_from={settle+per_level*levels}
.param dn_to={dn_from+per_level*levels+1}
.param tstop={dn_to*period}

vddp vddp 0 {vdd}
vddb vddb 0 {vdd}

vrefd s_refd 0 pulse({vdd} 0 0 {ramp} {ramp} {period/2-ramp} {period})
xirefd 0 vddb s_refd refd bench_INVx2
vph0 s_ph0 0 pulse({vdd} 0 150p {ramp} {ramp} {period/2-ramp} {period})
xiph0 0 vddb s_ph0 ph0 bench_INVx2

ven s_en 0 0
xien 0 vddb s_en en bench_INVx2
vhold s_hold 0 {vdd}
xihold 0 vddb s_hold hold bench_INVx2
vfrz s_frz 0 {vdd}
xifrz 0 vddb s_frz freeze bench_INVx2

* held detector outputs through drivers
vup s_up 0 pwl(0 {vdd} {at(up_from)} {vdd} {at(up_from)+ramp} 0 {at(dn_from)} 0 {at(dn_from)+ramp} {vdd})
vupb s_upb 0 pwl(0 0 {at(up_from)} 0 {at(up_from)+ramp} {vdd} {at(dn_from)} {vdd} {at(dn_from)+ramp} 0)
vdn s_dn 0 pwl(0 {vdd} {at(dn_from)} {vdd} {at(dn_from)+ramp} 0 {at(dn_to)} 0 {at(dn_to)+ramp} {vdd})
vdnb s_dnb 0 pwl(0 0 {at(dn_from)} 0 {at(dn_from)+ramp} {vdd} {at(dn_to)} {vdd} {at(dn_to)+ramp} 0)
xiup 0 vddb s_up up bench_INVx2
xiupb 0 vddb s_upb upb bench_INVx2
xidn 0 vddb s_dn dn bench_INVx2
xidnb 0 vddb s_dnb dnb bench_INVx2

xcp up upb dn dnb ph0 refd en freeze hold vc vddp 0 charge_pump

* vc: the eleven levels up, then down, each step over 100 ps
vvc vc 0 pwl(0 {level(0)}
+ {rise_at(1)} {level(0)} {rise_at(1)+100p} {level(1)} {rise_at(2)} {level(1)} {rise_at(2)+100p} {level(2)}
+ {rise_at(3)} {level(2)} {rise_at(3)+100p} {level(3)} {rise_at(4)} {level(3)} {rise_at(4)+100p} {level(4)}
+ {rise_at(5)} {level(4)} {rise_at(5)+100p} {level(5)} {rise_at(6)} {level(5)} {rise_at(6)+100p} {level(6)}
+ {fall_at(1)} {level(6)} {fall_at(1)+100p} {level(5)} {fall_at(2)} {level(5)} {fall_at(2)+100p} {level(4)}
+ {fall_at(3)} {level(4)} {fall_at(3)+100p} {level(3)} {fall_at(4)} {level(3)} {fall_at(4)+100p} {level(2)}
+ {fall_at(5)} {level(2)} {fall_at(5)+100p} {level(1)} {fall_at(6)} {level(1)} {fall_at(6)+100p} {level(0)})

.options method=trap rshunt=1e9
.tran 0.5p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames
save i(vvc) v(xcp.vbp_cp) v(xcp.vbn_cp)
run
wrdata wave.txt i(vvc) v(xcp.vbp_cp) v(xcp.vbn_cp)
quit
.endc
.end
