* cuatro-delay closed loop, released from vsearch
* the wrapper sets period, release, stop, window (periods of static phase and power), tmax, the band
* bits t1lvl, t2lvl and t3lvl (0 or 1), and .ic lines for cp_ref's servo and filter nodes
.include ../spice/vcdl.sp
.include ../spice/charge_pump.sp
.include ../spice/cuatro_delay.sp

* The run starts from its operating point with hold high, so vc_preset holds vc at vsearch, and
* cp_ref's nodes are held at the settled levels of its own run during that point.
vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}

* reference with 15 ps edges, its route and source resistance
vsrc_ref src_ref 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* controls through 1k, the detector released at the end of the hold
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
vsrc_rst_n src_rst_n 0 pwl(0 0 {period/2} 0 {period/2+15p} {vdd})
rdrv_rst_n src_rst_n rst_n 1k
cw_rst_n rst_n 0 {0.15f*wire*cscale}
vsrc_run src_run 0 {vdd}
rdrv_run src_run run 1k
cw_run run 0 {0.15f*wire*cscale}
vsrc_lvl src_lvl 0 {vdd}
rdrv_lvl src_lvl lvl 1k
cw_lvl lvl 0 {0.15f*wire*cscale}
vsrc_freeze src_freeze 0 0
rdrv_freeze src_freeze freeze 1k
cw_freeze freeze 0 {0.15f*wire*cscale}
vsrc_start src_start 0 pwl(0 0 {release} 0 {release+15p} {vdd})
rdrv_start src_start start 1k
cw_start start 0 {0.15f*wire*cscale}
vsrc_hold src_hold 0 pwl(0 {vdd} {release} {vdd} {release+15p} 0)
rdrv_hold src_hold hold 1k
cw_hold hold 0 {0.15f*wire*cscale}

* band code
vsrc_t1 src_t1 0 {t1lvl*vdd}
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
vsrc_t2 src_t2 0 {t2lvl*vdd}
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
vsrc_t3 src_t3 0 {t3lvl*vdd}
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}

xdut ref en rst_n start hold run lvl t1 t2 t3 freeze x4 clk_div sign win_in win_out harm
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vc vdd 0 cuatro_delay

* next stages: kit inverters' devices with their input pins' extracted capacitance
Nload_x4_n load_x4 x4 0 0 nmos_rvt l=20n nfin=12 $ INVx4
Nload_x4_p load_x4 x4 vbench vbench pmos_rvt l=20n nfin=12 $ INVx4
Cload_x4_pin x4 0 0.422f
Cload_x4_mil x4 load_x4 0.286f
cload_x4 x4 0 {5f*cscale}
cload_div clk_div 0 {4f*cscale}
Nload_sign_n load_sign sign 0 0 nmos_rvt l=20n nfin=3 $ INVx1
Nload_sign_p load_sign sign vbench vbench pmos_rvt l=20n nfin=3 $ INVx1
Cload_sign_pin sign 0 0.130f
Cload_sign_mil sign load_sign 0.080f
Nload_win_in_n load_win_in win_in 0 0 nmos_rvt l=20n nfin=3 $ INVx1
Nload_win_in_p load_win_in win_in vbench vbench pmos_rvt l=20n nfin=3 $ INVx1
Cload_win_in_pin win_in 0 0.130f
Cload_win_in_mil win_in load_win_in 0.080f
Nload_win_out_n load_win_out win_out 0 0 nmos_rvt l=20n nfin=3 $ INVx1
Nload_win_out_p load_win_out win_out vbench vbench pmos_rvt l=20n nfin=3 $ INVx1
Cload_win_out_pin win_out 0 0.130f
Cload_win_out_mil win_out load_win_out 0.080f
Nload_harm_n load_harm harm 0 0 nmos_rvt l=20n nfin=3 $ INVx1
Nload_harm_p load_harm harm vbench vbench pmos_rvt l=20n nfin=3 $ INVx1
Cload_harm_pin harm 0 0.130f
Cload_harm_mil harm load_harm 0.080f

* power over the window
.options method=trap rshunt=1e9
.tran 1p {stop} 0 {tmax}
.meas tran supply_a avg i(vdd_ip) from={stop-window*period} to={stop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ph0) v(ph8) v(vc) v(xdut.start_r)
quit
.endc
.end
