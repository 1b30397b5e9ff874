# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic at tt unless a corner is named, and come from the block's own bench or a hand-run deck.

## Delay line

**Band capacitors that broke the operating point.** The first band capacitors were pmos devices with source, drain and body tied to the band bit. Gmin and source stepping failed with singular-matrix warnings on their internal nodes, and with uic and a supply ramp the transients crawled or stopped. An nmos gate capacitor behind a switch converged but gave steps of only 1.09, because the switch passes no more than about 0.45 V, where that gate is barely inverted. Each band capacitor is now a switch onto the gates of a long dummy inverter (l = 200 nm), with a one-fin pmos that parks the idle gate node at vdd, so that no device has its source and drain on one net. The bands at vsearch then measured 595, 780, 1010 and 1304 ps at tt (steps of 1.31, 1.30 and 1.29; hand-run line decks, schematic).

**Drivers at the IP's pins.** With the reference from a kit INVx2 and the controls from kit BUFx2 cells, ngspice crawled (over three minutes for 2 ns) or stopped within the first edges, often with exit code 0 and no error line, so a run could end short without a word. An inverter of the INVx2's own devices without the cell's extracted wiring did no better on the reference pin. The benches now feed the reference from a source with 15 ps edges through 150 ohm, with 1 fF for its route, and every control through 1 kohm with a 15 ps edge. The always-on pass gate at ref_buf's input, on which the solver failed most often, became an 8 kohm resistor that matches the delay of the true side's first inverter (refp to refn skew 0.10 ps at tt, clockout bench).

**Integration method and solver.** Even with the operating point solved, runs stopped with a time step too small under trap, under gear with the sparse solver at a 5 ps maximum step, and under gear with KLU, in some runs with no message but "run simulation(s) aborted" and exit code 0. The nodes named were ref, the lvl control and a driver's drain, all at the pins. Which setting failed changed from deck to deck, so every bench deck now runs under a list of solver settings in turn (trap with KLU first, then gear with KLU and looser gmin and abstol, then gear with the sparse solver, each with reltol = 1e-4 and a 1 Gohm shunt on each node) and fails only when all of them fail. Each failed attempt keeps its log, and each bench checks from its waveform file that the run reached its end time. This is not yet enough for the whole loop: at tt it stopped under all three settings. Two hand runs of the same tt loop deck to 7 ns, one with the reference fed through 1 mohm in place of 150 ohm and one with ref_buf's resistor match shorted, both ran past the 5.1 ns where trap with KLU had stopped, which points at the reference pin and its RC. That is the first lead for the next revision.

**Operating point of the whole loop.** Gmin stepping, source stepping and the transient fallback all failed on the whole loop, which holds TSPC flops, latches and high-impedance bias nodes. The loop deck starts with uic and ramps both supplies from zero over 200 ps, and releases the loop only after twelve reference cycles, by which time vc_preset has pulled vc to vsearch and cp_ref has settled.

**vbp collapse in dl_bias.** With a one-fin pmos diode, vbp fell to 0.07 V and its replica went into triode. vbp is now taken through an nmos replica into a two-fin diode, and the cell's starving pmos devices have six fins.

## Clock outputs

**refp and refn skew.** With a symmetric 2/2-fin pass gate, refn ran up to 1.5 ps ahead of refp, mostly on its falling edge. A 2-fin nmos with a 1-fin pmos in the pass gate brought the skew to 0.1 ps. The pass gate later gave way to an 8 kohm resistor of the same skew (see the drivers at the pins).

**x4 duty.** The end of each x4 pulse was faster than its start through the rotated NAND4 stacks, giving 49.4% duty and 1.3 ps of edge spacing error (2.3 ps at ss). Nine pmos fins in out_buf's last stage, against eight, gave 49.98% and 0.04 ps.

## Detector and samplers

**PFD reset delay.** Two delay inverters in the reset path gave 50 ps at tt and 45 ps at ss, over the 40 ps allowed. They were removed, and slvt clear devices with a four-fin reset driver gave 26.9 ps at tt and 38.1 ps at ss.

**Late PFD pulse shrank.** UP and DN edges of about 20 ps let the later pulse miss the rail before reset, so UP minus DN was 1.28 times the phase error near zero. Four-fin evaluate stacks and output inverters brought the gain to 1.05 to 1.08.

**Kit flip-flops in retime.** With about twenty kit flip-flops the operating point did not converge in 400 s and the transient ran at 150 s per simulated ns. retime was rewritten with hand-drawn TSPC first stages and static second stages, which run at about 10 s per ns.

**TSPC output dip.** A TSPC flop's output dips at each clock edge while it holds a 1, which would clock the sign sampler by mistake or chop start_r. Every flop whose output leaves retime or clocks another flop is static, and the second stages are clocked on the falling edge of ph0.

**Window centred late.** The TSPC sampler decides 3 to 6 ps after its clock edge, which moved the lock window late by that much. The early-edge data chain has four more stages than the late-edge chain to centre it again.

## Charge pump

**Bias amplifiers starved at vdd/2.** With the clamp inputs at vref, the error pairs' tails had under 0.1 V, so Iup fell to 60 uA at vc = 0.2 V and Idn to 50 uA at 0.5 V. The pairs were widened into weak inversion, and the sink generator clamps at the iref level.

**Low-gain error amplifier.** A diode-loaded amplifier in the bias generators had a gain near one, so vbp_cp moved only 20 mV over the window and Iup fell 22% at 0.58 V. Both generators now use mirror-loaded amplifiers with a dominant pole.

**Short pulses swallowed.** An extra inverter in front of the off switch and a three-high AOI driving cp_core ate pulses under 10 to 16 ps. The off switch now takes the port level and the AOI drives two light inverters. The dead zone in the s-high mode is still 12 ps at tt.

**Preset too slow.** The 140 kohm string of vref_gen left about 27 kohm behind vsearch, a time constant near 7 ns on the loop capacitor. The string is now about 17.5 kohm, and the preset takes six reference cycles at tt.

## Benches

**start and hold swapped in the loop deck.** The loop deck first gave start and hold the opposite levels, so the detector ran from power-up with vc free and the preset closed at the intended release. The runs stalled at that moment. The levels were corrected (start low and hold high until the release), and the deck now checks from the waveform that the release happened.

**Decks ran twice.** ngspice in batch mode with run in a .control block simulated the deck twice. Every .control block now ends with quit.
