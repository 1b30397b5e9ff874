* the search's two races through the front of the line, timed as cuatro_ctrl and retime launch them
* lvl here stands for retime's lvl_r. The wrapper gives band 2's code, period, vc and second (3 or 1).
.csparam half={vdd/2} vhigh={vdd} low={0.1*vdd} high={0.9*vdd} period={period} second={second}
.csparam first={first} logic={logic} setup={setup} retime={retime}

* ref's rise to a logic output at its pin, through ref_buf, div4 and the logic's flop
.param logic=60p
* setup of retime's first flop before ph0's rise, and lvl_r's delay after ph0's fall
.param setup=20p
.param retime=50p
* first logic edge at ref's second rise, since the front cell's second edge is within 0.01 ps of
* its later ones
.param first={1.5*period}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}
vsrc_ref src_ref 0 pulse(0 {vdd} {period/2-7.5p} 15p 15p {period/2-15p} {period})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}
vsrc_vc src_vc 0 {vc}
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

.include line_chain.cir

* stages 3 to 8 of a race meet a line that the race before left at rest, while stage 1 has seen
* ph0 at its inputs all along, so the flight takes stages 3 and 4 three times over, with stage 5
* loading ph4 and each of ph3 and ph4 loaded as in vcdl
xstage4 ph3 phn3 ph4 phn4 vbn vbp t1 t2 t3 0 0 vline vline vline 0 dl_cell
xstage5 ph4 phn4 ph5 phn5 vbn vbp t1 t2 t3 0 0 vline vline vline 0 dl_cell
xcomb4 0 0 0 0 ph4 0 0 0 vdd vdd vdd vdd phn4 vdd vdd vdd x4j vdd 0 edge_comb
Cw_x4j x4j 0 {0.15f*wire*cscale}

Nsmpn_ph4 smp_ph4 ph4 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_ph4 smp_ph4 ph4 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_ph4 ph4 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_ph4 ph4 smp_ph4 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_ph4 bi_ph4 ph4 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_ph4 bi_ph4 ph4 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_ph4 bo_ph4 bi_ph4 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_ph4 bo_ph4 bi_ph4 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_ph4 ph4 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_ph4 ph4 bi_ph4 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_ph4 bol_ph4 bo_ph4 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_ph4 bol_ph4 bo_ph4 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_ph4 bo_ph4 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_ph4 bo_ph4 bol_ph4 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_ph4 ph4 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Nsmpn_phn4 smp_phn4 phn4 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Nsmpp_phn4 smp_phn4 phn4 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: sampler clock buffer
Cpin_smp_phn4 phn4 0 0.230f $ INVx2 input pin wiring to ground, from the kit netlist
Cmil_smp_phn4 phn4 smp_phn4 0.146f $ INVx2 input pin wiring to its output, from the kit netlist
Nbufan_phn4 bi_phn4 phn4 0 0 nmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufap_phn4 bi_phn4 phn4 vline vline pmos_rvt l=20n nfin=2 $ BUFx2 size: first stage
Nbufbn_phn4 bo_phn4 bi_phn4 0 0 nmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Nbufbp_phn4 bo_phn4 bi_phn4 vline vline pmos_rvt l=20n nfin=6 $ BUFx2 size: output stage
Cpin_buf_phn4 phn4 0 0.131f $ BUFx2 input pin wiring to ground, from the kit netlist
Cmil_buf_phn4 phn4 bi_phn4 0.092f $ BUFx2 input pin wiring to its inner node, from the kit netlist
Nboln_phn4 bol_phn4 bo_phn4 0 0 nmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Nbolp_phn4 bol_phn4 bo_phn4 vline vline pmos_rvt l=20n nfin=6 $ INVx2 size: dummy for the pfd and retime inputs
Cpin_bol_phn4 bo_phn4 0 0.230f $ dummy INVx2 input pin wiring to ground, from the kit netlist
Cmil_bol_phn4 bo_phn4 bol_phn4 0.146f $ dummy INVx2 input pin wiring to its output, from the kit netlist
Cld_phn4 phn4 0 {2f*cscale} $ 2f: the sampler wiring of every phase

Cw_smp_ph4 smp_ph4 0 {0.15f*wire*cscale}
Cw_bi_ph4 bi_ph4 0 {0.15f*wire*cscale}
Cw_bo_ph4 bo_ph4 0 {0.15f*wire*cscale}
Cw_bol_ph4 bol_ph4 0 {0.15f*wire*cscale}
Cw_smp_phn4 smp_phn4 0 {0.15f*wire*cscale}
Cw_bi_phn4 bi_phn4 0 {0.15f*wire*cscale}
Cw_bo_phn4 bo_phn4 0 {0.15f*wire*cscale}
Cw_bol_phn4 bol_phn4 0 {0.15f*wire*cscale}

.save v(ph0) v(ph1) v(ph2) v(ph4)
.options method=trap rshunt=1e9
.tran 1p {first+11*period+4n} 0 1p

