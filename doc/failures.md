# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic at tt unless a corner is named, and come from the block's own bench or a hand-run deck.

## Delay line

**Band capacitors that broke the operating point.** The first band capacitors were pmos devices with source, drain and body tied to the band bit. Gmin and source stepping failed with singular-matrix warnings on their internal nodes, and with uic and a supply ramp the transients crawled or stopped. An nmos gate capacitor behind a switch converged but gave steps of only 1.09, because the switch passes no more than about 0.45 V, where that gate is barely inverted. Each band capacitor is now a switch onto the gates of a long dummy inverter (l = 200 nm), with a one-fin pmos that parks the idle gate node at vdd, so that no device has its source and drain on one net. The bands at vsearch then measured 595, 780, 1010 and 1304 ps at tt (steps of 1.31, 1.30 and 1.29; hand-run line decks, schematic).

**Drivers at the IP's pins.** With the reference from a kit INVx2 and the controls from kit BUFx2 cells, ngspice crawled (over three minutes for 2 ns) or stopped within the first edges, often with exit code 0 and no error line, so a run could end short without a word. An inverter of the INVx2's own devices without the cell's extracted wiring did no better on the reference pin. The benches now feed the reference from a source with 15 ps edges through 150 ohm, with 1 fF for its route, and every control through 1 kohm with a 15 ps edge. The always-on pass gate at ref_buf's input, on which the solver failed most often, became an 8 kohm resistor that matches the delay of the true side's first inverter (refp to refn skew 0.10 ps at tt, clockout bench). That pin was a false lead (see the solver stops below), and a resistor against an inverter does not track over corners: read on both edges, the skew was 1.15 ps at tt, 1.44 ps at ss and 1.19 ps at ff. An always-on pass gate (a 2-fin nmos at 28 nm and a 1-fin pmos) now stands in that place, and the worse edge's skew is 0.25 ps at tt, 0.17 ps at ss and 0.39 ps at ff (clockout bench).

**Solver stops in the whole loop.** At a 5 ps maximum step the whole-loop deck stopped with a time step too small at tt, at 0.25 to 6 ns depending on the cells and options, under trap and gear, KLU and the sparse solver, and every reltol from 1e-2 to 1e-4, in some runs with exit code 0. A list of solver settings tried in turn did not help and tripled the time of a failing run. The node that ngspice named (ref, and run once ref was driven from an ideal source) is only the first node of the deck's order that failed the convergence check, so the reference pin's RC was a false lead. The cause was the maximum step together with the kit cells' extracted wiring: the deck held 69 kit cells as phase loads, and more in retime and cp_steer, each with about twenty RC nodes. Every transient now runs with a maximum step of 1 ps under one setting (trap, default tolerances, 1 Gohm shunt), and the IP's decks hold no kit cell. The phase loads, retime's inverters, the bench loads and cp_steer's mode flop are the project's own devices at the kit sizes, with each kit input pin's extracted capacitance beside them (the bare devices alone ran the line about 110 ps fast at 1200 MHz).

**1200 MHz at the fast edge of band 1.** With the pin capacitances in place, band 1 measured 805 ps at vsearch at tt, so the loop bench would have started only 28 ps from lock, and band 0 measured 917 ps at ss (hand-run line decks, schematic). The control current mirror in dl_bias went from two thirds to the whole control current (Npm 16 to 24 fins), which brought band 1 to 728 ps at tt. That mirror also carries the floor current, though, and the slow end of the window moved up with it: the dline bench then gave a lowest reference of 606 MHz at tt and 648 MHz at ff (CI run of that revision). The floor device went from 100 to 130 nm, which brought the lowest reference back to 497 MHz at tt and 477 MHz at ff while band 1 stayed at 739 ps at vsearch (dline and loop benches, tt and ff). Band 0 is still 852 ps at vsearch at ss, so 1200 MHz is not reached there.

**Loop gain above 1 at the slow end.** The lower floor current steepened the delay at low Vc: in band 3 at tt the delay falls by about 4.5 ns/V near 1667 ps, so with the pump's 65 µA at 600 MHz the loop gain per cycle is about 1.2 and the loop model oscillates at 600 MHz (logic bench). The earlier floor gave at most 0.73 on its tt table, at the cost of the range. The gain must be flattened in dl_bias, or the pump's reference must track the line's log-slope, before the gain rows can be met. This is open.

**Timestep too small in the line sweep.** With vc driven straight from an ideal source, the dline bench's band 2 transient stopped with a time step too small at 12.1 ns at ss and ff and at 10.0 ns at tt, always at an edge of the reference, with ngspice naming the vc source's branch. vc now reaches the line through 1 kohm onto the loop capacitor, as it does in the IP, and the same decks run to their end at all three corners.

**Operating point of the whole loop.** Gmin stepping, source stepping and the transient fallback all failed on the whole loop, which holds TSPC flops, latches and high-impedance bias nodes. The loop deck starts with uic and ramps both supplies from zero over 200 ps, and releases the loop only after twelve reference cycles, by which time vc_preset has pulled vc to vsearch and cp_ref has settled.

**vbp collapse in dl_bias.** With a one-fin pmos diode, vbp fell to 0.07 V and its replica went into triode. vbp is now taken through an nmos replica into a two-fin diode, and the cell's starving pmos devices have six fins.

