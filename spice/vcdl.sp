.subckt vcdl refp refn vc t1 t2 t3 run lvl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vdd vss

xbias vc vbn vbp vdd vss dl_bias
xgate run lvl hp1 hn1 fp1 fn1 vdd vss dl_gate

* front, stages and tail
xfront refp refn ph0 phn0 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage1 ph0 phn0 ph1 phn1 vbn vbp t1 t2 t3 hp1 hn1 fp1 fn1 vdd vss dl_cell
xstage2 ph1 phn1 ph2 phn2 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage3 ph2 phn2 ph3 phn3 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage4 ph3 phn3 ph4 phn4 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage5 ph4 phn4 ph5 phn5 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage6 ph5 phn5 ph6 phn6 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage7 ph6 phn6 ph7 phn7 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xstage8 ph7 phn7 ph8 phn8 vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell
xtail ph8 phn8 tailp tailn vbn vbp t1 t2 t3 vss vss vdd vdd vdd vss dl_cell

* phase loads
* Each phase drives a sampler clock inverter and a matched buffer towards pfd, retime or a dummy.
* The pin capacitors are fixed extracted values and do not scale with cscale.

Nsmpn_ph0 smp_ph0 ph0 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph0 smp_ph0 ph0 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph0 ph0 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph0 ph0 smp_ph0 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph0 bi_ph0 ph0 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph0 bi_ph0 ph0 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph0 pb0 bi_ph0 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph0 pb0 bi_ph0 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph0 ph0 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph0 ph0 bi_ph0 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Cld_ph0 ph0 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn0 smp_phn0 phn0 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn0 smp_phn0 phn0 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn0 phn0 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn0 phn0 smp_phn0 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn0 bi_phn0 phn0 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn0 bi_phn0 phn0 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn0 bo_phn0 bi_phn0 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn0 bo_phn0 bi_phn0 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn0 phn0 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn0 phn0 bi_phn0 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn0 bol_phn0 bo_phn0 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn0 bol_phn0 bo_phn0 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn0 bo_phn0 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn0 bo_phn0 bol_phn0 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn0 phn0 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph1 smp_ph1 ph1 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph1 smp_ph1 ph1 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph1 ph1 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph1 ph1 smp_ph1 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph1 bi_ph1 ph1 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph1 bi_ph1 ph1 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph1 bo_ph1 bi_ph1 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph1 bo_ph1 bi_ph1 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph1 ph1 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph1 ph1 bi_ph1 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph1 bol_ph1 bo_ph1 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph1 bol_ph1 bo_ph1 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph1 bo_ph1 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph1 bo_ph1 bol_ph1 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph1 ph1 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn1 smp_phn1 phn1 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn1 smp_phn1 phn1 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn1 phn1 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn1 phn1 smp_phn1 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn1 bi_phn1 phn1 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn1 bi_phn1 phn1 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn1 bo_phn1 bi_phn1 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn1 bo_phn1 bi_phn1 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn1 phn1 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn1 phn1 bi_phn1 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn1 bol_phn1 bo_phn1 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn1 bol_phn1 bo_phn1 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn1 bo_phn1 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn1 bo_phn1 bol_phn1 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn1 phn1 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph2 smp_ph2 ph2 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph2 smp_ph2 ph2 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph2 ph2 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph2 ph2 smp_ph2 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph2 bi_ph2 ph2 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph2 bi_ph2 ph2 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph2 bo_ph2 bi_ph2 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph2 bo_ph2 bi_ph2 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph2 ph2 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph2 ph2 bi_ph2 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph2 bol_ph2 bo_ph2 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph2 bol_ph2 bo_ph2 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph2 bo_ph2 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph2 bo_ph2 bol_ph2 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph2 ph2 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn2 smp_phn2 phn2 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn2 smp_phn2 phn2 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn2 phn2 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn2 phn2 smp_phn2 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn2 bi_phn2 phn2 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn2 bi_phn2 phn2 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn2 bo_phn2 bi_phn2 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn2 bo_phn2 bi_phn2 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn2 phn2 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn2 phn2 bi_phn2 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn2 bol_phn2 bo_phn2 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn2 bol_phn2 bo_phn2 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn2 bo_phn2 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn2 bo_phn2 bol_phn2 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn2 phn2 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph3 smp_ph3 ph3 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph3 smp_ph3 ph3 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph3 ph3 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph3 ph3 smp_ph3 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph3 bi_ph3 ph3 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph3 bi_ph3 ph3 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph3 pb3 bi_ph3 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph3 pb3 bi_ph3 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph3 ph3 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph3 ph3 bi_ph3 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Cld_ph3 ph3 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn3 smp_phn3 phn3 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn3 smp_phn3 phn3 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn3 phn3 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn3 phn3 smp_phn3 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn3 bi_phn3 phn3 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn3 bi_phn3 phn3 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn3 bo_phn3 bi_phn3 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn3 bo_phn3 bi_phn3 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn3 phn3 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn3 phn3 bi_phn3 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn3 bol_phn3 bo_phn3 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn3 bol_phn3 bo_phn3 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn3 bo_phn3 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn3 bo_phn3 bol_phn3 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn3 phn3 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph4 smp_ph4 ph4 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph4 smp_ph4 ph4 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph4 ph4 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph4 ph4 smp_ph4 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph4 bi_ph4 ph4 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph4 bi_ph4 ph4 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph4 bo_ph4 bi_ph4 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph4 bo_ph4 bi_ph4 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph4 ph4 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph4 ph4 bi_ph4 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph4 bol_ph4 bo_ph4 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph4 bol_ph4 bo_ph4 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph4 bo_ph4 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph4 bo_ph4 bol_ph4 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph4 ph4 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn4 smp_phn4 phn4 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn4 smp_phn4 phn4 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn4 phn4 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn4 phn4 smp_phn4 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn4 bi_phn4 phn4 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn4 bi_phn4 phn4 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn4 bo_phn4 bi_phn4 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn4 bo_phn4 bi_phn4 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn4 phn4 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn4 phn4 bi_phn4 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn4 bol_phn4 bo_phn4 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn4 bol_phn4 bo_phn4 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn4 bo_phn4 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn4 bo_phn4 bol_phn4 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn4 phn4 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph5 smp_ph5 ph5 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph5 smp_ph5 ph5 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph5 ph5 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph5 ph5 smp_ph5 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph5 bi_ph5 ph5 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph5 bi_ph5 ph5 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph5 bo_ph5 bi_ph5 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph5 bo_ph5 bi_ph5 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph5 ph5 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph5 ph5 bi_ph5 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph5 bol_ph5 bo_ph5 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph5 bol_ph5 bo_ph5 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph5 bo_ph5 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph5 bo_ph5 bol_ph5 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph5 ph5 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn5 smp_phn5 phn5 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn5 smp_phn5 phn5 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn5 phn5 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn5 phn5 smp_phn5 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn5 bi_phn5 phn5 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn5 bi_phn5 phn5 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn5 bo_phn5 bi_phn5 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn5 bo_phn5 bi_phn5 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn5 phn5 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn5 phn5 bi_phn5 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn5 bol_phn5 bo_phn5 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn5 bol_phn5 bo_phn5 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn5 bo_phn5 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn5 bo_phn5 bol_phn5 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn5 phn5 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph6 smp_ph6 ph6 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph6 smp_ph6 ph6 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph6 ph6 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph6 ph6 smp_ph6 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph6 bi_ph6 ph6 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph6 bi_ph6 ph6 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph6 bo_ph6 bi_ph6 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph6 bo_ph6 bi_ph6 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph6 ph6 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph6 ph6 bi_ph6 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph6 bol_ph6 bo_ph6 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph6 bol_ph6 bo_ph6 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph6 bo_ph6 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph6 bo_ph6 bol_ph6 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph6 ph6 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn6 smp_phn6 phn6 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn6 smp_phn6 phn6 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn6 phn6 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn6 phn6 smp_phn6 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn6 bi_phn6 phn6 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn6 bi_phn6 phn6 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn6 bo_phn6 bi_phn6 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn6 bo_phn6 bi_phn6 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn6 phn6 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn6 phn6 bi_phn6 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn6 bol_phn6 bo_phn6 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn6 bol_phn6 bo_phn6 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn6 bo_phn6 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn6 bo_phn6 bol_phn6 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn6 phn6 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph7 smp_ph7 ph7 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph7 smp_ph7 ph7 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph7 ph7 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph7 ph7 smp_ph7 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph7 bi_ph7 ph7 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph7 bi_ph7 ph7 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph7 bo_ph7 bi_ph7 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph7 bo_ph7 bi_ph7 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph7 ph7 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph7 ph7 bi_ph7 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph7 bol_ph7 bo_ph7 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph7 bol_ph7 bo_ph7 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph7 bo_ph7 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph7 bo_ph7 bol_ph7 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph7 ph7 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn7 smp_phn7 phn7 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn7 smp_phn7 phn7 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn7 phn7 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn7 phn7 smp_phn7 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn7 bi_phn7 phn7 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn7 bi_phn7 phn7 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn7 bo_phn7 bi_phn7 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn7 bo_phn7 bi_phn7 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn7 phn7 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn7 phn7 bi_phn7 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn7 bol_phn7 bo_phn7 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn7 bol_phn7 bo_phn7 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn7 bo_phn7 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn7 bo_phn7 bol_phn7 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn7 phn7 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_ph8 smp_ph8 ph8 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph8 smp_ph8 ph8 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph8 ph8 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph8 ph8 smp_ph8 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph8 bi_ph8 ph8 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph8 bi_ph8 ph8 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph8 pb8 bi_ph8 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph8 pb8 bi_ph8 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph8 ph8 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph8 ph8 bi_ph8 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Cld_ph8 ph8 vss {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn8 smp_phn8 phn8 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn8 smp_phn8 phn8 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn8 phn8 vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn8 phn8 smp_phn8 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn8 bi_phn8 phn8 vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn8 bi_phn8 phn8 vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn8 bo_phn8 bi_phn8 vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn8 bo_phn8 bi_phn8 vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn8 phn8 vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn8 phn8 bi_phn8 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn8 bol_phn8 bo_phn8 vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn8 bol_phn8 bo_phn8 vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn8 bo_phn8 vss 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn8 bo_phn8 bol_phn8 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn8 phn8 vss {2f*cscale} $ 2f: the sampler wiring of every phase

* edge_comb inputs that ph8 and phn8 would otherwise lack
Ndcn_ph8 dc_ph8 ph8 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input
Ndcp_ph8 dc_ph8 ph8 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input
Ndcn_phn8 dc_phn8 phn8 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input
Ndcp_phn8 dc_phn8 phn8 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one edge_comb input

Cw_tailp tailp vss {0.15f*wire*cscale}
Cw_tailn tailn vss {0.15f*wire*cscale}
Cw_smp_ph0 smp_ph0 vss {0.15f*wire*cscale}
Cw_bi_ph0 bi_ph0 vss {0.15f*wire*cscale}
Cw_smp_phn0 smp_phn0 vss {0.15f*wire*cscale}
Cw_bi_phn0 bi_phn0 vss {0.15f*wire*cscale}
Cw_bo_phn0 bo_phn0 vss {0.15f*wire*cscale}
Cw_bol_phn0 bol_phn0 vss {0.15f*wire*cscale}
Cw_smp_ph1 smp_ph1 vss {0.15f*wire*cscale}
Cw_bi_ph1 bi_ph1 vss {0.15f*wire*cscale}
Cw_bo_ph1 bo_ph1 vss {0.15f*wire*cscale}
Cw_bol_ph1 bol_ph1 vss {0.15f*wire*cscale}
Cw_smp_phn1 smp_phn1 vss {0.15f*wire*cscale}
Cw_bi_phn1 bi_phn1 vss {0.15f*wire*cscale}
Cw_bo_phn1 bo_phn1 vss {0.15f*wire*cscale}
Cw_bol_phn1 bol_phn1 vss {0.15f*wire*cscale}
Cw_smp_ph2 smp_ph2 vss {0.15f*wire*cscale}
Cw_bi_ph2 bi_ph2 vss {0.15f*wire*cscale}
Cw_bo_ph2 bo_ph2 vss {0.15f*wire*cscale}
Cw_bol_ph2 bol_ph2 vss {0.15f*wire*cscale}
Cw_smp_phn2 smp_phn2 vss {0.15f*wire*cscale}
Cw_bi_phn2 bi_phn2 vss {0.15f*wire*cscale}
Cw_bo_phn2 bo_phn2 vss {0.15f*wire*cscale}
Cw_bol_phn2 bol_phn2 vss {0.15f*wire*cscale}
Cw_smp_ph3 smp_ph3 vss {0.15f*wire*cscale}
Cw_bi_ph3 bi_ph3 vss {0.15f*wire*cscale}
Cw_smp_phn3 smp_phn3 vss {0.15f*wire*cscale}
Cw_bi_phn3 bi_phn3 vss {0.15f*wire*cscale}
Cw_bo_phn3 bo_phn3 vss {0.15f*wire*cscale}
Cw_bol_phn3 bol_phn3 vss {0.15f*wire*cscale}
Cw_smp_ph4 smp_ph4 vss {0.15f*wire*cscale}
Cw_bi_ph4 bi_ph4 vss {0.15f*wire*cscale}
Cw_bo_ph4 bo_ph4 vss {0.15f*wire*cscale}
Cw_bol_ph4 bol_ph4 vss {0.15f*wire*cscale}
Cw_smp_phn4 smp_phn4 vss {0.15f*wire*cscale}
Cw_bi_phn4 bi_phn4 vss {0.15f*wire*cscale}
Cw_bo_phn4 bo_phn4 vss {0.15f*wire*cscale}
Cw_bol_phn4 bol_phn4 vss {0.15f*wire*cscale}
Cw_smp_ph5 smp_ph5 vss {0.15f*wire*cscale}
Cw_bi_ph5 bi_ph5 vss {0.15f*wire*cscale}
Cw_bo_ph5 bo_ph5 vss {0.15f*wire*cscale}
Cw_bol_ph5 bol_ph5 vss {0.15f*wire*cscale}
Cw_smp_phn5 smp_phn5 vss {0.15f*wire*cscale}
Cw_bi_phn5 bi_phn5 vss {0.15f*wire*cscale}
Cw_bo_phn5 bo_phn5 vss {0.15f*wire*cscale}
Cw_bol_phn5 bol_phn5 vss {0.15f*wire*cscale}
Cw_smp_ph6 smp_ph6 vss {0.15f*wire*cscale}
Cw_bi_ph6 bi_ph6 vss {0.15f*wire*cscale}
Cw_bo_ph6 bo_ph6 vss {0.15f*wire*cscale}
Cw_bol_ph6 bol_ph6 vss {0.15f*wire*cscale}
Cw_smp_phn6 smp_phn6 vss {0.15f*wire*cscale}
Cw_bi_phn6 bi_phn6 vss {0.15f*wire*cscale}
Cw_bo_phn6 bo_phn6 vss {0.15f*wire*cscale}
Cw_bol_phn6 bol_phn6 vss {0.15f*wire*cscale}
Cw_smp_ph7 smp_ph7 vss {0.15f*wire*cscale}
Cw_bi_ph7 bi_ph7 vss {0.15f*wire*cscale}
Cw_bo_ph7 bo_ph7 vss {0.15f*wire*cscale}
Cw_bol_ph7 bol_ph7 vss {0.15f*wire*cscale}
Cw_smp_phn7 smp_phn7 vss {0.15f*wire*cscale}
Cw_bi_phn7 bi_phn7 vss {0.15f*wire*cscale}
Cw_bo_phn7 bo_phn7 vss {0.15f*wire*cscale}
Cw_bol_phn7 bol_phn7 vss {0.15f*wire*cscale}
Cw_smp_ph8 smp_ph8 vss {0.15f*wire*cscale}
Cw_bi_ph8 bi_ph8 vss {0.15f*wire*cscale}
Cw_smp_phn8 smp_phn8 vss {0.15f*wire*cscale}
Cw_bi_phn8 bi_phn8 vss {0.15f*wire*cscale}
Cw_bo_phn8 bo_phn8 vss {0.15f*wire*cscale}
Cw_bol_phn8 bol_phn8 vss {0.15f*wire*cscale}
Cw_pb0 pb0 vss {0.15f*wire*cscale}
Cw_pb3 pb3 vss {0.15f*wire*cscale}
Cw_pb8 pb8 vss {0.15f*wire*cscale}
Cw_dc_ph8 dc_ph8 vss {0.15f*wire*cscale}
Cw_dc_phn8 dc_phn8 vss {0.15f*wire*cscale}
.ends