.control
alter @vsrc_run[pwl] = [ 0 0 1 0 ]

* Logic edges fall on every fourth rise of ref from first. lvl moves at the logic's pin on the
* first three, up, down and up again, and the band code takes the second race's band on the third.
* retime's first flop takes each move on the first ph0 rise at least setup after it, lvl_r follows
* the ph0 fall after that, and the next ph0 rise launches the race.

* lvl_r's three moves, parked past the run until each fall of ph0 is known
* $& writes six significant digits, so the parked times lie 1 ns apart.
let ramp = vector(3)
let ramp[0] = 1e-6
let ramp[1] = 1.001e-6
let ramp[2] = 1.002e-6
let k = 0
let mark = first + logic + setup
stop when time > $&mark
run
while k < 3
  let now = time[length(time) - 1]
  if now < mark - 0.5p
    echo "race deck: the run stopped at $&now before $&mark"
    quit
  end

  * the capturing rise of ph0 and the fall after it
  let level = v(ph0)[length(time) - 1]
  if level > half
    delete all
    stop when v(ph0) < $&half
    resume
  end
  delete all
  stop when v(ph0) > $&half
  resume
  delete all
  stop when v(ph0) < $&half
  resume
  meas tran capture when v(ph0)=$&half rise=1 from=$&mark
  meas tran drop when v(ph0)=$&half fall=1 from=$&capture

  let ramp[k] = drop + retime - 7.5p
  let a0 = ramp[0]
  let b0 = a0 + 15p
  let a1 = ramp[1]
  let b1 = a1 + 15p
  let a2 = ramp[2]
  let b2 = a2 + 15p
  alter @vsrc_lvl[pwl] = [ 0 0 $&a0 0 $&b0 $&vhigh $&a1 $&vhigh $&b1 0 $&a2 0 $&b2 $&vhigh ]

  let k = k + 1
  if k < 3
    let edge = first + 4 * k * period
    let mark = edge + logic + setup
    if k = 2
      let c0 = edge + logic - 7.5p
      let c1 = c0 + 15p
      if second = 3
        alter @vsrc_t3[pwl] = [ 0 0 $&c0 0 $&c1 $&vhigh ]
      else
        alter @vsrc_t2[pwl] = [ 0 $&vhigh $&c0 $&vhigh $&c1 0 ]
      end
    end
    delete all
    stop when time > $&mark
    resume
  end
end

* the second race to ph4, and on until ph4 has settled
delete all
stop when v(ph4) > $&high
resume
let halt = time[length(time) - 1] + 10p
delete all
stop when time > $&halt
resume
let now = time[length(time) - 1]
let level = v(ph4)[length(time) - 1]
if now < halt - 0.5p or level < high
  echo "race deck: the run stopped at $&now before the second race reached ph4"
  quit
end

* ph1 and ph2 fall once lvl falls, and stay low until the second launch
let after = ramp[1]
meas tran ph1_low when v(ph1)=$&low fall=1 from=$&after
meas tran ph2_low when v(ph2)=$&low fall=1 from=$&after
let quiet1 = vector(2)
let quiet2 = vector(2)
let quiet1[1] = ph1_low
let quiet2[1] = ph2_low
let held = vector(2)
let held[0] = ramp[1]
let held[1] = halt

* each race: one ph0 edge launched, ph1 and ph2 quiet before it and high after it
let r = 0
while r < 2
  let mark = ramp[2 * r]
  meas tran launch when v(ph0)=$&half rise=1 from=$&mark
  meas tran lift when v(ph1)=$&half rise=1 from=$&launch
  meas tran arrival when v(ph2)=$&half rise=1 from=$&launch
  meas tran further when v(ph4)=$&half rise=1 from=$&arrival
  meas tran ph1_high when v(ph1)=$&high rise=1 from=$&launch
  meas tran ph2_high when v(ph2)=$&high rise=1 from=$&launch
  let mark = quiet1[r]
  meas tran before1 max v(ph1) from=$&mark to=$&launch
  let mark = quiet2[r]
  meas tran before2 max v(ph2) from=$&mark to=$&launch
  let until = held[r]
  meas tran after1 min v(ph1) from=$&ph1_high to=$&until
  meas tran after2 min v(ph2) from=$&ph2_high to=$&until
  if before1 > half or before2 > half
    echo "race deck: ph1 or ph2 moved while stage 1 was quiet before race $&r"
  end
  if after1 < half or after2 < half
    echo "race deck: race $&r launched more than one edge"
  end
  if lift > launch + period
    echo "race deck: race $&r did not pass stage 1 at its launching edge"
  end
  let flight = arrival - launch + 3 * (further - arrival)
  let lag = launch - ramp[2 * r]
  echo "flight_$&r = $&flight"
  echo "launch_$&r = $&launch"
  echo "lvl_to_launch_$&r = $&lag"
  let r = r + 1
end
echo "race_end = $&now"
quit
.endc
.end