**Search races launched through stage 1's level gate.** Stage 1 was unpowered during the search (run low turned off its shared head and foot), and ph1 followed lvl_r through a one-fin transmission gate, with phn1 pulled only by the one-fin keeper. At tt in band 2, ph1 crossed vdd/2 501 ps after lvl_r and phn1 fell 455 ps after ph1, where a running stage takes about 130 ps, so the races flew about twice as slow as the running line (race deck at vsearch and the 1200 MHz logic timing: band 2 from rest 1951 ps against 1023 ps running at tt, 2570 ps at ss and 1490 ps at ff). The search then kept band 1 up to 688 MHz and band 0 above at tt, band 0 everywhere at ss, and band 1 or 0 at ff. That cost lock, not only margin. Where the kept band delays less than half the period at vsearch, pfd's state nodes precharge with ph8 low before the ph0 edge that should reset DN, so every later comparison is an UP pulse as wide as the line delay, and Vc runs to the rail. The loop bench with cuatro_ctrl's own search showed it at tt and 600 MHz (band 1, 691 ps at vsearch against a half period of 833 ps, Vc at 0.698 V, phase 444 ps, no lock; make loop at tt with the bench of commit 099e684), and a deck of the whole IP with kit buffers on the logic's pins and a supply ramp from zero showed it at ss and 600 MHz and at ff and 1010 MHz. No bench had seen it, because the loop bench wrote a band picked from running flights and refused one under half the period, the model's detector kept every ph8 edge until its ph0 edge came, and the race deck judged its picks against the lock floor alone. Every dl_cell now has a head and a foot for each half, and dl_gate decodes run_r and lvl_r into stage 1's four gates, so that an armed stage 1 passes exactly one ph0 rising edge through its own starved path. retime changes run_r and lvl_r after a ph0 falling edge, so arming makes no edge, and sign's sampler is clocked by ph0 gated by a window of two flops, which holds the ph0 edge one period after the launch. The races now fly 1.6 to 13.5% slower than the running line (the band capacitors creep while the line idles), the band they keep delays 87.1 to 181.6 ps more than half the period at vsearch at the worst frequency of each corner, and its lock point lies 19.3 to 22.2 mV over the lock floor (dline bench at tt, ss and ff).

## Clock outputs

**refp and refn skew.** With a symmetric 2/2-fin pass gate, refn ran up to 1.5 ps ahead of refp, mostly on its falling edge. A 2-fin nmos with a 1-fin pmos in the pass gate brought the skew to 0.1 ps. The pass gate later gave way to an 8 kohm resistor of the same skew (see the drivers at the pins).

**Skew read from one edge.** The clockout bench took the worse of two edges with `a > b ? a : b` in a .control block, where ngspice reads `>` as a redirection: it wrote an empty file named after the second operand and always returned the first. refpn_skew_ps, refd_delay_ps and tap_skew_ps were therefore the rising edge's alone, which is how a 1.15 ps skew on the falling edge was reported as 0.10 ps. The comparisons now use `gt`.

**x4 duty.** The end of each x4 pulse was faster than its start through the rotated NAND4 stacks, giving 49.4% duty and 1.3 ps of edge spacing error (2.3 ps at ss). Nine pmos fins in out_buf's last stage, against eight, gave 49.98% and 0.04 ps.

## Detector and samplers

**PFD reset delay.** Two delay inverters in the reset path gave 50 ps at tt and 45 ps at ss, over the 40 ps allowed. They were removed, and slvt clear devices with a four-fin reset driver gave 26.9 ps at tt and 38.1 ps at ss.

**Late PFD pulse shrank.** UP and DN edges of about 20 ps let the later pulse miss the rail before reset, so UP minus DN was 1.28 times the phase error near zero. Four-fin evaluate stacks and output inverters brought the gain to 1.05 to 1.08.

**Kit flip-flops in retime.** With about twenty kit flip-flops the operating point did not converge in 400 s and the transient ran at 150 s per simulated ns. retime was rewritten with hand-drawn TSPC first stages and static second stages, which run at about 10 s per ns.

**TSPC output dip.** A TSPC flop's output dips at each clock edge while it holds a 1, which would clock the sign sampler by mistake or chop start_r. Every flop whose output leaves retime or clocks another flop is static, and the second stages are clocked on the falling edge of ph0.

**Window centred late.** The TSPC sampler decides 3 to 6 ps after its clock edge, which moved the lock window late by that much. The early-edge data chain has four more stages than the late-edge chain to centre it again.

**Flop setup left in the search's sample.** With the search sampler's clock (ph0 gated by its window) and data (ph8) through matched NOR2s, the flop's own setup stayed in the sample, so sign read a race as slower than the period once ph8 came later than 7.7, 12.0 and 5.4 ps before the sampling edge at tt, ss and ff (retime bench), over the 5 ps that launch and sampler may take together. Two 3-fin inverters between the clock's NOR2 and the flop delay the clock by about that setup, and the flip point now lies within 1.6 ps of T at every corner. The rest of the spread is the slave's kick on the master, which moves the flip by 1 to 3 ps with the previous sign.

**Operating point with the window flops.** With the sampler's two window flops added, the whole-line race deck and the loop deck no longer found their starting solution (gmin and source stepping failed, then a time step too small), because retime's static flops can each hold either level and the solver could not settle on a set. Both decks now give the launch, window and sign flops their reset levels as initial conditions (run, lvl, start and ph8 low), and both start in dynamic gmin stepping.

## Charge pump

**Floating clamp gate in cp_bias_src.** The clamp device's gate was on a net named vref inside cp_bias_src that was not a port, so the 1 Gohm shunt held it at 0 V. vref is now a port, wired to vref_gen's output in charge_pump, and Iup at Vc = 0.12 V rose from 123.0 to 135.5 µA at tt (pump bench). An electrical rule check (tools/erc.cpp, run by `make test` over spice/) now fails on any net that reaches only gates and capacitors and is not a port.

**Bias amplifiers starved at vdd/2.** With the clamp inputs at vref, the error pairs' tails had under 0.1 V, so Iup fell to 60 uA at vc = 0.2 V and Idn to 50 uA at 0.5 V. The pairs were widened into weak inversion, and the sink generator clamps at the iref level.

**Low-gain error amplifier.** A diode-loaded amplifier in the bias generators had a gain near one, so vbp_cp moved only 20 mV over the window and Iup fell 22% at 0.58 V. Both generators now use mirror-loaded amplifiers with a dominant pole.

**Short pulses swallowed.** An extra inverter in front of the off switch and a three-high AOI driving cp_core ate pulses under 10 to 16 ps. The off switch now takes the port level and the AOI drives two light inverters. The dead zone in the s-high mode is still 12 ps at tt.

**Preset too slow.** The 140 kohm string of vref_gen left about 27 kohm behind vsearch, a time constant near 7 ns on the loop capacitor. The string is now about 17.5 kohm, and the preset takes six reference cycles at tt.

## Benches

**start and hold swapped in the loop deck.** The loop deck first gave start and hold the opposite levels, so the detector ran from power-up with vc free and the preset closed at the intended release. The runs stalled at that moment. The levels were corrected (start low and hold high until the release), and the deck now checks from the waveform that the release happened.

