* the front of the line, for the short decks: ref_buf, the front cell and stages 1 to 3 on the
* line's own bias, each phase loaded exactly as in vcdl. Stage 3 is there to load ph2. The path
* from ph0 rising to ph2 rising falls once (phn1) and rises once, as every pair of stages of the
* line does, so that flight is a quarter of the line's. The including deck gives the band code
* and drives ref and vc.

xref ref refp refn refd vdd 0 ref_buf
xbias vc vbn vbp vline 0 dl_bias
xgate run lvl hp1 hn1 fp1 fn1 vline 0 dl_gate
xfront refp refn ph0 phn0 vbn vbp t1 t2 t3 0 0 vline vline vline 0 dl_cell
xstage1 ph0 phn0 ph1 phn1 vbn vbp t1 t2 t3 hp1 hn1 fp1 fn1 vline 0 dl_cell
xstage2 ph1 phn1 ph2 phn2 vbn vbp t1 t2 t3 0 0 vline vline vline 0 dl_cell
xstage3 ph2 phn2 ph3 phn3 vbn vbp t1 t2 t3 0 0 vline vline vline 0 dl_cell

* edge_comb with the later taps at their levels before the edge arrives
xcomb ph0 ph1 ph2 ph3 0 0 0 0 phn0 phn1 phn2 phn3 vdd vdd vdd vdd x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf

* phase loads of vcdl
Nsmpn_ph0 smp_ph0 ph0 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph0 smp_ph0 ph0 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph0 ph0 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph0 ph0 smp_ph0 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph0 bi_ph0 ph0 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph0 bi_ph0 ph0 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph0 pb0 bi_ph0 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph0 pb0 bi_ph0 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph0 ph0 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph0 ph0 bi_ph0 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Cld_ph0 ph0 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn0 smp_phn0 phn0 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn0 smp_phn0 phn0 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn0 phn0 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn0 phn0 smp_phn0 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn0 bi_phn0 phn0 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn0 bi_phn0 phn0 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn0 bo_phn0 bi_phn0 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn0 bo_phn0 bi_phn0 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn0 phn0 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn0 phn0 bi_phn0 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn0 bol_phn0 bo_phn0 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn0 bol_phn0 bo_phn0 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn0 bo_phn0 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn0 bo_phn0 bol_phn0 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn0 phn0 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph1 smp_ph1 ph1 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph1 smp_ph1 ph1 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph1 ph1 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph1 ph1 smp_ph1 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph1 bi_ph1 ph1 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph1 bi_ph1 ph1 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph1 bo_ph1 bi_ph1 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph1 bo_ph1 bi_ph1 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph1 ph1 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph1 ph1 bi_ph1 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph1 bol_ph1 bo_ph1 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph1 bol_ph1 bo_ph1 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph1 bo_ph1 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph1 bo_ph1 bol_ph1 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph1 ph1 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn1 smp_phn1 phn1 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn1 smp_phn1 phn1 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn1 phn1 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn1 phn1 smp_phn1 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn1 bi_phn1 phn1 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn1 bi_phn1 phn1 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn1 bo_phn1 bi_phn1 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn1 bo_phn1 bi_phn1 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn1 phn1 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn1 phn1 bi_phn1 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn1 bol_phn1 bo_phn1 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn1 bol_phn1 bo_phn1 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn1 bo_phn1 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn1 bo_phn1 bol_phn1 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn1 phn1 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph2 smp_ph2 ph2 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph2 smp_ph2 ph2 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph2 ph2 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph2 ph2 smp_ph2 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph2 bi_ph2 ph2 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph2 bi_ph2 ph2 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph2 bo_ph2 bi_ph2 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph2 bo_ph2 bi_ph2 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph2 ph2 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph2 ph2 bi_ph2 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph2 bol_ph2 bo_ph2 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph2 bol_ph2 bo_ph2 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph2 bo_ph2 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph2 bo_ph2 bol_ph2 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph2 ph2 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn2 smp_phn2 phn2 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn2 smp_phn2 phn2 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn2 phn2 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn2 phn2 smp_phn2 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn2 bi_phn2 phn2 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn2 bi_phn2 phn2 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn2 bo_phn2 bi_phn2 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn2 bo_phn2 bi_phn2 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn2 phn2 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn2 phn2 bi_phn2 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn2 bol_phn2 bo_phn2 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn2 bol_phn2 bo_phn2 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn2 bo_phn2 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn2 bo_phn2 bol_phn2 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn2 phn2 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph3 smp_ph3 ph3 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph3 smp_ph3 ph3 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph3 ph3 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph3 ph3 smp_ph3 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph3 bi_ph3 ph3 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph3 bi_ph3 ph3 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph3 pb3 bi_ph3 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph3 pb3 bi_ph3 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph3 ph3 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph3 ph3 bi_ph3 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Cld_ph3 ph3 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn3 smp_phn3 phn3 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn3 smp_phn3 phn3 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn3 phn3 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn3 phn3 smp_phn3 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn3 bi_phn3 phn3 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn3 bi_phn3 phn3 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn3 bo_phn3 bi_phn3 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn3 bo_phn3 bi_phn3 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn3 phn3 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn3 phn3 bi_phn3 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn3 bol_phn3 bo_phn3 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn3 bol_phn3 bo_phn3 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn3 bo_phn3 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn3 bo_phn3 bol_phn3 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn3 phn3 0 {2f*cscale} $ 2f: the sampler wiring of every phase
Cw_smp_ph0 smp_ph0 0 {0.15f*wire*cscale}
Cw_bi_ph0 bi_ph0 0 {0.15f*wire*cscale}
Cw_smp_phn0 smp_phn0 0 {0.15f*wire*cscale}
Cw_bi_phn0 bi_phn0 0 {0.15f*wire*cscale}
Cw_bo_phn0 bo_phn0 0 {0.15f*wire*cscale}
Cw_bol_phn0 bol_phn0 0 {0.15f*wire*cscale}
Cw_smp_ph1 smp_ph1 0 {0.15f*wire*cscale}
Cw_bi_ph1 bi_ph1 0 {0.15f*wire*cscale}
Cw_bo_ph1 bo_ph1 0 {0.15f*wire*cscale}
Cw_bol_ph1 bol_ph1 0 {0.15f*wire*cscale}
Cw_smp_phn1 smp_phn1 0 {0.15f*wire*cscale}
Cw_bi_phn1 bi_phn1 0 {0.15f*wire*cscale}
Cw_bo_phn1 bo_phn1 0 {0.15f*wire*cscale}
Cw_bol_phn1 bol_phn1 0 {0.15f*wire*cscale}
Cw_smp_ph2 smp_ph2 0 {0.15f*wire*cscale}
Cw_bi_ph2 bi_ph2 0 {0.15f*wire*cscale}
Cw_bo_ph2 bo_ph2 0 {0.15f*wire*cscale}
Cw_bol_ph2 bol_ph2 0 {0.15f*wire*cscale}
Cw_smp_phn2 smp_phn2 0 {0.15f*wire*cscale}
Cw_bi_phn2 bi_phn2 0 {0.15f*wire*cscale}
Cw_bo_phn2 bo_phn2 0 {0.15f*wire*cscale}
Cw_bol_phn2 bol_phn2 0 {0.15f*wire*cscale}
Cw_smp_ph3 smp_ph3 0 {0.15f*wire*cscale}
Cw_bi_ph3 bi_ph3 0 {0.15f*wire*cscale}
Cw_smp_phn3 smp_phn3 0 {0.15f*wire*cscale}
Cw_bi_phn3 bi_phn3 0 {0.15f*wire*cscale}
Cw_bo_phn3 bo_phn3 0 {0.15f*wire*cscale}
Cw_bol_phn3 bol_phn3 0 {0.15f*wire*cscale}
Cw_pb0 pb0 0 {0.15f*wire*cscale}
Cw_pb3 pb3 0 {0.15f*wire*cscale}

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
cload_x4 x4 0 {5f*cscale}

* band code, run and lvl through 1k, as pwl sources that a control script can alter
vsrc_t1 src_t1 0 pwl(0 {t1lvl*vdd} 1 {t1lvl*vdd})
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
vsrc_t2 src_t2 0 pwl(0 {t2lvl*vdd} 1 {t2lvl*vdd})
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
vsrc_t3 src_t3 0 pwl(0 {t3lvl*vdd} 1 {t3lvl*vdd})
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}
vsrc_run src_run 0 pwl(0 {vdd} 1 {vdd})
rdrv_run src_run run 1k
cw_run run 0 {0.15f*wire*cscale}
vsrc_lvl src_lvl 0 pwl(0 0 1 0)
rdrv_lvl src_lvl lvl 1k
cw_lvl lvl 0 {0.15f*wire*cscale}
