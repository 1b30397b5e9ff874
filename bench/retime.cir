* retime outputs against ph0 and clk_div, then the window sweep
* The wrapper gives the reference period (.param period), the number of sweep points
* (.param points) and ph8's source, Vph8, with one rising edge for each ph0 edge k at the offset
* it lists. The first eight ph0 edges (0 to 7) run a pattern that moves every output both ways,
* each time far from any sampling instant, so each change is timed from the ph0 edge that sampled
* it; the sweep follows from edge 8, one offset an edge.
*   ph8 against ph0: 0 (inside both windows) at edges 0-2, 4 and 6, T/4 early at 3 and 7, T/4 late at 5
*   ph3 3/8 of a period after ph0 (D = T), 6/8 (D = 2T) for the ph3 edges 3 to 5, so harm is
*     high for the ph0 edges 4 to 6
*   lvl_r high for one edge at 2, 4 and 6, so the races sample ph8 at 3 (high: sign 1), 5 (low: 0)
*     and 7 (high: 1)
*   start high from 1.3 to 6.3 periods, released on edge 2; run high from 3.3, through on edge 4
* The reference drives ref_buf and div4 on the same time axis, so clk_div's rising edge is timed
* from refp, and a copy of the line's tap buffer on refp gives the buffer between ph0 and pb0.

.param first=0.5n
.param ramp=15p
.param tstop={first+(8.3+points)*period}
.param release={first+0.25*period}
.func at(k) {first+k*period}
.csparam first={first} period={period} points={points} half={vdd/2} tstop={tstop} release={release}

* flops power up in any state, so the supply ramps with uic instead of an operating point
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* kit inverters drive the inputs, so each source is the inverse of its input
xiph0 vss vdd ph0s ph0 INVx2_ASAP7_75t_R
xiph3 vss vdd ph3s ph3 INVx2_ASAP7_75t_R
xiph8 vss vdd ph8s ph8 INVx2_ASAP7_75t_R
xirun vss vdd runs run INVx2_ASAP7_75t_R
xilvl vss vdd lvls lvl INVx2_ASAP7_75t_R
xistart vss vdd starts start INVx2_ASAP7_75t_R

