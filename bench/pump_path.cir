* the detector and the pump as the loop drives them: two copies of the line's front give ph0 of a
* reference and of a feedback train, into the pfd, whose outputs drive the charge pump with vc held
* The wrapper defines the subcircuit line_front (bench/line_chain.cir with ports ref vc ph0 refd vdd
* vline vbench), the band code, vc_level, period, t0, the feedback's shifts s0 to s5 (ps of ph8 less
* ph0, one a cycle) and the .ic of cp_ref from its own run.
.param ramp=15p

vddp vddp 0 {vdd}
vddb vbench 0 {vdd}
vdd_line vline 0 {vdd}
vdd_front vdd 0 {vdd}

* reference and feedback sources through 150 ohm, the feedback's rising edges moved by the shifts
vsrc_refa srca 0 pulse(0 {vdd} {t0} {ramp} {ramp} {period/2-ramp} {period})
rdrv_refa srca refa 150
croute_refa refa 0 {1f*cscale}
vsrc_refb srcb 0 pwl(0 0 {t0+s0} 0 {t0+s0+ramp} {vdd} {t0+period/2} {vdd} {t0+period/2+ramp} 0
+ {t0+period+s1} 0 {t0+period+s1+ramp} {vdd} {t0+1.5*period} {vdd} {t0+1.5*period+ramp} 0
+ {t0+2*period+s2} 0 {t0+2*period+s2+ramp} {vdd} {t0+2.5*period} {vdd} {t0+2.5*period+ramp} 0
+ {t0+3*period+s3} 0 {t0+3*period+s3+ramp} {vdd} {t0+3.5*period} {vdd} {t0+3.5*period+ramp} 0
+ {t0+4*period+s4} 0 {t0+4*period+s4+ramp} {vdd} {t0+4.5*period} {vdd} {t0+4.5*period+ramp} 0
+ {t0+5*period+s5} 0 {t0+5*period+s5+ramp} {vdd} {t0+5.5*period} {vdd} {t0+5.5*period+ramp} 0)
rdrv_refb srcb refb 150
croute_refb refb 0 {1f*cscale}
vsrc_vc src_vc 0 {vc_level}
rdrv_vc src_vc vcl 1k
xcap vcl 0 loop_cap
xa refa vcl pha refda vdd vline vbench line_front
xb refb vcl phb refdb vdd vline vbench line_front

* detector, released from the start
vsrc_start src_start 0 {vdd}
rdrv_start src_start start 1k
cw_start start 0 {0.15f*wire*cscale}
xpfd pha phb start up upb dn dnb vddp 0 pfd

* the pump with vc held, enabled and unfrozen, hold low, as in the pump bench
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
vsrc_hold src_hold 0 0
rdrv_hold src_hold hold 1k
vsrc_frz src_frz 0 0
rdrv_frz src_frz freeze 1k
xcp up upb dn dnb pha refda en freeze hold vc vddp 0 charge_pump
vvc vc 0 {vc_level}

.options method=trap rshunt=1e9
.tran 1p {6*period} 0 1p

.control
set wr_singlescale
set wr_vecnames
save i(vvc) v(pha) v(phb) v(up) v(dn)
run
wrdata wave.txt i(vvc) v(pha) v(phb) v(up) v(dn)
quit
.endc
.end