**A good run refused by its measurement.** ngspice writes the time point of a breakpoint twice (the loop deck's release time, for one), and the waveform reader rejected any time that did not increase, so a loop run that locked gave no figures. The reader now accepts a repeated time point and still rejects time that goes back. The same check showed that the loop and spacing measurements accepted broken edge trains: a missing reference edge shortened settle_cycles by one, a swallowed feedback edge inside the window gave 834 ps of ripple, and a missing tap edge gave 417 ps of spacing error, each with exit code 0. The loop measurement now fails when a reference interval is more than 50% away from the median period or when a reference cycle holds other than one feedback edge within half a period of it, and the spacing measurement fails on any chain that skips a tap or lacks ph8. Each case is a test with a known answer.

**Decks ran twice.** ngspice in batch mode with run in a .control block simulated the deck twice. Every .control block now ends with quit.

## Logic

**Cold start over 64 cycles.** The sequencer left reset with stage 1 running and band 0, spent one logic cycle making the line quiet and another waiting for a preset that reset had already given, and the lock detector ignored the first five samples after release. The loop was released 40 reference cycles after rst_n rose and locked no sooner than 28 cycles later. Reset now holds vc at vsearch, keeps stage 1 quiet and sets the first trial band, so the first race is launched on the first edge out of the synchroniser and the loop is released 36 reference cycles after rst_n rises. The detector counts samples from the third edge after release, the first taken from a running line, so lock comes 16 to 24 reference cycles after release. The model bench gives a worst cold start of 60 reference cycles on delay tables whose g lies between 0.26 and 0.58.

## Timing benches

**A measure that hid its node.** In the retime window deck, a `meas` inside a .control loop that was named win_in replaced the node vector win_in. From the second sample on, the measure read the stored number instead of the waveform and failed as out of interval. The loop's results are now named in_flag and out_flag, never after a node.

**Wide window outside the sweep at ss.** The retime bench swept ph8 from −84 to +84 ps against ph0, and at ss the wide window is wider than that, so win_out never changed and the bench stopped after the narrow edges. The sweep now runs from −120 to +120 ps in the same 3 ps steps, and the ss run gives the wide edges at −85.5 and +103.5 ps.

**The shunt in the supply and leakage figures.** The timing and clockout decks ran with `.options method=trap` alone. With the project's 1 Gohm shunt from every node, each node held high draws about 0.7 nA, so div4's supply at tt rose from 1.560 to 1.579 µW at 1200 MHz and from 0.856 to 0.884 µW at 600 MHz, and the retime bench's start_r glitch before release fell from 31.9 to 30.9 mV. The same decks without the shunt gave the old figures exactly. The shunt stays, as in every other transient of the project, and these figures are quoted with it.

## Charge pump over corners

**cp_ref short of current at ss and 1200 MHz.** Np1 and Np2 had two fins, so the servo output bottomed near 0.18 V and Iref was 0.70 of Cref·Vref·fref. Widening them alone gave only 0.77, because the 4-fin transmission gate at mid-rail did not charge Cref within phi1 and the 2-fin discharge device did not empty it within phi2. The switches now have 12 and 6 fins. With the servo back in range, three smaller errors remained, each 1 to 2%: the offset of the degenerated servo pair moved with vg, Np2 copied Np1 at a different drain voltage, and the top plate's parasitic with the sampled level added charge. Rdeg is now 10k with 40n mirror loads, Np1 and Np2 each sit under a cascode biased from vref, and Np2 has two fins fewer than Np1 (50 and 48) to centre the ratio. The pump bench now gives 0.981 to 1.025 at 600 and 1200 MHz over the three corners.

**Bias amplifiers ran out of output range.** The output of each bias amplifier was the drain of its input pair, so vbp_cp stayed above vc − VGS and Iup fell by about a quarter at the top of the window at ss. Each amplifier now has a mirror output stage, so the output is no longer held above the pair's drain. Iup then still fell 23% at ss, with vbp_cp near 0.25 V and far from its limit, because the core switch dropped about 0.09 V of the 0.12 V left above Vc. The switches now have twice the fins.

**Drain-voltage errors in the copies.** With the output stages, a DC sweep of the bias blocks and cp_core still showed the currents curving by up to 8% over the window at ff. Where the replica is clamped (at vref for the source, at the iref level for the sink), the 20n core devices ran at another drain voltage than their replica. The core devices and replicas are now 40n with twice the fins. The output stage's second copy also ran at another drain voltage than the first, which put a few mV between the replica drain and vc. At the edge where the devices are in triode each mV is about 0.8% of the current, so the second mirror was sized to bring its node near the output (4 fins).

**Slow bias settling at the top of the window.** Rz = 10k with Cb = 200f left a 2 ns tail after a step of vc at ss, and Iup was read 5% low in the pump bench. Rz = 3k with Cb = 40f settles within about 1 ns at every corner, and removed a ringing at ff that 10k had with either 200f or 50f.

**Ripple on iref.** With Np2 at 48 fins, the servo's ripple on vg reached iref through the 20f filter and shifted the average current of the bias copies. Iup at the top of the window at tt read 155.5 µA in the pump bench against 152.6 µA in a DC sweep with an ideal Iref, 5.7% over Icp. Cir is now 100f, and the pump bench gives 153.3 µA there (3.8%).

## Delay line over corners

**Loop gain set by a clamped control current.** Ndeg, a one-fin device under dl_bias's input with its gate at vdd, clamped the control current above about 0.35 V. The delay's log-slope S = −d ln D/dVc then fell from about 2 /V at the slow end of a band to 0.25 /V at vsearch at tt, and the loop gain, which follows S at lock, could not be held within 0.25 to 0.6 by the pump alone. The same clamp, with 3-fin cells that were already close to their fastest, left band 0 at 852 ps at vsearch at ss, slower than the 833 ps period at 1200 MHz. The clamp and the 130 nm floor device were removed. The control current now comes from a 4-fin lvt input at 80 nm with its source at vss, and the floor from two 3-fin rvt devices at 200 nm in series. The cells' starving devices and switches went to 8 fins (16 for the pmos starving devices, with the head and foot switches scaled alike), and the bias mirrors were scaled with them. Over the part of each band that the loop uses between 600 and 1200 MHz, S now lies between 4.5 and 6.9 /V at tt, ss and ff, a ratio of 1.52 (dline bench, runs h1_dline_final2_tt, _ss and _ff). Band 0 is 727 ps at vsearch at ss.

**Flat delay at the bottom of the window at ff.** With only the floor devices conducting below about 0.2 V at ff (−40 °C), the delay of band 0 stayed within 0.1 ps from 0.11 to 0.16 V, the table rose by 0.08 ps between two rows, and the dline measurement refused it (run h1_dline_final_ff). Two 1-fin rvt pmos devices at 200 nm in series, gated by vc, now take a little off the floor at low vc, so the delay falls by about 8% a 0.05 V step there at ff and the devices have no effect above about 0.3 V.

**Bias nets a cycle late.** The bias nets settled slowly behind 20 fF each and a one-fin diode: after a 10 mV step of vc at vsearch at ss, vbn took 476 ps and vbp 988 ps to reach 90% of their step (hand-run deck, schematic), so a correction reached ph8 a cycle later. The diodes now carry eight times the current of the old nmos diode (Nnd 8 fins, Nrep 24, Npdp 48) and the filter capacitors are 2 fF. The same step now takes 112 ps on vbn and 149 ps on vbp (run h1_settle_ss, hand-run deck, schematic).

**Edges lost at the bottom of the sweep.** With the wider control range the line at tt took 1.9 ns in band 0 at the bottom of the sweep, and the 250 ps pulses of the 500 ps sweep reference died in the line, so the last flights of every band had no arrival at tt and ss (runs h1_dline_a_tt and h1_dline_a_ss). The sweep's reference period is now at least 0.75 of the slowest flight, which leaves each pulse about three stage delays.

**Sweep ended before the last flights arrived.** The dline bench ended each band's sweep two nominal periods after its last launch, and at ss band 0 near the bottom of the window passed 1.2 ns, so the last launches arrived after the end and the hold lost its flights in band 2. The bench now first runs one edge through each band with vc at the bottom of the sweep, and the line fills, the hold and the end of the run follow from that slowest flight. The flight reader still lets one launch go without an arrival, so the bench counts the launches of each sweep and fails when any of them has none.

**vsearch on a band edge at 1200 MHz.** With vsearch at 0.65 vdd and the new line, band 3 measured 828 ps at vsearch at tt, 5 ps under the 833 ps period, so at 1200 MHz the loop would have started 5 ps from lock (dline bench, run h1_dline_b_tt). vsearch is now 0.60 vdd, and at 1200 MHz the selected band starts 55 ps from lock at tt (band 2), 107 ps at ss (band 0) and 111 ps at ff (band 3).

## Whole loop

**Loop gain near two after the line was reshaped.** The pump still copied eight times Iref (148 µA at tt and 1200 MHz) when the line's log-slope rose to about 5 /V at vsearch, so each cycle corrected about twice the error. The transistor loop at ss then oscillated with a period of three cycles and 140 ps peak to peak, and at tt it rang for 28 cycles and kept 3.5 ps of ripple (loop bench at ss and tt, schematic, before the change). A fit of the tt error sequence gave about four fifths of each correction at ph8 in the next cycle and the rest a cycle later. The pump's core now copies 1.1 times Iref, with 4-fin switches, and Cref is 41.7 fF, so the model's g lies between 0.256 and 0.597 at tt, ss and ff.

## Model steering mode inverted

Seven to eight logic bench cases (cold start and relock at 900 and 1200 MHz) ended 8 to 12 ps from lock, at the edge of the 12 ps s-high dead zone. The model's comparator was inverted: it took s high for vc above vref and applied the masking mode's dead zone there, while cp_cmp sets s high for vc below vref (the pump bench measures the s-high dead zone at 0.20 V). At 1200 and 900 MHz the loop locks near 0.41 V, where the pump runs in the delayed mode with no dead zone. The model now sets s high below vref, and takes the switch width at zero error of each mode from the pump bench (none with s high, the reset pulse with s low). The logic bench then gave no failed check (bench/logic.sh, model on the tables in tests/cases).

## Pump steering without a dead zone

**Dead zone of the masking mode.** With s high, cp_steer passed only the part of UP or DN that did not overlap the other, a pulse exactly |e| wide through three gates, so errors up to 12 ps at tt and 20 ps at ss delivered less than half their charge (pump bench). The order steering handed each switch its whole detector pulse, through a short or a long path of the same inverter, and ordered the two by a mutual-exclusion element (design review, order steering for L6). It was built, but withdrawn for the charge step below, so the masking steering and its dead zone stay (L6 open).

**Held requests released inside a cycle.** The first build reset the held requests of the mutual-exclusion element when UP, DN and both long copies were low. A pulse shorter than the line is on neither end while it runs through the middle, so the requests were released there and a leader that had won against the mode's default lost its grant. The selection flipped back, one switch got two pulses and the other none, or both switches conducted together for 9 ps, at errors from 14 to 42 ps against the default in either mode (hand-run sweep decks at tt, schematic). A latch on each line, set by its input and cleared by its long copy, now keeps the cycle busy until the long copy has ended.

**Switch pulses narrowed at the line taps.** With logic gates of up to six fins hung on line stages as taps, a 29.2 ps detector pulse reached the switches 24 to 26 ps wide, and the long path was 2.9 ps narrower than the short one, because the loaded stages rose and fell at different rates. Each tap now leaves its line through an inverter of the line's own size, so every stage drives the same load, and the widths at zero error were 27.6 to 28.3 ps with at most 0.7 ps between the paths of one switch (hand-run sweep decks at tt, schematic). The mux pull-ups went from three to two fins so that the slower end of each pulse restores its width at the input.

**Charge step where the pulse order flips.** The pump delivers more charge with the second pulse of a cycle than with the first: a 28 ps DN pulse gave 0.55 fC ahead of the UP pulse and 0.65 fC after it at vc = 0.2 V (hand-run sweep deck at tt, schematic). The charge against error therefore steps down by about 0.25 fC, worth about 11 ps of error, at e = delta, where the leader starts to win against the mode's default. With delta at two stages (13 ps at tt) the step lay inside the ±20 ps sweep and the dead zone read 18 ps in both modes. delta is now six stages (about 36 ps at tt and 24 ps at ff), which puts the step outside ±20 ps at every corner, and the long path grew to 18 stages to keep To at least delta + t_rst + 10 ps at ff. The step itself comes from cp_core and its bias, which a kick from the first pulse leaves unsettled when the second one starts, and it stays between 20 and 42 ps of error.

**Dead zone read before the pump had settled.** The s-high sweep began two cycles after vc stepped to 0.20 V and up was released, and the zero-error charge was still rising by 0.016 to 0.022 fC a cycle (0.067, 0.089 and 0.105 fC in the three zero-error cycles, pump bench at tt). Measured against that first cycle, the −2 ps cycle twelve cycles later delivered a quarter of its charge and the s-high dead zone read 2.0 ps. Eight zero-error cycles now lead the sweep.

## Loop under cuatro_ctrl

**Release into an empty line.** With cuatro_ctrl driving the loop deck, the sequencer raises run in the same logic cycle as start and drops hold. Stage 1 has been gated through the quiet state, so the line is empty when the detector is released, and two ph0 edges reach the PFD before the first ph8 edge. The pump charges for most of those cycles, vc rose from 0.420 V to 0.443 V, and the error went from −25 ps at the first comparison to −190 ps in the next cycle before the loop pulled in over eight cycles (loop bench lock run at tt, schematic, run build/sim/h2_loop_a_tt). The release must let the line fill first: run has to rise at least one logic cycle ahead of start, or retime must hold start_r until the first ph8 edge.

**Steps before lock.** The first step deck put the phase step at 33.3 ns, 18 cycles after the logic's release at 15.1 ns, and cuatro_ctrl asserted lock (and froze the steering mode) at 35.1 ns, two cycles into the step's response. The phase step now comes at 40 ns and the frequency step at 53.4 ns.

**Pulses lost in an rvt line at ss.** The first lines were 34 stages of a one-fin rvt inverter. At ss (0.665 V, 125 C) such a stage falls faster than it rises, and a 30 ps pulse shrank by about 0.2 ps a stage, to 23 ps after 36 stages, while tt and ff kept it within 0.1 ps (hand-run inverter chain). In the pump bench at ss the short copies reached the switches 21 to 22 ps wide and the long copies did not arrive at all, so the flight latch was never cleared, one decision was held for the whole run, and the two switches conducted together for 21 to 22 ps at ±192 ps. The same chain of one-fin lvt inverters lost 0.9 ps over 36 stages at ss. The lines are now 40 lvt stages, with delta at eight stages and To at 22 stages. From the chain's 3.3 ps a stage at ff that puts delta near 26 ps and To near 73 ps there, estimates that the pump bench at ff has still to confirm. A hand-run s-high sweep at ss then gave switch pulses of 30.0 to 31.2 ps at zero error, one pulse a switch a cycle and no overlap.

**Ripple every four cycles.** In lock at tt the error repeats −3.45, −2.40, +1.26, +0.14 ps with the period of clk_div, 4.7 ps peak to peak, and never stays within 2 ps of its mean, so settle_cycles reaches the end of the record. The same cells under the bench's own controls, without cuatro_ctrl, gave the same pattern within 0.01 ps (build/sim/h2_base_tt against build/sim/h2_loop_a_tt, schematic), so it does not come from the logic. Both runs used an intermediate build of the order steering (cp_steer md5 75a4c0a0), with both switches conducting every cycle, while the masking steering on the same blocks gave 0.001 ps (loop bench at tt in the CI run of the previous revision). The four-cycle period points at clk_div's switching reaching vc or the line, whose delay moves about 4.8 ps per mV of vc near the lock point, and the pump's order-dependent charge makes the loop respond to it. Not fixed; the order steering was withdrawn.

## Model table short of the races' picks

The model bench's line table ran each band from vsearch down to where the running line hands over to the next band, plus 5%. The races fly slower than the running line, so they keep some bands for longer periods, and there the model ran off the end of its table. At tt it pinned Vc at the bottom of band 2's table at 600 MHz and never locked (lock_cycles counted as 800), and at ss and ff the relocks near band boundaries took 348 and 78 cycles (clean-clone CI run of commit 0ac8cf0). The model bench now adds the rows under the races' picks that the dline bench already took (race_rows in bench/line_common.sh), and gives cold start in 52, 48 and 52 cycles and relock in 5, 5 and 7 at tt, ss and ff (model bench at each corner, commit 964a9fa).

## A loop on the rail read as settled

With cuatro_ctrl's own search in the loop bench, the 600 MHz run at tt kept a band under half the period and ran Vc to the rail, where the phase stopped at +444 ps. The loop measurement called that settled after 13 cycles and printed the 691 ps of the first comparison as the error removed, so lock_corners and lock_pull_in read as met. The bench now gives settle_cycles and start_error_ps only for a run whose lock flag rose after the release and held to the end, and the worse of the two runs leaves out a figure that either run lacks, so those rows fail on the missing figure.

## Acquisition figures printed for a model that never locked

The model bench printed lock_cycles = -1 and relock_cycles = -1 when a case failed, and signoff took -1 as a value under the 64 and 12 cycle limits, so the CI run of the previous commit passed cold_start and relock at ff while the model at ff had 12 failed checks and no lock at 600 and 900 MHz. The model bench now prints neither figure when any check fails, so the rows have no value and fail.

## Dead zone read from charge far from zero

With the error sweep extended to ±42 and ±192 ps, the pump bench's dead zone (the largest error whose charge is under half the current times the error) counted the delayed mode's switch overlap at −42 and −192 ps as a 42 ps dead zone at ff, and at ff the s-high mode's short pulses, which deliver about half their share of charge up to 20 ps, as a 20 ps dead zone. The model then found no lock at ff. At ss the first reading of the extended sweep was 192 ps, because the charge slope came from the 12 and 20 ps cycles and the 12 ps cycle lay inside the dead zone; the slope now comes from the ±42 and ±192 ps cycles. The dead zone is now the largest error, walking out from zero, whose leading switch gets no pulse at all (10, 14 and 8 ps with s high at tt, ss and ff, none with s low, from the CI run's pulse tables), and the half-charge error is printed beside it as halfcharge_high_ps and halfcharge_low_ps.

