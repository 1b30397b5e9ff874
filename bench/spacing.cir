* the whole line running at the reference period with vc held, for the spacing bench. The wrapper
* gives the band code, vc, period and stop, and includes the line (vcdl) with or without mismatch.
* ph0 to ph8 and their complements go to spacing.txt.
.csparam threshold={vdd/2}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}
vsrc_ref src_ref 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}
vsrc_vc src_vc 0 {vc}
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

.include dline_line.cir

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
.options method=trap rshunt=1e9
.tran 1p {stop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata spacing.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
quit
.endc
.end
