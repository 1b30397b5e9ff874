* line delay against vc in the loop's band, at the loop's 1200 MHz reference, for the step comparison
* the wrapper gives .param t1lvl, t2lvl and t3lvl (thermometer code), vsearch, vtop and vbottom
.include ../spice/vcdl.sp

.param period=833.333p
.param hold_end=6n top_time=7n ramp_end={33*period} stop={33*period+3n}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}

* The reference stops 100 ps before edge 33, and the run goes on until the slowest flight has
* arrived, since the flight reader pairs launches and arrivals by count.
vref_clock ref_clock 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
bsrc_ref src_ref 0 v = time < {ramp_end-100p} ? v(ref_clock) : 0
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* vc held at vsearch while the line fills, raised to vtop, then swept down to vbottom
vsrc_vc src_vc 0 pwl(0 {vsearch} {hold_end} {vsearch} {top_time} {vtop} {ramp_end} {vbottom})
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

vsrc_t1 t1 0 {t1lvl*vdd}
vsrc_t2 t2 0 {t2lvl*vdd}
vsrc_t3 t3 0 {t3lvl*vdd}
vsrc_run run 0 {vdd}
vsrc_lvl lvl 0 0

xref ref refp refn refd vdd 0 ref_buf
xline refp refn vc t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vline 0 vcdl
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf

* next stages: kit inverters' devices with their input pins' extracted capacitance
Nload_x4_n load_x4 x4 0 0 nmos_rvt l=20n nfin=12 $ INVx4
Nload_x4_p load_x4 x4 vbench vbench pmos_rvt l=20n nfin=12 $ INVx4
Cload_x4_pin x4 0 0.422f
Cload_x4_mil x4 load_x4 0.286f
cload_x4 x4 0 {5f*cscale}
Nload_refd_n load_refd refd 0 0 nmos_rvt l=20n nfin=6 $ INVx2
Nload_refd_p load_refd refd vbench vbench pmos_rvt l=20n nfin=6 $ INVx2
Cload_refd_pin refd 0 0.230f
Cload_refd_mil refd load_refd 0.146f
Nload_pb0_n load_pb0 pb0 0 0 nmos_rvt l=20n nfin=6 $ INVx2
Nload_pb0_p load_pb0 pb0 vbench vbench pmos_rvt l=20n nfin=6 $ INVx2
Cload_pb0_pin pb0 0 0.230f
Cload_pb0_mil pb0 load_pb0 0.146f
Nload_pb3_n load_pb3 pb3 0 0 nmos_rvt l=20n nfin=6 $ INVx2
Nload_pb3_p load_pb3 pb3 vbench vbench pmos_rvt l=20n nfin=6 $ INVx2
Cload_pb3_pin pb3 0 0.230f
Cload_pb3_mil pb3 load_pb3 0.146f
Nload_pb8_n load_pb8 pb8 0 0 nmos_rvt l=20n nfin=6 $ INVx2
Nload_pb8_p load_pb8 pb8 vbench vbench pmos_rvt l=20n nfin=6 $ INVx2
Cload_pb8_pin pb8 0 0.230f
Cload_pb8_mil pb8 load_pb8 0.146f

.save v(ph0) v(ph8) v(vc)
.options method=trap rshunt=1e9
.tran 1p {stop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
* ngspice can write a time point twice, so the record goes on a 1 ps grid
linearize
wrdata tuning.dat v(ph0) v(ph8) v(vc)
quit
.endc
.end
