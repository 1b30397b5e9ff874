.subckt vcdl refp refn vc t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vdd vss

xbias vc vbn vbp vdd vss dl_bias

* front, stages and tail
xfront refp refn ph0 phn0 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage1 ph0 phn0 ph1 phn1 vbn vbp t1 t2 t3 run lvl vdd vss dl_cell
xstage2 ph1 phn1 ph2 phn2 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage3 ph2 phn2 ph3 phn3 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage4 ph3 phn3 ph4 phn4 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage5 ph4 phn4 ph5 phn5 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage6 ph5 phn5 ph6 phn6 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage7 ph6 phn6 ph7 phn7 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xstage8 ph7 phn7 ph8 phn8 vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell
xtail ph8 phn8 tailp tailn vbn vbp t1 t2 t3 vdd vss vdd vss dl_cell

* phase loads
xsmp_ph0 vss vdd ph0 smp_ph0 INVx2_ASAP7_75t_R
xbuf_ph0 vss vdd ph0 pb0 BUFx2_ASAP7_75t_R
Cld_ph0 ph0 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn0 vss vdd phn0 smp_phn0 INVx2_ASAP7_75t_R
xbuf_phn0 vss vdd phn0 bo_phn0 BUFx2_ASAP7_75t_R
xbol_phn0 vss vdd bo_phn0 bol_phn0 INVx2_ASAP7_75t_R
Cld_phn0 phn0 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph1 vss vdd ph1 smp_ph1 INVx2_ASAP7_75t_R
xbuf_ph1 vss vdd ph1 bo_ph1 BUFx2_ASAP7_75t_R
xbol_ph1 vss vdd bo_ph1 bol_ph1 INVx2_ASAP7_75t_R
Cld_ph1 ph1 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn1 vss vdd phn1 smp_phn1 INVx2_ASAP7_75t_R
xbuf_phn1 vss vdd phn1 bo_phn1 BUFx2_ASAP7_75t_R
xbol_phn1 vss vdd bo_phn1 bol_phn1 INVx2_ASAP7_75t_R
Cld_phn1 phn1 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph2 vss vdd ph2 smp_ph2 INVx2_ASAP7_75t_R
xbuf_ph2 vss vdd ph2 bo_ph2 BUFx2_ASAP7_75t_R
xbol_ph2 vss vdd bo_ph2 bol_ph2 INVx2_ASAP7_75t_R
Cld_ph2 ph2 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn2 vss vdd phn2 smp_phn2 INVx2_ASAP7_75t_R
xbuf_phn2 vss vdd phn2 bo_phn2 BUFx2_ASAP7_75t_R
xbol_phn2 vss vdd bo_phn2 bol_phn2 INVx2_ASAP7_75t_R
Cld_phn2 phn2 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph3 vss vdd ph3 smp_ph3 INVx2_ASAP7_75t_R
xbuf_ph3 vss vdd ph3 pb3 BUFx2_ASAP7_75t_R
Cld_ph3 ph3 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn3 vss vdd phn3 smp_phn3 INVx2_ASAP7_75t_R
xbuf_phn3 vss vdd phn3 bo_phn3 BUFx2_ASAP7_75t_R
xbol_phn3 vss vdd bo_phn3 bol_phn3 INVx2_ASAP7_75t_R
Cld_phn3 phn3 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph4 vss vdd ph4 smp_ph4 INVx2_ASAP7_75t_R
xbuf_ph4 vss vdd ph4 bo_ph4 BUFx2_ASAP7_75t_R
xbol_ph4 vss vdd bo_ph4 bol_ph4 INVx2_ASAP7_75t_R
Cld_ph4 ph4 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn4 vss vdd phn4 smp_phn4 INVx2_ASAP7_75t_R
xbuf_phn4 vss vdd phn4 bo_phn4 BUFx2_ASAP7_75t_R
xbol_phn4 vss vdd bo_phn4 bol_phn4 INVx2_ASAP7_75t_R
Cld_phn4 phn4 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph5 vss vdd ph5 smp_ph5 INVx2_ASAP7_75t_R
xbuf_ph5 vss vdd ph5 bo_ph5 BUFx2_ASAP7_75t_R
xbol_ph5 vss vdd bo_ph5 bol_ph5 INVx2_ASAP7_75t_R
Cld_ph5 ph5 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn5 vss vdd phn5 smp_phn5 INVx2_ASAP7_75t_R
xbuf_phn5 vss vdd phn5 bo_phn5 BUFx2_ASAP7_75t_R
xbol_phn5 vss vdd bo_phn5 bol_phn5 INVx2_ASAP7_75t_R
Cld_phn5 phn5 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph6 vss vdd ph6 smp_ph6 INVx2_ASAP7_75t_R
xbuf_ph6 vss vdd ph6 bo_ph6 BUFx2_ASAP7_75t_R
xbol_ph6 vss vdd bo_ph6 bol_ph6 INVx2_ASAP7_75t_R
Cld_ph6 ph6 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn6 vss vdd phn6 smp_phn6 INVx2_ASAP7_75t_R
xbuf_phn6 vss vdd phn6 bo_phn6 BUFx2_ASAP7_75t_R
xbol_phn6 vss vdd bo_phn6 bol_phn6 INVx2_ASAP7_75t_R
Cld_phn6 phn6 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph7 vss vdd ph7 smp_ph7 INVx2_ASAP7_75t_R
xbuf_ph7 vss vdd ph7 bo_ph7 BUFx2_ASAP7_75t_R
xbol_ph7 vss vdd bo_ph7 bol_ph7 INVx2_ASAP7_75t_R
Cld_ph7 ph7 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn7 vss vdd phn7 smp_phn7 INVx2_ASAP7_75t_R
xbuf_phn7 vss vdd phn7 bo_phn7 BUFx2_ASAP7_75t_R
xbol_phn7 vss vdd bo_phn7 bol_phn7 INVx2_ASAP7_75t_R
Cld_phn7 phn7 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_ph8 vss vdd ph8 smp_ph8 INVx2_ASAP7_75t_R
xbuf_ph8 vss vdd ph8 pb8 BUFx2_ASAP7_75t_R
Cld_ph8 ph8 vss {2f*cscale} $ 2f: the sampler wiring of every phase

