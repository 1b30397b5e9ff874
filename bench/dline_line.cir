* the line in one band as the dline decks drive it, after their sources for ref and vc
* The wrapper gives the band code as .param t1lvl, t2lvl and t3lvl (thermometer code, 0 or 1).
* The line runs on vline, so that its supply current is read alone.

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
cload_x4 x4 0 {5f*cscale}

* band code, run and lvl through 1k
vsrc_t1 src_t1 0 {t1lvl*vdd}
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
vsrc_t2 src_t2 0 {t2lvl*vdd}
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
vsrc_t3 src_t3 0 {t3lvl*vdd}
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}
vsrc_run src_run 0 {vdd}
rdrv_run src_run run 1k
cw_run run 0 {0.15f*wire*cscale}
vsrc_lvl src_lvl 0 0
rdrv_lvl src_lvl lvl 1k
cw_lvl lvl 0 {0.15f*wire*cscale}
