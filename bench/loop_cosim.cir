* cuatro-delay closed loop, the circuit shared by the lock and step decks
* the including deck drives src_ref and gives .param bandhi and bandlo, the band the shim forces
.include ../spice/vcdl.sp
.include ../spice/charge_pump.sp
.include ../spice/cuatro_delay.sp

* supplies: the IP on vdd_ip, bench drivers on vbench, both rising over 200 ps since the deck starts with uic
vdd_ip vdd 0 pwl(0 0 200p {vdd})
vdd_bench vbench 0 pwl(0 0 200p {vdd})

* reference route and source resistance
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* bench controls through 1k
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
vsrc_rst_n src_rst_n 0 pwl(0 0 2n 0 2.015n {vdd})
rdrv_rst_n src_rst_n rst_n 1k
cw_rst_n rst_n 0 {0.15f*wire*cscale}
vsrc_force src_force 0 {vdd}
vsrc_band_high src_band_high 0 {bandhi*vdd}
vsrc_band_low src_band_low 0 {bandlo*vdd}

* cuatro_ctrl on clk_div from reset on. Its shim writes the band after reset, so the logic releases
* the loop in that band and freezes the steering mode with lock.
.model ctrl d_cosim simulation="./cuatro_cosim.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
actrl_in [src_force src_band_high src_band_low harm win_out win_in sign rst_n clk_div]
+ [d_force d_band_high d_band_low d_harm d_win_out d_win_in d_sign d_rst_n d_clk] to_digital
actrl [d_force d_band_high d_band_low d_harm d_win_out d_win_in d_sign d_rst_n d_clk]
+ [d_cal_fail d_lock d_t3 d_t2 d_t1 d_lvl d_run d_hold d_start] ctrl
actrl_out [d_cal_fail d_lock d_t3 d_t2 d_t1 d_lvl d_run d_hold d_start]
+ [cal_fail src_lock src_t3 src_t2 src_t1 src_lvl src_run src_hold src_start] to_analog

* logic outputs to the IP's pins through 1k, lock as freeze
rdrv_start src_start start 1k
cw_start start 0 {0.15f*wire*cscale}
rdrv_hold src_hold hold 1k
cw_hold hold 0 {0.15f*wire*cscale}
rdrv_run src_run run 1k
cw_run run 0 {0.15f*wire*cscale}
rdrv_lvl src_lvl lvl 1k
cw_lvl lvl 0 {0.15f*wire*cscale}
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}
rdrv_freeze src_lock freeze 1k
cw_freeze freeze 0 {0.15f*wire*cscale}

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

.options method=trap rshunt=1e9