Vph0 ph0s 0 pulse({vdd} 0 {at(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {9+points})

* ph3 as a sum of sources in series: 3/8, then 6/8 for three edges, then 3/8 again
Vph3a ph3s ph3b pulse({vdd} 0 {at(0)+3*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)
Vph3b ph3b ph3c pulse(0 {-vdd} {at(3)+6*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 3)
Vph3c ph3c 0 pulse(0 {-vdd} {at(6)+3*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {3+points})

Vstart starts 0 pwl(0 {vdd} {at(1.3)-ramp/2} {vdd} {at(1.3)+ramp/2} 0 {at(6.3)-ramp/2} 0 {at(6.3)+ramp/2} {vdd})
Vlvl lvls 0 pulse({vdd} 0 {at(1.2)-ramp/2} {ramp} {ramp} {period-ramp} {2*period} 3)
Vrun runs 0 pwl(0 {vdd} {at(3.3)-ramp/2} {vdd} {at(3.3)+ramp/2} 0)

xdut ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss retime

* stage 1 of the line on run_r and lvl_r, the logic's inputs on the rest
xlrun_r vss vdd run_r lrun_r INVx2_ASAP7_75t_R
xllvl_r vss vdd lvl_r llvl_r INVx2_ASAP7_75t_R
Clrun_r run_r vss {0.5f*cscale}
Cllvl_r lvl_r vss {0.5f*cscale}
xlstart_r vss vdd start_r lstart_r INVx1_ASAP7_75t_R
xlsign vss vdd sign lsign INVx1_ASAP7_75t_R
xlwin_in vss vdd win_in lwin_in INVx1_ASAP7_75t_R
xlwin_out vss vdd win_out lwin_out INVx1_ASAP7_75t_R
xlharm vss vdd harm lharm INVx1_ASAP7_75t_R

* reference from a source with 15 ps edges through 150 ohm, rising at each ph0 edge time
Vref refsrc 0 pulse(0 {vdd} {at(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {9+points})
Rref refsrc ref 150
Cref ref vss {1f*cscale}
Vrst rst_n 0 pwl(0 0 {release-ramp/2} 0 {release+ramp/2} {vdd})
xrb ref refp refn refd vdd vss ref_buf
xdiv refd rst_n clk_div vdd vss div4
Crefp refp vss {1.5f*cscale}
Crefn refn vss {1.5f*cscale}
Cclk_div clk_div vss {4f*cscale}
Nrefd_n refd_l refd vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: cp_ref's clock input on refd
Nrefd_p refd_l refd vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: cp_ref's clock input on refd
Crefd_pin refd vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Crefd_mil refd refd_l 0.146f $ INVx2 input pin wiring to its output, from the kit netlist

* copy of the line's tap buffer (vcdl's BUFx2 from ph0 to pb0), driven by refp here
Ntba_n tb_i refp vss vss nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage, as in vcdl
Ntba_p tb_i refp vdd vdd pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage, as in vcdl
Ntbb_n tb_o tb_i vss vss nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage, as in vcdl
Ntbb_p tb_o tb_i vdd vdd pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage, as in vcdl
Ctb_pin refp vss 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Ctb_mil refp tb_i 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
* pb0 drives retime's ph0 input inverter and the pfd's ref gates, an INVx2 load each
Ntl1_n tb_l1 tb_o vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: retime's ph0 input inverter
Ntl1_p tb_l1 tb_o vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: retime's ph0 input inverter
Ctl1_pin tb_o vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Ctl1_mil tb_o tb_l1 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Ntl2_n tb_l2 tb_o vss vss nmos_rvt l=20n nfin=6 $ INVx2 size: stands for the pfd's eight ref gate fins
Ntl2_p tb_l2 tb_o vdd vdd pmos_rvt l=20n nfin=6 $ INVx2 size: stands for the pfd's eight ref gate fins
Ctl2_pin tb_o vss 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Ctl2_mil tb_o tb_l2 0.146f $ INVx2 input pin wiring to its output, from the kit netlist

.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p uic
.save v(ph0) v(start) v(start_r) v(lvl_r) v(run_r) v(sign) v(win_in) v(win_out) v(harm) v(refp) v(clk_div) v(tb_o)

.control
run
let tend = tstop - 0.5e-12
meas tran reached_end find v(ph0) at=$&tend

* ph0's rising edges at retime's input, 0 to 8
let rise = vector(9)
let k = 0
while k <= 8
  let n = k + 1
  meas tran edge when v(ph0)=$&half rise=$&n
  let rise[k] = edge
  let k = k + 1
end

* release on edge 2, start_r low until then, and its fall when start drops
let t1 = first + period
let t2 = first + 2 * period
meas tran start_r_up when v(start_r)=$&half rise=1 from=$&t1
meas tran start_r_high max v(start_r) from=$&t1 to=$&t2
meas tran start_down when v(start)=$&half fall=1 from=$&t2
meas tran start_r_down when v(start_r)=$&half fall=1 from=$&t2
let start_r_after_ph0_rise = start_r_up - rise[2]
let start_r_fall_after_start = start_r_down - start_down
echo "start_r_after_ph0_rise = $&start_r_after_ph0_rise"
echo "start_r_early = $&start_r_high"
echo "start_r_fall_after_start = $&start_r_fall_after_start"

* lvl_r on edge 2, run_r on edge 4
let t = first + 1.5 * period
meas tran lvl_r_up when v(lvl_r)=$&half rise=1 from=$&t
let t = first + 3.5 * period
meas tran run_r_up when v(run_r)=$&half rise=1 from=$&t
let lvl_r_after_ph0 = lvl_r_up - rise[2]
let run_r_after_ph0 = run_r_up - rise[4]
echo "lvl_r_after_ph0 = $&lvl_r_after_ph0"
echo "run_r_after_ph0 = $&run_r_after_ph0"

* harm sampled on edge 3 (ph3 at 3/8, D = T) and on edge 4 (6/8, D = 2T), each read 1.2 periods later
let t = first + 4.2 * period
meas tran harm_t find v(harm) at=$&t
let t = first + 5.2 * period
meas tran harm_2t find v(harm) at=$&t
echo "harm_t = $&harm_t"
echo "harm_2t = $&harm_2t"

* each output's first and last crossing between a quarter period after the ph0 edge that
* sampled it and a quarter period after the next, from that ph0 edge
let k = 3
while k <= 7
  let from = first + (k + 0.25) * period
  let to = first + (k + 1.25) * period
  if k <= 6
    meas tran c_first when v(win_in)=$&half cross=1 from=$&from to=$&to
    meas tran c_last when v(win_in)=$&half cross=LAST from=$&from to=$&to
    let c_first = c_first - rise[k]
    let c_last = c_last - rise[k]
    echo "change_win_in_$&k = $&c_first $&c_last"
    meas tran c_first when v(win_out)=$&half cross=1 from=$&from to=$&to
    meas tran c_last when v(win_out)=$&half cross=LAST from=$&from to=$&to
    let c_first = c_first - rise[k]
    let c_last = c_last - rise[k]
    echo "change_win_out_$&k = $&c_first $&c_last"
  end
  if (k = 4) | (k = 7)
    meas tran c_first when v(harm)=$&half cross=1 from=$&from to=$&to
    meas tran c_last when v(harm)=$&half cross=LAST from=$&from to=$&to
    let c_first = c_first - rise[k]
    let c_last = c_last - rise[k]
    echo "change_harm_$&k = $&c_first $&c_last"
  end
  if (k = 5) | (k = 7)
    meas tran c_first when v(sign)=$&half cross=1 from=$&from to=$&to
    meas tran c_last when v(sign)=$&half cross=LAST from=$&from to=$&to
    let c_first = c_first - rise[k]
    let c_last = c_last - rise[k]
    echo "change_sign_$&k = $&c_first $&c_last"
  end
  let k = k + 1
end

* clk_div's second rise out of reset, and the tap buffer, from refp's rise at edge 1
let t = first + 0.5 * period
meas tran refp_up when v(refp)=$&half rise=1 from=$&t
meas tran tb_up when v(tb_o)=$&half rise=1 from=$&t
meas tran clk_up when v(clk_div)=$&half rise=2 from=$&release
let clk_div_after_refp = clk_up - refp_up
let tap_buffer = tb_up - refp_up
echo "clk_div_after_refp = $&clk_div_after_refp"
echo "tap_buffer = $&tap_buffer"

* window flags of the sweep, each read 1.2 periods after the ph0 edge that sampled it
* The results take names other than win_in and win_out, which would hide the nodes' vectors.
let point = 1
while point <= points
  let t = first + (point + 8.2) * period
  meas tran in_flag find v(win_in) at=$&t
  meas tran out_flag find v(win_out) at=$&t
  echo "win_in_$&point = $&in_flag"
  echo "win_out_$&point = $&out_flag"
  let point = point + 1
end
quit
.endc
.end