## Detector released after the edge it should take

retime let start through to the PFD on the ph0 falling edge after the first ph0 rising edge at which start was high. That pairs each ph0 edge with the ph8 edge launched a period earlier only while the line delay exceeds T/2 plus the release delay. On the loop deck at ff and 600 MHz (band 3, D = 729 ps at vsearch) start_r rose 867 ps after the ph0 edge, after that edge's ph8 had arrived, so UP ran from each ph0 edge to its own ph8 edge, Vc climbed and the line ran to minimum delay. start is now sampled on the ph0 falling edge and passed on the rising edge, so start_r rises 49, 69 and 37 ps after ph0 at tt, ss and ff (retime bench), and the first comparison takes the right ph8 edge for any D between that delay and T.

## A 2 ps step at 600 MHz

The 1200 MHz loop deck gave every figure within 0.06 ps at a 2 ps maximum step. At 600 MHz (tt, band 3, the same deck with the period, hold and stop as parameters) a 2 ps step moved the static phase from 3.98 to 4.37 ps and the ripple from 0.058 to 0.316 ps, against 0.1 ps allowed, in 1442 against 2876 s of CPU. The 600 MHz run stays at 1 ps.

## Benches stopped by their time-outs under load

A clean-clone run of .ci/run started while seven design runs of other blocks shared the machine's eight cores. signoff starts every bench of every corner at once, about 25 ngspice runs, so each run had a third of a core, and the dline bench at tt and the loop bench at tt passed their 60-minute time-outs and were stopped (band 2 of the dline bench and the 1200 MHz loop deck, both cut off mid-run). The time-outs of the long benches are now 110 minutes, within CI's 120, and CI runs on an otherwise idle machine.