xsmp_phn8 vss vdd phn8 smp_phn8 INVx2_ASAP7_75t_R
xbuf_phn8 vss vdd phn8 bo_phn8 BUFx2_ASAP7_75t_R
xbol_phn8 vss vdd bo_phn8 bol_phn8 INVx2_ASAP7_75t_R
Cld_phn8 phn8 vss {2f*cscale} $ 2f: the sampler wiring of every phase

* edge_comb inputs that ph8 and phn8 would otherwise lack
Ndcn_ph8 dc_ph8 ph8 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input
Ndcp_ph8 dc_ph8 ph8 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input
Ndcn_phn8 dc_phn8 phn8 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input
Ndcp_phn8 dc_phn8 phn8 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input

Cw_tailp tailp vss {0.15f*wire*cscale}
Cw_tailn tailn vss {0.15f*wire*cscale}
Cw_smp_ph0 smp_ph0 vss {0.15f*wire*cscale}
Cw_smp_phn0 smp_phn0 vss {0.15f*wire*cscale}
Cw_bo_phn0 bo_phn0 vss {0.15f*wire*cscale}
Cw_bol_phn0 bol_phn0 vss {0.15f*wire*cscale}
Cw_smp_ph1 smp_ph1 vss {0.15f*wire*cscale}
Cw_bo_ph1 bo_ph1 vss {0.15f*wire*cscale}
Cw_bol_ph1 bol_ph1 vss {0.15f*wire*cscale}
Cw_smp_phn1 smp_phn1 vss {0.15f*wire*cscale}
Cw_bo_phn1 bo_phn1 vss {0.15f*wire*cscale}
Cw_bol_phn1 bol_phn1 vss {0.15f*wire*cscale}
Cw_smp_ph2 smp_ph2 vss {0.15f*wire*cscale}
Cw_bo_ph2 bo_ph2 vss {0.15f*wire*cscale}
Cw_bol_ph2 bol_ph2 vss {0.15f*wire*cscale}
Cw_smp_phn2 smp_phn2 vss {0.15f*wire*cscale}
Cw_bo_phn2 bo_phn2 vss {0.15f*wire*cscale}
Cw_bol_phn2 bol_phn2 vss {0.15f*wire*cscale}
Cw_smp_ph3 smp_ph3 vss {0.15f*wire*cscale}
Cw_smp_phn3 smp_phn3 vss {0.15f*wire*cscale}
Cw_bo_phn3 bo_phn3 vss {0.15f*wire*cscale}
Cw_bol_phn3 bol_phn3 vss {0.15f*wire*cscale}
Cw_smp_ph4 smp_ph4 vss {0.15f*wire*cscale}
Cw_bo_ph4 bo_ph4 vss {0.15f*wire*cscale}
Cw_bol_ph4 bol_ph4 vss {0.15f*wire*cscale}
Cw_smp_phn4 smp_phn4 vss {0.15f*wire*cscale}
Cw_bo_phn4 bo_phn4 vss {0.15f*wire*cscale}
Cw_bol_phn4 bol_phn4 vss {0.15f*wire*cscale}
Cw_smp_ph5 smp_ph5 vss {0.15f*wire*cscale}
Cw_bo_ph5 bo_ph5 vss {0.15f*wire*cscale}
Cw_bol_ph5 bol_ph5 vss {0.15f*wire*cscale}
Cw_smp_phn5 smp_phn5 vss {0.15f*wire*cscale}
Cw_bo_phn5 bo_phn5 vss {0.15f*wire*cscale}
Cw_bol_phn5 bol_phn5 vss {0.15f*wire*cscale}
Cw_smp_ph6 smp_ph6 vss {0.15f*wire*cscale}
Cw_bo_ph6 bo_ph6 vss {0.15f*wire*cscale}
Cw_bol_ph6 bol_ph6 vss {0.15f*wire*cscale}
Cw_smp_phn6 smp_phn6 vss {0.15f*wire*cscale}
Cw_bo_phn6 bo_phn6 vss {0.15f*wire*cscale}
Cw_bol_phn6 bol_phn6 vss {0.15f*wire*cscale}
Cw_smp_ph7 smp_ph7 vss {0.15f*wire*cscale}
Cw_bo_ph7 bo_ph7 vss {0.15f*wire*cscale}
Cw_bol_ph7 bol_ph7 vss {0.15f*wire*cscale}
Cw_smp_phn7 smp_phn7 vss {0.15f*wire*cscale}
Cw_bo_phn7 bo_phn7 vss {0.15f*wire*cscale}
Cw_bol_phn7 bol_phn7 vss {0.15f*wire*cscale}
Cw_smp_ph8 smp_ph8 vss {0.15f*wire*cscale}
Cw_smp_phn8 smp_phn8 vss {0.15f*wire*cscale}
Cw_bo_phn8 bo_phn8 vss {0.15f*wire*cscale}
Cw_bol_phn8 bol_phn8 vss {0.15f*wire*cscale}
Cw_pb0 pb0 vss {0.15f*wire*cscale}
Cw_pb3 pb3 vss {0.15f*wire*cscale}
Cw_pb8 pb8 vss {0.15f*wire*cscale}
Cw_dc_ph8 dc_ph8 vss {0.15f*wire*cscale}
Cw_dc_phn8 dc_phn8 vss {0.15f*wire*cscale}
.ends
