* two search races through the whole line as cuatro_ctrl launches them, vc held at vsearch
* The line sits at rest in band 2 from the operating point, as after reset. div4 runs from refd, and
* each logic output moves 11 ps after clk_div rises (the loop deck's d_cosim and bridge delays) with a
* 15 ps edge through 1k. lvl rises on the first clk_div edge, falls on the next and rises again on the
* third, where the band code takes the second race's band. retime moves lvl_r after a ph0 falling
* edge, and the race leaves on the ph0 rising edge after that. retime's sign sampler takes ph8 on the
* ph0 rising edge a period after the launch. The wrapper gives period, vc and second (3 or 1).
.csparam half={vdd/2} vhigh={vdd} period={period} second={second}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}

* reference from a source with 15 ps edges through 150 ohm, first rise half a period in
vsrc_ref src_ref 0 pulse(0 {vdd} {period/2-7.5p} 15p 15p {period/2-15p} {period})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}
vsrc_vc src_vc 0 {vc}
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

* logic outputs, moved by the control script
vsrc_t1 src_t1 0 {vdd}
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
vsrc_t2 src_t2 0 pwl(0 {vdd} 1 {vdd})
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
vsrc_t3 src_t3 0 pwl(0 0 1 0)
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}
vsrc_lvl src_lvl 0 pwl(0 0 1 0)
rdrv_lvl src_lvl lvl 1k
cw_lvl lvl 0 {0.15f*wire*cscale}
vsrc_run src_run 0 0
rdrv_run src_run run 1k
cw_run run 0 {0.15f*wire*cscale}
vsrc_start src_start 0 0
rdrv_start src_start start 1k
cw_start start 0 {0.15f*wire*cscale}
vsrc_rst src_rst 0 pwl(0 0 {period/4} 0 {period/4+15p} {vdd})
rdrv_rst src_rst rst_n 1k
cw_rst rst_n 0 {0.15f*wire*cscale}

* the line, retime and div4 wired as in cuatro_delay
.include ../spice/vcdl.sp
xref ref refp refn refd vdd 0 ref_buf
xline refp refn vc t1 t2 t3 run_r lvl_r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vline 0 vcdl
xret pb0 pb3 pb8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd 0 retime
xdiv refd rst_n clk_div vdd 0 div4
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd 0 edge_comb
xout x4i x4 vdd 0 out_buf
cload_x4 x4 0 {5f*cscale}
cclk_div clk_div 0 {4f*cscale}

* pfd on pb0 and pb8, cp_ref on refd
Nload_pb0_n load_pb0 pb0 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: stands for the pfd's ref gates
Nload_pb0_p load_pb0 pb0 vbench vbench pmos_rvt l=20n nfin=6 $ INVx2 size: stands for the pfd's ref gates
Cload_pb0_pin pb0 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cload_pb0_mil pb0 load_pb0 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nload_pb8_n load_pb8 pb8 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: stands for the pfd's fb gates
Nload_pb8_p load_pb8 pb8 vbench vbench pmos_rvt l=20n nfin=6 $ INVx2 size: stands for the pfd's fb gates
Cload_pb8_pin pb8 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cload_pb8_mil pb8 load_pb8 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nload_refd_n load_refd refd 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: cp_ref's clock input
Nload_refd_p load_refd refd vbench vbench pmos_rvt l=20n nfin=6 $ INVx2 size: cp_ref's clock input
Cload_refd_pin refd 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cload_refd_mil refd load_refd 0.146f $ INVx2 input pin wiring to its output, from the kit netlist

.save v(ph0) v(ph8) v(lvl_r) v(clk_div) v(xret.cs) v(xret.ds) v(xret.ss_q)

* retime's launch, window and sign flops as after reset, with run, lvl, start and ph8 low
* Each of their latches holds either level at the operating point, and with these left free the
* operating point fails in gmin and source stepping.
.ic v(xret.xr2.m1)={vdd} v(xret.r2_q)={vdd} v(xret.xl2.m1)={vdd} v(xret.l2_q)={vdd}
.ic v(xret.xw1.m1)={vdd} v(xret.w1_q)={vdd} v(xret.xw2.m1)={vdd} v(xret.w2_q)={vdd}
.ic v(xret.xt2.m1)={vdd} v(xret.t2_q)={vdd} v(xret.xss.m1)=0 v(xret.ss_q)=0 v(xret.xso.m1)=0 v(sign)=0
.options method=trap rshunt=1e9
.tran 1p {20*period+4n} 0 1p

.control
stop when v(clk_div) > $&half
run
meas tran logic0 when v(clk_div)=$&half rise=1

* logic edges: launch, lvl low, band switch with the second launch
let edge = vector(3)
let edge[0] = logic0 + 11p
let edge[1] = edge[0] + 4 * period
let edge[2] = edge[1] + 4 * period
let a0 = edge[0]
let a1 = edge[0] + 15p
let b0 = edge[1]
let b1 = edge[1] + 15p
let c0 = edge[2]
let c1 = edge[2] + 15p
alter @vsrc_lvl[pwl] = [ 0 0 $&a0 0 $&a1 $&vhigh $&b0 $&vhigh $&b1 0 $&c0 0 $&c1 $&vhigh ]
if second = 3
  alter @vsrc_t3[pwl] = [ 0 0 $&c0 0 $&c1 $&vhigh ]
else
  alter @vsrc_t2[pwl] = [ 0 $&vhigh $&c0 $&vhigh $&c1 0 ]
end

* the second rise of lvl_r, which comes before its launch
delete all
stop when time > $&c1
resume
delete all
stop when v(lvl_r) > $&half
resume
meas tran lvl_r2 when v(lvl_r)=$&half rise=1 from=$&c0

* then ph8's edge and the sampler's clock a period after the launch, each with its buffers
delete all
stop when v(ph8) > $&half
resume
let now = time[length(time) - 1]
let halt = lvl_r2 + 1.5 * period + 150p
if halt < now + 150p
  let halt = now + 150p
end
if now < halt
  delete all
  stop when time > $&halt
  resume
end
let now = time[length(time) - 1]
if now < halt - 0.5p
  echo "race deck: the run stopped at $&now before $&halt"
  quit
end

* each race: lvl_r, the launching ph0 edge after it, ph8, and the sample of ds on cs
let r = 0
while r < 2
  let mark = edge[2 * r]
  meas tran launch_r when v(lvl_r)=$&half rise=1 from=$&mark
  meas tran ph0_r when v(ph0)=$&half rise=1 from=$&launch_r
  meas tran ph8_r when v(ph8)=$&half rise=1 from=$&ph0_r
  meas tran ds_r when v(xret.ds)=$&half rise=1 from=$&ph0_r
  let mark = ph0_r + 0.5 * period
  meas tran cs_r when v(xret.cs)=$&half rise=1 from=$&mark
  let probe = cs_r + 120p
  meas tran sample_r find v(xret.ss_q) at=$&probe
  echo "ph0_$&r = $&ph0_r"
  echo "lvl_r_$&r = $&launch_r"
  echo "ph8_$&r = $&ph8_r"
  echo "ds_$&r = $&ds_r"
  echo "cs_$&r = $&cs_r"
  echo "sample_$&r = $&sample_r"
  let r = r + 1
end
echo "logic_edge = $&a0"
echo "race_end = $&now"
quit
.endc
.end
