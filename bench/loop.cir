* cuatro-delay closed loop under cuatro_ctrl, released from vsearch
* the wrapper sets period, stop, window and window_end (cycles and end of the power window), tmax,
* the reference source vsrc_ref, and .ic lines for cp_ref's servo and filter nodes and the logic's
* reset levels
.include ../spice/vcdl.sp
.include ../spice/charge_pump.sp
.include ../spice/cuatro_delay.sp

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}

* reference route and source resistance
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* enable and the divider's reset through 1k
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
vsrc_rst_n src_rst_n 0 pwl(0 0 {period/2} 0 {period/2+15p} {vdd})
rdrv_rst_n src_rst_n rst_n 1k
cw_rst_n rst_n 0 {0.15f*wire*cscale}

* cuatro_ctrl through d_cosim, in the wrapper of tb/cuatro_loop_cosim.v
* The bench clock stops after two pulses, the two edges that the reset synchroniser needs, so the
* sequencer leaves QUIET and launches the first race on clk_div's first edge. Its registers keep
* their reset values and it runs its own search, two races under hold, then fills the line and
* releases the loop, one state a clk_div cycle. At 180 ps the wrapper hands its clock to clk_div,
* which the divider's reset still holds low, so the switch falls while both clocks are low.
vsrc_ctrl_rst_n ctrl_rst_n 0 pwl(0 0 20p 0 35p {vdd})
vsrc_bench_clk bench_clk 0 pwl(0 0 50p 0 65p {vdd} 75p {vdd} 90p 0 100p 0 115p {vdd} 125p {vdd} 140p 0)
vsrc_handover handover 0 pwl(0 0 180p 0 195p {vdd})

.model ctrl d_cosim simulation="./cuatro_loop_cosim.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
actrl_in [harm win_out win_in sign ctrl_rst_n handover bench_clk clk_div]
+ [d_harm d_win_out d_win_in d_sign d_rst_n d_handover d_bench_clk d_clk_div] to_digital
actrl [d_harm d_win_out d_win_in d_sign d_rst_n d_handover d_bench_clk d_clk_div]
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

* power over the window, which ends at window_end
.options method=trap rshunt=1e9
.tran 1p {stop} 0 {tmax}
.meas tran supply_a avg i(vdd_ip) from={window_end-window*period} to={window_end}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ph0) v(ph8) v(vc) v(start) v(freeze) v(cal_fail) v(clk_div) v(xdut.start_r) v(xdut.lvl_r) v(t1) v(t2) v(t3)
quit
.endc
.end
