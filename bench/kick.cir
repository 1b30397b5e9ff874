* charge kicks on ph4, band 1 at vsearch
* The wrapper gives the reference period, the number of kicks, the first kick and the end as
* .param period, kicks, first and tstop. Kick k lands k/kicks of a period later in its cycle,
* every second cycle.
.include ../spice/vcdl.sp

.param charge=0.5f
.param width=2p

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}

* reference with 15 ps edges, its route and source resistance
vsrc_ref src_ref 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* band 1, vref_gen enabled, run and lvl, all through 1k
vsrc_t1 src_t1 0 {vdd}
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
vsrc_t2 src_t2 0 0
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
vsrc_t3 src_t3 0 0
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
vsrc_run src_run 0 {vdd}
rdrv_run src_run run 1k
cw_run run 0 {0.15f*wire*cscale}
vsrc_lvl src_lvl 0 {vdd}
rdrv_lvl src_lvl lvl 1k
cw_lvl lvl 0 {0.15f*wire*cscale}

* the line held at vsearch, with its next stages as in the IP
xrefbuf ref refp refn refd vdd 0 ref_buf
xvref en vref vsearch vdd 0 vref_gen
xline refp refn vsearch t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vdd 0 vcdl
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf

* next stages: kit inverters' devices with their input pins' extracted capacitance
Nload_x4_n load_x4 x4 0 0 nmos_rvt l=20n nfin=12 $ INVx4
Nload_x4_p load_x4 x4 vbench vbench pmos_rvt l=20n nfin=12 $ INVx4
Cload_x4_pin x4 0 0.422f
Cload_x4_mil x4 load_x4 0.286f
cload_x4 x4 0 {5f*cscale}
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

* kicks of 0.5 fC in 2 ps with 0.2 ps edges, one every 2 + 1/kicks periods
ikick 0 ph4 pulse(0 {charge/width} {first} 0.2p 0.2p {width-0.2p} {(2+1/kicks)*period} {kicks})

.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata kick.txt v(ph0) v(ph4) v(ph8)
quit
.endc
.end