## dline bands aborted at a 2 ps step

The dline bench's band decks, run at a 2 ps maximum step on the re-placed line (band capacitors about 2.3 times larger, vsearch near 0.76 vdd), stopped with a time step too small partway down the Vc staircase, every band at tt and band 2 at ff (tt band 3 after 13 ns and 3468 s of CPU); the ss runs were stopped by hand before they finished, so ss is not known. At ff a band cost about 42 s of CPU a simulated ns, with an average step of 0.42 ps. In the bench being reworked (not in this revision, whose dline bench is unchanged) the maximum step is back at 1 ps, which has not yet completed a run on those cells, and a 2 ps step is not used until a 1 ps run of the same deck agrees within 0.1 ps at each corner.

## Pulse current under the held current

On the re-placed ladder the model bench's g, taken from the pump's charge per ps of error, came out at 0.183 at ff and 0.225 at tt, under 0.25, while the held-current g had met the row. The pump bench's delayed-mode charge per ps against Icp was 0.596 (up) at ff and 0.733 at tt. cp_ref's servo leaves a ripple at fref on the diode that masters every bias copy, and the copies read that node directly, so the current during a switch pulse sat well under the current held between pulses. Two RC sections (10 kohm and 50 fF each) now lead from the diode to iref, which brought the delayed mode within 5% of Icp at tt and ff and g to 0.286 to 0.466 (doc/attempts/pump_charge_slope-4.md and gain-4.md). A larger Cref tried first raised g past what the one-cycle latency tolerates at ff (doc/attempts/gain-3.md).

