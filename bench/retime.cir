* ph0 starts high, so edge 0 follows a falling edge. The tspc stages hold a known state from edge 0
* and the static flops from the falling edge after it, and the window flops of the sign sampler
* one and two falling edges later.

.param first=0.6n
.param ramp=15p
.param slots=36
.param tstop={first+(slots+1)*period}
.func at(k) {first+k*period}
.csparam first={first} period={period} ramp={ramp} half={vdd/2} vhigh={vdd} slots={slots}
.csparam hint_ne={hint_ne} hint_nl={hint_nl} hint_we={hint_we} hint_wl={hint_wl} hint_after_0={hint_after_0}
.csparam hint_after_1={hint_after_1}
.csparam hint_release={hint_release} power_ne={power_ne} power_nl={power_nl} power_we={power_we}
.csparam power_wl={power_wl} power_after_0={power_after_0} power_after_1={power_after_1}

* flops power up in any state, so the supplies ramp with uic instead of an operating point
Vdd vdd 0 pwl(0 0 100p {vdd})
Vbench vbench 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* each input comes through a kit-size inverter, so its source is the inverse of the input
Vph0 ph0s 0 pulse(0 {vdd} {at(0)-period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {slots+2})
Vph3a ph3s ph3b pulse({vdd} 0 {at(0)+3*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 1)
Vph3b ph3b ph3c pulse(0 {-vdd} {at(1)+6*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} 1)
Vph3c ph3c 0 pulse(0 {-vdd} {at(2)+3*period/8-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {slots})
Vstart starts 0 pwl(0 {vdd} {at(0.3)-ramp/2} {vdd} {at(0.3)+ramp/2} 0 {at(3.3)-ramp/2} 0 {at(3.3)+ramp/2} {vdd})
Vrun runs 0 pwl(0 {vdd} {at(1.3)-ramp/2} {vdd} {at(1.3)+ramp/2} 0)

* lvl is high for one period across edge L - 1 of each race, so lvl_r rises after the falling edge
* that follows and the race leaves on edge L. The four races leave on edges 2, 5, 7 and 9. Once
* the window edges are bracketed, the control script starts the second source, which raises lvl
* every other period for the search of the flip point, and parks it again at the end.
Vlvl lvls lvlm pwl(0 {vdd} {at(0.2)-ramp/2} {vdd} {at(0.2)+ramp/2} 0 {at(1.2)-ramp/2} 0 {at(1.2)+ramp/2} {vdd}
+ {at(3.2)-ramp/2} {vdd} {at(3.2)+ramp/2} 0 {at(4.2)-ramp/2} 0 {at(4.2)+ramp/2} {vdd}
+ {at(5.2)-ramp/2} {vdd} {at(5.2)+ramp/2} 0 {at(6.2)-ramp/2} 0 {at(6.2)+ramp/2} {vdd}
+ {at(7.2)-ramp/2} {vdd} {at(7.2)+ramp/2} 0 {at(8.2)-ramp/2} 0 {at(8.2)+ramp/2} {vdd})
Vlvl2 lvlm 0 pulse(0 {-vdd} 1 {ramp} {ramp} {period-ramp} {2*period})

* ph8 from two sources in series, the even edges' idling at vdd and the odd edges' at 0, so the
* control script can move each while it is idle. ph8 stays low for 380 ps or more before every
* window search test, as a clock of half a period would. A falling edge of ph8 42, 90 and 200 ps
* before a test moved the narrow late and wide early edges by 0.2 to over 1 ps.
Vph8e ph8s ph8m pulse({vdd} 0 {at(0)-period/4-ramp/2} {ramp} {ramp} {period/2-ramp} 1)
Vph8o ph8m 0 pulse(0 {-vdd} {at(1)-ramp/2} {ramp} {ramp} {period/2-ramp} 1)

xdut ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss retime
Clrun_r run_r vss {0.5f*cscale}
Cllvl_r lvl_r vss {0.5f*cscale}

* reference from a source with 15 ps edges through 150 ohm, rising at each ph0 edge time
Vref refsrc 0 pulse(0 {vdd} {at(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {slots+2})
Rref refsrc ref 150
Cref ref vss {1f*cscale}
Vrst rst_n 0 pwl(0 0 {at(0.25)-ramp/2} 0 {at(0.25)+ramp/2} {vdd})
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
.save v(ph0) v(ph8) v(start) v(start_r) v(lvl_r) v(run_r) v(sign) v(win_in) v(win_out) v(harm) v(refp)
+ v(clk_div) v(tb_o) v(xdut.csd) v(xdut.ds)

.control
let e1 = first + period
let halt = e1 + 0.3 * period
stop when time = $&halt
run

* release delay on edge 1
let t = first + 0.5 * period
meas tran ph0_1 when v(ph0)=$&half rise=1 from=$&t
meas tran start_r_up when v(start_r)=$&half rise=1 from=$&t
let release = start_r_up - ph0_1

* The searches start from the edges of the typical corner scaled by the release delay, which
* follows the corner's gate delay. A poor hint costs tests, never a wrong bracket. The first test
* lies half a step off the hint, so it rarely meets the flip point itself.
let speed = ln(release / hint_release)
let hint = vector(6)
let hint[0] = hint_ne * exp(power_ne * speed)
let hint[1] = hint_nl * exp(power_nl * speed)
let hint[2] = hint_we * exp(power_we * speed)
let hint[3] = hint_wl * exp(power_wl * speed)
let hint[4] = hint_after_0 * exp(power_after_0 * speed)
let hint[5] = hint_after_1 * exp(power_after_1 * speed)
let outward = vector(6)
let outward[0] = -1
let outward[1] = 1
let outward[2] = -1
let outward[3] = 1
let outward[4] = 1
let outward[5] = 1

* Per edge: the four window edges, then the sign sampler's flip point after a sign of 0 and after
* a sign of 1, which differ because the sampler's slave kicks its master as it opens. Nearest
* inside and outside offsets, step, state of the last test.
let inner = vector(6) * 0
let inner[4] = -period
let inner[5] = -period
let outer = vector(6) * 0
let has_outer = vector(6) * 0
let step = vector(6) * 0 + 2.8e-12
let step[4] = 0.9e-12
let step[5] = 0.9e-12
let tried = vector(6) * 0
let last_inside = vector(6) * 0
let pending = vector(6) * 0 - 1
let finished = vector(6) * 0
let gap_done = vector(6) * 0 + 2.85e-12
let gap_done[4] = 0.95e-12
let gap_done[5] = 0.95e-12

* per slot: the planned ph8 offset from its own ph0 edge, what the slot is for (-1 nothing, 0 to 3
* the window edge it tests, 4 a fixed window test, 5 a race), whether its ph0 edge clocks the
* sign sampler and whether its sign joins the flip point's search
let slot_count = slots + 3
let planned = vector(slot_count) * 0
let use = vector(slot_count) * 0 - 1
let sampled = vector(slot_count) * 0
let sign_test = vector(slot_count) * 0
let planned[0] = -0.25 * period
let use[0] = 4
let use[1] = 4

* Races sample on edges 3, 6, 8 and 10 with D = 1.6T, 0.9T, 1.2T and 0.4T, and on every other edge
* from sign_start while lvl toggles. A race's ph8 is an offset from the edge that samples it.
* lvl's first stage and the sign sampler switch at ph0's rising edges while lvl toggles, which moved
* the wide late edge by about 1 ps at ss. The window search therefore waits for edge 11, after the
* races, and the flip point's search waits for the window edges.
let sampled[3] = 1
let sampled[6] = 1
let sampled[8] = 1
let sampled[10] = 1
let sign_start = slot_count
let last_sampled = slot_count
let toggling = 0

let next_edge = 0
let k = 1
let stopped = 0
while k <= slots
  let halt = first + (k + 0.9) * period
  stop when time = $&halt
  resume
  let now = time[length(time) - 1]
  if now < halt - 0.5e-12
    echo "retime deck: the run stopped at $&now before $&halt"
    quit
  end

  * flags of slot k, read 0.85 periods after its ph0 edge, narrow all window edges they bound
  if (use[k] >= 0) & (use[k] < 5)
    let x = planned[k]
    let t = first + (k + 0.85) * period
    meas tran flag_in find v(win_in) at=$&t
    meas tran flag_out find v(win_out) at=$&t
    let w = 0
    while w < 4
      if ((outward[w] < 0) & (x < 0)) | ((outward[w] > 0) & (x >= 0))
        if w < 2
          let inside = flag_in gt half
        else
          let inside = flag_out lt half
        end
        if inside
          if outward[w] * x > outward[w] * inner[w]
            let inner[w] = x
          end
        else
          if (has_outer[w] = 0) | (outward[w] * x < outward[w] * outer[w])
            let outer[w] = x
            let has_outer[w] = 1
          end
        end
        if use[k] = w
          let last_inside[w] = inside
        end
      end
      let w = w + 1
    end
  end

  * sign of slot k, the same for the flip point after the sign that the sample found, with sign 1
  * inside
  if sign_test[k]
    let x = planned[k]
    let t = first + (k + 0.3) * period
    meas tran level find v(sign) at=$&t
    let w = 4 + (level gt half)
    let t = first + (k + 0.85) * period
    meas tran level find v(sign) at=$&t
    let inside = level gt half
    if inside
      if x > inner[w]
        let inner[w] = x
      end
    else
      if (has_outer[w] = 0) | (x < outer[w])
        let outer[w] = x
        let has_outer[w] = 1
      end
    end
    if pending[w] = k
      let last_inside[w] = inside
    end
  end

  let w = 0
  while w < 6
    if pending[w] = k
      let pending[w] = -1
    end
    if has_outer[w] & (outward[w] * (outer[w] - inner[w]) <= gap_done[w])
      let finished[w] = 1
    end
    let w = w + 1
  end
  let windows_done = (finished[0] + finished[1] + finished[2] + finished[3]) eq 4

  * done once every edge is bracketed and the last fixed race's held sign is read
  if (k >= 12) & windows_done & finished[4] & finished[5]
    let stopped = 1
    break
  end

  * lvl first rises just after this pause, about 65 ps before edge k + 1, so the first race of the
  * flip point's search samples on edge k + 3. Slot k + 1 holds no window test once the windows are
  * done. lvl is parked while the second source is idle, and the race that lvl launched on the edge
  * after still samples two edges on.
  let vlow = -vhigh
  let pw = period - ramp
  let per = 2 * period
  if (k >= 9) & windows_done & (toggling = 0)
    let td = first + (k + 0.92) * period - ramp / 2
    alter @vlvl2[pulse] = [ 0 $&vlow $&td $&ramp $&ramp $&pw $&per ]
    let toggling = 1
    let sign_start = k + 3
  end
  if (toggling = 1) & finished[4] & finished[5]
    alter @vlvl2[pulse] = [ 0 $&vlow 1 $&ramp $&ramp $&pw $&per ]
    let toggling = 2
    let last_sampled = k + 2
  end

  * plan slot k + 2 on the source that slot k used
  let slot = k + 2
  let x = 1
  let w = -1
  let pw = period / 4 - ramp
  if slot = 3
    let x = 0.6 * period
    let pw = period / 8 - ramp
    let use[slot] = 5
    let sign_test[slot] = 1
  end
  if slot = 4
    let x = 0
    let pw = period / 2 - ramp
    let use[slot] = 4
  end
  if slot = 5
    let x = -0.25 * period
    let pw = period / 2 - ramp
    let use[slot] = 4
  end
  if slot = 6
    let x = -0.1 * period
    let use[slot] = 4
    let sign_test[slot] = 1
  end
  if (slot >= 11) & (toggling = 0)
    let w = 0
  end
  if slot = 8
    let x = 0.2 * period
    let pw = period / 8 - ramp
    let use[slot] = 4
    let sign_test[slot] = 1
  end
  if slot = 10
    let x = -0.6 * period
    let pw = 0.75 * period - ramp
    let use[slot] = 5
    let sign_test[slot] = 1
  end

  * A race of the flip point's search tests the flip point after the sign that it will find. Once
  * that one is bracketed, a race far from the flip point turns the sign over instead.
  if (slot >= sign_start) & (slot <= last_sampled) & (slot - sign_start - 2 * floor((slot - sign_start) / 2) = 0)
    let sampled[slot] = 1
    let w = -1
    if (finished[4] = 0) | (finished[5] = 0)
      let t = first + (k + 0.85) * period
      meas tran level find v(sign) at=$&t
      let w = 4 + (level gt half)
      if finished[w]
        let w = -1
        let use[slot] = 5
        if level < half
          let x = -0.1 * period
        end
      end
    end
  end

  * a window test goes to the next edge that is neither bracketed nor awaiting a test
  if w = 0
    let w = -1
    let look = 0
    while look < 4
      let candidate = next_edge
      let next_edge = next_edge + 1
      if next_edge = 4
        let next_edge = 0
      end
      if (finished[candidate] = 0) & (pending[candidate] < 0)
        let w = candidate
        let look = 4
      end
      let look = look + 1
    end
  end

  if w >= 0
    let d = outward[w]
    let gap = d * (outer[w] - inner[w])
    if tried[w] = 0
      let x = hint[w] + d * step[w] / 2
      let tried[w] = 1
    else
      if (has_outer[w] = 0) | ((last_inside[w] = 1) & (gap > 2 * step[w]))
        let x = inner[w] + d * step[w]
        let step[w] = 2 * step[w]
      else
        if gap > 2 * step[w]
          let x = outer[w] - d * step[w]
          let step[w] = 2 * step[w]
        else
          let x = (inner[w] + outer[w]) / 2
        end
      end
    end
    let limit = 0.3 * period
    if w >= 4
      let limit = 0.1 * period
      let pw = period / 5 - ramp
      let use[slot] = 5
      let sign_test[slot] = 1
    else
      let use[slot] = w
    end
    if x > limit
      let x = limit
    end
    if x < -limit
      let x = -limit
    end
    let pending[w] = slot
  end

  let td = 1
  if x < 1
    let planned[slot] = x
    let td = first + slot * period + x - ramp / 2
  end
  if slot - 2 * floor(slot / 2) = 0
    alter @vph8e[pulse] = [ $&vhigh 0 $&td $&ramp $&ramp $&pw 1 ]
  else
    alter @vph8o[pulse] = [ 0 $&vlow $&td $&ramp $&ramp $&pw 1 ]
  end
  let k = k + 1
end
if stopped = 0
  echo "retime deck: the search did not bracket every edge within $&slots slots"
end
let last_slot = k
let now = time[length(time) - 1]
echo "reached_end = $&now"
echo "slots_used = $&last_slot"

* release, alignment and harm
let t = first
meas tran start_r_high max v(start_r) from=$&t to=$&ph0_1
meas tran start_down when v(start)=$&half fall=1 from=$&e1
meas tran start_r_down when v(start_r)=$&half fall=1 from=$&e1
let start_r_fall_after_start = start_r_down - start_down
echo "start_r_after_ph0_rise = $&release"
echo "start_r_early = $&start_r_high"
echo "start_r_fall_after_start = $&start_r_fall_after_start"
let t = first + period
meas tran ph0_fall_1 when v(ph0)=$&half fall=1 from=$&t
meas tran lvl_r_up when v(lvl_r)=$&half rise=1 from=$&t
let lvl_r_after_ph0_fall = lvl_r_up - ph0_fall_1
echo "lvl_r_after_ph0_fall = $&lvl_r_after_ph0_fall"
let t = first + 2 * period
meas tran ph0_fall_2 when v(ph0)=$&half fall=1 from=$&t
meas tran run_r_up when v(run_r)=$&half rise=1 from=$&t
let run_r_after_ph0_fall = run_r_up - ph0_fall_2
echo "run_r_after_ph0_fall = $&run_r_after_ph0_fall"
let t = first + 1.85 * period
meas tran harm_t find v(harm) at=$&t
let t = first + 2.85 * period
meas tran harm_2t find v(harm) at=$&t
echo "harm_t = $&harm_t"
echo "harm_2t = $&harm_2t"

* every sign sample: ph8's delay from the launching ph0 edge, sign before and after the sample, and
* for the fixed races the lowest and highest sign from then until the next race moves it
let tests = 0
let s = 3
while s < last_slot + 1
  if sign_test[s]
    let t = first + (s - 1.45) * period
    meas tran launch_edge when v(ph0)=$&half rise=1 from=$&t
    let t = first + (s - 0.65) * period
    let to = first + (s + 0.7) * period
    meas tran ph8_up when v(ph8)=$&half rise=LAST from=$&t to=$&to
    let delay = ph8_up - launch_edge
    let p = planned[s]
    let t = first + (s + 0.3) * period
    meas tran found find v(sign) at=$&t
    let t = first + (s + 0.85) * period
    meas tran level find v(sign) at=$&t
    echo "sign_test_$&s = $&p $&delay $&found $&level"
    let tests = tests + 1
  end
  let s = s + 1
end
echo "sign_test_count = $&tests"
let race_sample = vector(4)
let race_sample[0] = 3
let race_sample[1] = 6
let race_sample[2] = 8
let race_sample[3] = 10
let r = 0
while r < 4
  let n = race_sample[r]
  let t = first + (n + 0.85) * period
  let following = sign_start
  if r < 3
    let following = race_sample[r + 1]
  end
  let to = first + (following + 0.4) * period
  meas tran sign_low min v(sign) from=$&t to=$&to
  meas tran sign_high max v(sign) from=$&t to=$&to
  echo "race_$&n = $&sign_low $&sign_high"
  let r = r + 1
end

* rises of the sign sampler's clock through 10% and 90% of vdd, within half a period of each
* sampling edge and in all, from the falling edge after edge 1, where its window flops are known
let clock = v(xdut.csd)
let points = length(clock)
let above_low = clock gt (0.1 * vhigh)
let above_high = clock gt (0.9 * vhigh)
let rise_low = above_low[1,points-1] gt above_low[0,points-2]
let rise_high = above_high[1,points-1] gt above_high[0,points-2]
let moment = time[1,points-1]
let from = first + 1.6 * period
let span = moment ge from
let all_low = mean(rise_low * span) * length(span)
let all_high = mean(rise_high * span) * length(span)
let races = 0
let s = 2
while s < last_slot + 1
  if sampled[s] & (s <= last_sampled)
    let from = first + (s - 0.5) * period
    let to = first + (s + 0.5) * period
    let span = (moment ge from) * (moment lt to)
    let low = mean(rise_low * span) * length(span)
    let high = mean(rise_high * span) * length(span)
    echo "sign_clock_$&s = $&low $&high"
    let races = races + 1
  end
  let s = s + 1
end
echo "sign_clock_all = $&races $&all_low $&all_high"

* Each change of a sample on an edge whose own sample lies far from that sample's flip point,
* as the first and last crossing between a quarter period after the ph0 edge that sampled it
* and a quarter period after the next. Edges 1, 2 and 5 move the window flags from and to both
* sides of the windows, 2 and 3 harm, 6, 8 and 10 sign.
let change_edge = vector(11)
let change_node = vector(11)
let change_edge[0] = 1
let change_edge[1] = 1
let change_edge[2] = 2
let change_edge[3] = 2
let change_edge[4] = 5
let change_edge[5] = 5
let change_edge[6] = 2
let change_edge[7] = 3
let change_edge[8] = 6
let change_edge[9] = 8
let change_edge[10] = 10
let change_node[0] = 0
let change_node[1] = 1
let change_node[2] = 0
let change_node[3] = 1
let change_node[4] = 0
let change_node[5] = 1
let change_node[6] = 2
let change_node[7] = 2
let change_node[8] = 3
let change_node[9] = 3
let change_node[10] = 3
let c = 0
while c < 11
  let n = change_edge[c]
  let node = change_node[c]
  let t = first + (n - 0.5) * period
  meas tran ph0_n when v(ph0)=$&half rise=1 from=$&t
  let before = first + (n - 0.15) * period
  let after = first + (n + 0.85) * period
  let from = first + (n + 0.25) * period
  let to = first + (n + 1.25) * period
  if node = 0
    meas tran level_before find v(win_in) at=$&before
    meas tran level_after find v(win_in) at=$&after
  end
  if node = 1
    meas tran level_before find v(win_out) at=$&before
    meas tran level_after find v(win_out) at=$&after
  end
  if node = 2
    meas tran level_before find v(harm) at=$&before
    meas tran level_after find v(harm) at=$&after
  end
  if node = 3
    meas tran level_before find v(sign) at=$&before
    meas tran level_after find v(sign) at=$&after
  end
  if (level_before - half) * (level_after - half) < 0
    if node = 0
      meas tran c_first when v(win_in)=$&half cross=1 from=$&from to=$&to
      meas tran c_last when v(win_in)=$&half cross=LAST from=$&from to=$&to
    end
    if node = 1
      meas tran c_first when v(win_out)=$&half cross=1 from=$&from to=$&to
      meas tran c_last when v(win_out)=$&half cross=LAST from=$&from to=$&to
    end
    if node = 2
      meas tran c_first when v(harm)=$&half cross=1 from=$&from to=$&to
      meas tran c_last when v(harm)=$&half cross=LAST from=$&from to=$&to
    end
    if node = 3
      meas tran c_first when v(sign)=$&half cross=1 from=$&from to=$&to
      meas tran c_last when v(sign)=$&half cross=LAST from=$&from to=$&to
    end
    let c_first = c_first - ph0_n
    let c_last = c_last - ph0_n
    if node = 0
      echo "change_win_in_$&n = $&c_first $&c_last"
    end
    if node = 1
      echo "change_win_out_$&n = $&c_first $&c_last"
    end
    if node = 2
      echo "change_harm_$&n = $&c_first $&c_last"
    end
    if node = 3
      echo "change_sign_$&n = $&c_first $&c_last"
    end
  end
  let c = c + 1
end

* clk_div's second rise after reset, from the last refp rise before it, and the tap buffer
let t = first + 0.5 * period
meas tran refp_up when v(refp)=$&half rise=1 from=$&t
meas tran tb_up when v(tb_o)=$&half rise=1 from=$&t
let reset = first + 0.25 * period
meas tran clk_up when v(clk_div)=$&half rise=2 from=$&reset
let t = clk_up - period
meas tran refp_before when v(refp)=$&half rise=1 from=$&t
if refp_before > clk_up
  let refp_before = refp_before - period
end
let clk_div_after_refp = clk_up - refp_before
let tap_buffer = tb_up - refp_up
echo "clk_div_after_refp = $&clk_div_after_refp"
echo "tap_buffer = $&tap_buffer"

* every test with a ph8 edge near its ph0 edge: slot, planned and measured offset of ph8
* against ph0, both flags
let s = 1
while s < last_slot + 1
  if (use[s] >= 0) & (use[s] < 5)
    let t = first + (s - 0.45) * period
    let to = first + (s + 0.45) * period
    meas tran ph0_n when v(ph0)=$&half rise=1 from=$&t
    meas tran ph8_n when v(ph8)=$&half rise=LAST from=$&t to=$&to
    let offset = ph8_n - ph0_n
    let p = planned[s]
    let t = first + (s + 0.85) * period
    meas tran flag_in find v(win_in) at=$&t
    meas tran flag_out find v(win_out) at=$&t
    echo "window_test_$&s = $&p $&offset $&flag_in $&flag_out"
  end
  let s = s + 1
end
quit
.endc
.end