## dline sweep down to the window's floor

The dline bench swept every band's Vc down to vlow − 0.08 V, sized by the slowest flight there, and band 3's flights near vlow take up to 12 ns, the stop time of the slowest-flight deck. The sweeps cost 2894 to 4679 s of CPU a corner on the re-placed ladder (CI run of the ladder's first commit). A band step near 1.5 and a log-slope near 6 /V put the lowest lock point that a search can give about 70 mV under vsearch, so the sweep now ends at vsearch − 0.14 V, the window's slow end comes from one flight with Vc held at vlow (30 ns stop), and the bench fails if a lock point lies within 30 mV of the sweep's bottom. The bench took 1680 to 2750 s a corner after the change (model bench runs at tt, ss and ff).

## Logic bench cases tied to the old ladder

Run on the re-placed line's tables from the dline bench, the logic bench failed 5 checks. Among them, band_write_tt found no period at which band 0 is picked and band 3 can hold, and end_stop_tt never pinned Vc at the window's edge, because those cases take their periods from the tables of the ladder before. The band write now takes its pair of bands and its period from the tables (a band the search picks and a band two or more away that holds the same period, band 2 to band 0 at tt), and the end-stop ramp runs for as many edges as the distance to band 3's slow reach needs, plus 4000, instead of a fixed 16000. The logic bench now runs on the re-placed ladder's tables with no failed check.

On the tables of the race through stage 1, the three end-stop cases failed their first check, because the races keep band 2 at 600 MHz at tt (band 3's race is 1711 ps there) where the cases took band 3 for granted. They now start 2% beyond band 3's race boundary when that lies past the slowest reference of the range (573 MHz at tt).

## Line flights from rest

The first short-deck line table timed each flight with the chain at rest before the edge. In bands 1 to 3 that flight ran 5.5 to 10.7% slower than in a running line at tt (band 3 at vsearch 1737.8 ps from rest against 1542.4 ps with a 600 MHz reference), because the band capacitor behind the output that falls creeps to the rail through its switch while the line is idle, and a running line discharges it from a lower level. The lock points and band picks then moved by up to one band against the running line (600 and 900 MHz at tt), and the least start error at ff fell to 12 ps. Each flight of the line table and at the window's ends now starts after a falling edge at half its expected flight, as in a line locked at that period. Band 3 at vsearch then reads 1544.4 ps at tt, and 10% off in that lead moves the flight by 0.4% (hand-run short decks). Band 0 switches no capacitor in, so its flight does not depend on the edge before, and the whole line's check flights in band 0 still start from rest.

## Comparator sweeps that did not start

With one device of cp_cmp moved by its threshold offset, the first operating point of the DC sweep sometimes failed to converge on the comparator's latch, at random between runs. One failed run left a lower trip of 0 V, which put the lock floor at 0.87 V and failed the dline bench. Each device now runs in its own deck, −10 mV first, then +10 mV, then −5 mV, with the shift scaled to one sigma in the measurement. A run whose log shows a fault gives no trips, the measurement refuses a device that moves the trips by more than ten sigma, and the retried runs keep their messages in files of their own, because signoff fails a bench that prints an ngspice error line even when the retry succeeded.

## ngspice control language in the benches

`let inside = flag > half` wrote a file named half, because `>` is an output redirection there; `gt` and `lt` compare. `alter @vph8[td]` on a pulse source changed nothing without a word; a pulse source takes its whole vector. A vector made in the operating-point plot is gone after a DC sweep, so values kept across analyses go in `set` variables. In the race decks `stop when time = X` sometimes never fired, so the run went to its end and the next `resume` started a new run from zero without a word; the decks stop on `time > X` and check the time reached.

## Bench scripts edited while they ran

bash reads a script as it runs, so editing a bench script while a run of it was in progress stopped that run with a syntax error after ngspice had finished (dline at ss, retime at ff), or would have run the new text halfway. Such runs were repeated, and bench scripts are not edited while a run of them is in progress.

## Retime window tests that remember the pulse before

In the one-deck retime bench, a window test 90 ps after the end of a race's ph8 pulse read the wide early edge at ss 0.2 to 4.4 ps further out than tests with 295 ps of ph8 low before them, and a test 200 ps after a pulse moved the narrow late edge at tt. Two tests in one cycle moved the narrow late edge by 1.4 ps. The samplers remember ph8's last falling edge. Every test now has one ph8 edge in its cycle with at least 380 ps of ph8 low before it, as a clock of half a period has. The first one-deck schedule also missed the early-side changes of win_in and win_out, which read win_in's setup margin 11.5 ps high, so two fixed cycles now put ph8 a quarter period early.

## Pump bench settling

Stepping Vc from mid-window in the first cycle of a charge sweep left the zero-error charge drifting for four cycles, which moved the delayed-mode UP ratio at tt from 1.012 to 1.031. Vc now sits at its level from the operating point, where the zero-error current holds within 0.3 nA from the first cycle. cp_ref run alone for 20 cycles at 1200 MHz was still rising by 0.04% a cycle, so its run at 1200 MHz is 36 cycles. With cp_ref's nodes preset and enable high from the start, the preset deck's Vc steps came out 1.422 / −2.211 mV against 1.549 / −2.166 mV from a start at enable, for a cause not found, so that deck keeps its own start from enable.

## Loop deck from preset voltages

Started from its operating point with cp_ref's nodes preset, the loop deck gave a false start error with a hold of two periods: retime still held stage 1 closed on the first ph0 edge, and the next flight ran about 114 ps slow on the band switches' levels from the operating point, so the error at release at tt and 1200 MHz read 35.6 ps, under the 40 ps row. A flight launched straight from the operating point runs slow for the same reason (721.1 against 696.3 ps, tt, band 1, where the band switches' nodes sit at 0.648 V against about 0.53 V after a falling edge). The hold is three periods, and the third flight agrees with the fourth within 0.5 ps at tt and 1200 MHz. At ss and 1200 MHz, 16 periods of cp_ref's own run left iref moving 14.4 mV over the last four, so that run is 22 periods at 1200 MHz, which brings the drift to 1.0 mV. The preset's measurement at its stop time, written to nine digits, fell just past the simulated end and failed, so it is taken 1 ps before the end.

## Two-run form at 600 MHz

The specification's two-run form, tried for the 600 MHz loop run at tt (doc/attempts/loop_cpu-3.md), failed its own check. The settling run with a behavioural line, fitted to two running flights of the whole transistor line 15 mV either side of the lock point, settled as the whole run does (10 cycles, static phase 2.12 ps against 2.18 ps). The ten transistor cycles started from its end state with Vc set for ph8 6 ps early came out 9.1 ps late: in the loop the transistor line runs about 0.8% slower than those flights at the same Vc. From there the transistor loop took the whole ten cycles to come within 2.4 ps, the slow last picoseconds of L24, so its window was not settled. A lock point known within about 1 ps, or a longer transistor run, would be needed, and the longer run gives back the 16% saved. The whole 600 MHz run is kept.

## Pump step run

**Fit through the step cycle.** The first fit of the pump's slow tail started at the cycle that holds the 20 mV step of Vc. At tt it gave a decay of 0.634 a cycle, off the 0.659 that the later cycles follow, because that cycle carries −0.0423 fC against −0.0083 fC in the next: it also holds the charge that the step puts on the pump's own capacitance at Vc (about −0.0014 fC a mV, ahead of the detector pulses). The fit and slow_charge_fc_per_mv now start at the first whole cycle after the step, and the step cycle is printed apart (step_cycle_fc_per_mv, step_ahead_fc_per_mv).

**Noise floor of the tail fit.** With a floor of three times the spread of the settled cycles, the fit took deviations down to about 2e-5 fC, while the settled mean still held about 1e-5 fC of the tail, so the last fitted cycles were biased and the worst lay 12% off the fit at tt. The floor is now ten times the spread, which leaves 4.4% (up) and 5.5% (down) at tt.

**Centroids in a dead zone.** In the masking mode's dead zone an error's cycle carries only the zero-error charge, so its centroid is a ratio of near-zero numbers, and the first version refused the whole run on a test case's exact zero. A row within Icp times 0.1 ps of the zero-error charge now writes `-` for its centroid, and the model interpolates across it from the rows either side.

## Bias step

**Final level from the window's mean.** The first measurement of dl_bias's step took each net's final level as the mean over the last fifth of its window, which biased the slower responses: a known response of twice the time constant came out 8% short. The final level is now the value at the window's end, and the known cases come out within 0.3%.

## Fill cycle before the release

**Lock count of the model bench test.** After run was made to rise a logic cycle before start, the model bench test failed on lock_cycles (52, expected 46 within 4), because it assumed the release 28 reference cycles after reset release. The release now comes at 32, so the expectation is 48 within 4, as the test's own comment (lock three to five logic cycles after the release) gives.

**Fault patch offset.** The band-search fault patch still applied, but one line off, once the fill state moved the decision branch down a line. Its hunk header now follows the sequencer, and the fault is still caught by the logic bench (88 failures on a copy).

## Loop under cuatro_ctrl

**Logic outputs missing from the operating point.** The loop deck starts from its operating point, but d_cosim's outputs reach the circuit only after their delay, so the operating point saw hold and every band pin at 0. The deck's .ic now puts hold, t1, t2 and t3 at the logic's reset levels, so the pins dip for about 20 ps at the start while the line is quiet.

**No reset edge under Verilator.** Every flop starts at 0, and a reset that is low from the start gives no edge, so the logic's synchronised reset never fell and its outputs stayed at 0 until the first clock. The loop's d_cosim wrapper starts the synchroniser released and drops its own reset in the first evaluation.

**A comment read as a pragma.** A comment in the wrapper that began with the tool's name made vlnggen stop with BADVLTPRAGMA. It was reworded.

**Release after ph0's edge 4 at ss.** At ss start rose 3.443 ns into the 1200 MHz run, after ph0's edge 4, so 19 cycles came before the window's end, not 20, and the schedule check failed. The check now accepts the count or one fewer.

## Pump bias fault and the slow-tail fit

**The fault turned into a crash.** With the pump bias slip planted (Icp halved), the pump step deck's zero-error charge after a Vc step no longer fell as a geometric series (at tt it rose from 0.0083 to 0.0092 fC before decaying, 26% off the fit), pump-step refused it, the pump bench stopped, and the model bench gave no g at tt and ss, so the sign-off counted no catch (CI run of commit de0e0a2). The whole pump bench now goes on without the tail figures when the fit refuses them (its loop part still stops, since the comparison needs them), and the model bench then prints its gains and withholds lock_cycles and relock_cycles with a failed check, so those rows have no value and fail.

## Charge tables in the model

**A sign check that refused measured tables.** The model's reader first required every row with a positive error to put charge in and every negative one to take it out. The pump bench's masking-mode table at tt holds −0.0008 fC at +2 to +6 ps, the leakage inside the dead zone, so the model bench refused its own corner's tables. The reader now checks the sign at the table's two ends only, and the wrong-sign test case (both ends swapped) is still refused.

## Logic bench on the circuit's equations

**Checks written for the older pump.** Once the logic bench closed its loops on the charge tables, ph8 ended 4.0 ps from ph0 at tt and 600 MHz and 2.1 ps at 900 MHz, the static error that the pump's charge leaves, and the check of 2 ps at the end and the relock count against zero failed. The bench now holds ph8 to the specification's static phase error of 10 ps, checks that it stays within 2 ps of itself over the last 64 edges, and counts the relock to within 2 ps of the final phase, as the model bench does.

**A synthetic line with a real pump.** The even line (ln D falling 0.9/V in every band) was sized for a pump of about 100 µA, while the tt charge tables carry about 20 µA, so its g fell to about 0.1 and its cold starts took 68 to 92 reference cycles. It now takes the synthetic charge tables of the model bench's tests (130 µA times the charge ratios), which give it a g of about 0.39.

**A line table that stops short of the window.** The model bench's line table runs from vsearch down past each band's slowest lock point, so no band reached far enough for the band write to find a band two away that holds the same period. The logic bench keeps the dline bench's tables over the whole window (CI run of commit 96e42a3, the same line), and takes the rest from this revision's block runs.

## Phase spacing under mismatch

**A seed with no complete falling chain.** In the clean-clone CI run of commit c565db8 the spacing bench measured seeds 1 to 9 on this revision's line (11.17 to 28.71 ps), and then stopped on seed 10, which relocked at 0.3966 V, under the nominal 0.4646 V, in two steps: cuatro_measure spacing found no complete falling chain through every tap in its measured run. Read from that run's waveforms afterwards: its rising chain was locked (832.4 ps), but its falling edge took 923.7 ps from ph0's first fall (577.8 ps) to ph8's (1501.9 ps), about 91 ps longer, so the second falling chain, from ph0's fall at 1411.6 ps, would end near 2335 ps, past the run's stop at 2294 ps. The stop is set from the nominal line's fall plus 1.0625 periods and 30 ps, which leaves room for about 82 ps of difference between a seed's falling and rising flights. Such a seed also carries a large falling-edge spacing error on this line. Not mended in this revision: the stop must follow each seed's own falling flight before the row can have a value.

**Seeds measured off lock.** The first spacing bench ran every seed at the nominal lock Vc. The offsets of dl_bias move every stage's bias together, so the seeds' lines ran 629 to 1187 ps from ph0 to ph8 against a period of 833 ps (ss, present line, seeds 1 to 16), and the spacing measurement refused their chains, since ph8 no longer landed one period after ph0. A line in the loop relocks Vc, so the bench now relocks every seed: a flight from rest at the nominal lock Vc and the nominal log-slope give the seed's own lock Vc, and the seed's run must hold its running flight within 1% of T or take a second step.

**Longer starving devices.** Starving devices at 80 nm (four 2-fin parts of pmos and four 1-fin parts of nmos, dl_bias's copies likewise) cut a part's share of a 10 mV offset to 1.1% of the stage delay, against 6.8% for the single 16-fin pmos. The line then ran 22% slower at the same Vc (126.7 against 104.1 ps a stage at ss, band 0, 0.4645 V, hand-run front of the line), because the longer devices leave the starved stack less headroom at 0.665 V, and band 0 at vsearch at ss would have come to about 840 ps by that ratio, past the 833 ps that 1200 MHz needs. The line keeps 40 nm parts at twice the old density (7% slower at the same Vc).

**Ideal band capacitors sized for equal steps at tt.** The kit's gate capacitors behind the band switches run the other way from the ideal ones over the corners: the first band's pair averaged 4.8 fF at tt, 3.9 fF at ss and 6.3 fF at ff over a full swing (hand-run ramp deck), where an ideal capacitor takes 1.15 at ss and 0.85 at ff. Ideal capacitors that keep the steps at tt would have put ff's 600 MHz lock point in band 3 about 5 mV under the lock floor and left ss about 12 mV over it (estimate from each corner's band delays at vsearch and a log-slope of 5.3 to 5.5 per volt, which gives the committed margins within 2 mV). The three capacitors are sized for the three corners' lock floor margins together instead.

**Relock steps on the nominal log-slope.** The first relock step of each seed takes the nominal line's log-slope between its two lock runs (4.0 per volt at 0.48 V, ss, new line). Seeds whose dl_bias offsets slow the line lock high in Vc, where the log-slope is flatter, so the step overshot: 14 of 20 seeds came out 1.0 to 9.6% fast (752.9 to 825 ps against 833.3 ps). A second step on the same slope brought every one of them within 0.7% in that run, but with no margin in the argument, so the bench now takes each later step as a secant on the seed's own points, and stops a seed after three.

**A band capacitor fault that stopped the dline bench.** With the third band capacitor planted at ten times its value on a copy of the tree, the dline bench at tt stopped in its line table: band 3's short-deck flight at vsearch starts after a falling edge led by half the flight that band 2 and a step of 1.55 predict (0.84 ns), the front cell and stages had not fallen by then, the deck's stop on ph2 fired on the old high level, and no edge was measured. So the slip ended the bench instead of moving band_overlap. A slip big enough to move that row would also put a lock point under the comparator's floor at ff, where the bench stops as well (estimate). The fault is not planted in the sign-off until the dline bench prints the floor margin and goes on, and times its flights for any band step.
