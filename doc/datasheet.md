# cuatro-delay datasheet

cuatro-delay locks an eight-stage delay line to one period of a 600 to 1200 MHz reference and gives eight phases spaced by T/8, with a x4 clock built from them. This revision is pre-layout. Every figure here comes from the schematic in ngspice (ASAP7 BSIM-CMG models, 0.15 fF on every local net) unless it says otherwise, and names the bench and corner that made it. Figures of the C++ loop model are named as such.

## Operation

At power-up the reference runs through the line with Vc held at vsearch by vc_preset and the detector held in reset. vref_gen's resistor string sets vsearch at 0.76 vdd (0.532, 0.506 and 0.558 V at tt, ss and ff) and Vref at vdd/2. The control logic picks the band by a binary search of races through the empty line, then fills the line for a logic cycle and releases the loop. retime samples start on a ph0 falling edge and passes it to the PFD on the next ph0 rising edge, so the detector is released 51.3, 71.9 and 38.4 ps after that edge at tt, ss and ff (retime bench). The first comparison then takes the ph8 edge launched with that ph0 edge for any line delay between the release delay and T. Later comparisons pair the right edges only while the line delay exceeds T/2 plus the detector's reset time (21.8 ps at tt and 30.3 ps at ss, the zero-error width of UP in the pump path deck), because pfd's state nodes precharge while their input is low: a DN flag set by an early ph8 edge is lost when ph8 falls before the next ph0 edge, and from then on each ph0 edge is paired with its own ph8 edge. So the loop pulls in only from a release above that delay, and the search keeps a band that delays more than it at vsearch (by 87.1 to 181.6 ps at the worst frequency of each corner, dline bench). vsearch sits on the fast side of every band, so the loop approaches lock from a line that is too fast and pulls Vc down.

A search race is one rising edge through the empty line. Stage 1 has a head and a foot for each half, like every stage, and dl_gate drives its four gates from run_r and lvl_r. With run low and lvl low stage 1 holds ph1 low whatever ph0 does. With lvl high it is armed, and the next ph0 rising edge passes it through its own starved path, after which ph1 stays high, so the race enters the line exactly where a running edge does. retime changes run_r and lvl_r about 50 ps after a ph0 falling edge, while ph0 is low, so arming and disarming make no edge, and sign's sampler is clocked by ph0 gated by a window that holds only the ph0 edge one period after the launch. sign = 1 means that ph8 rose before that edge, within 1.6 ps at every corner (retime bench).

The band is a two-bit code sent as a thermometer (t1, t2, t3). Each bit switches a capacitor onto both outputs of every stage, and each band is 1.45 to 1.61 times slower than the one before at vsearch (dline bench, tt, ss and ff). The ladder is placed so that every frequency from 600 to 1200 MHz at every corner finds a band whose lock point lies 91 to 168 mV above Vref, including the lowest lock point of each band, where the search hands over to the next. There cp_cmp's output selects the delayed mode of the pump, which has no dead zone. The least margin of a lock point over Vref plus half the comparator's hysteresis plus three sigma of its offset, at the bands that the races pick, is 20.9, 22.2 and 19.3 mV at tt, ss and ff (dline bench). The masking mode, with its dead zone, acts only in transients with Vc under Vref.

The pump's current is Icp = N·Cref·Vref·fref, with N set by the core's 22 fins against the replica's 20 (Icp/Iref of 1.13 to 1.15 on the pump bench). A two-section RC filter between cp_ref's diode and the bias copies removes the servo's ripple at fref, which otherwise put the pulse current 20 to 40% under the held current at tt and ff. The loop gain per cycle at lock, g = r·Icp·D·|d ln D/dVc|/C with r the pump's charge per ps of error against Icp, therefore follows the line's log-slope and the pump's ratio r, which the pump bench measures at 600 and 1200 MHz.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, 600 to 1200 MHz |
| en | in | enables the bias string and the pump reference |
| rst_n | in | resets div4, low active |
| start | in | releases the detector (retimed inside) |
| hold | in | holds Vc at vsearch |
| run, lvl | in | stage 1 gate for the search race (retimed to ph0's falling edge inside) |
| t1, t2, t3 | in | band code, thermometer |
| freeze | in | holds the pump's steering mode (lock) |
| ph0 to ph7 | out | the eight phases, ph8 the line's end |
| x4 | out | x4 clock |
| clk_div | out | reference divided by four, for the logic |
| sign, win_in, win_out, harm | out | search and lock samples from retime |
| vc | analog | control voltage on the loop capacitor |

## Results

| Row | Limit | tt | ss | ff | Worst margin | Source |
|---|---|---|---|---|---|---|
| lowest reference | at most 600 MHz | 153.9 MHz | 109.2 MHz | 201.2 MHz | 399 MHz | dline bench, schematic |
| highest reference | at least 1200 MHz | 2659 MHz | 1699 MHz | 4220 MHz | 499 MHz | dline bench, schematic |
| least band overlap | at least 10% | 85.0% | 85.3% | 82.7% | 72.7 points | dline bench, schematic |
| g_min | at least 0.25 | 0.3187 | 0.3020 | 0.2766 | 0.0266 | model bench (model on the corner's block tables) |
| g_max | at most 0.6 | 0.4791 | 0.5250 | 0.4509 | 0.0750 | model bench |
| cold start to the lock flag | at most 64 cycles | 48 | 48 | 52 | 12 cycles | model bench |
| cold start, stretch | at most 40 cycles | 48 | 48 | 52 | missed by 12 | model bench |
| relock after a 2% step | at most 12 cycles | 7 | 5 | 8 | 4 cycles | model bench |
| loop settles within 2 ps, tt | at most 32 cycles | 10 | | | 22 cycles | loop bench, schematic |
| loop settles within 2 ps, every corner | at most 32 cycles | 10 | 10 | 13 | 19 cycles | loop bench, schematic |
| delay error removed from release | at least 40 ps | 108.9 ps | 146.9 ps | 83.3 ps | 43.3 ps | loop bench, schematic |
| static phase error | at most 10 ps | 2.18 ps | 2.32 ps | 4.60 ps | 5.40 ps | loop bench, schematic |
| ripple of ph8, peak to peak | at most 3 ps | 0.126 ps | 0.248 ps | 0.174 ps | 2.75 ps | loop bench, schematic |
| power at 1200 MHz, tt | at most 12 mW | 0.666 mW | | | 11.3 mW | loop bench, schematic |
| model against transistor loop | at most 20% | 14.26% | 11.06% | 23.16% | missed by 3.16 points at ff | loop bench, schematic against the model |
| phase spacing under mismatch, ss | at most 15 ps (8 ps stretch) | | no value: seed 10 stopped the bench, seeds 1 to 9 up to 28.71 ps | | missed | spacing bench, schematic |
| random jitter at x4 | at most 5 ps | not built | | | | jitter bench not built |
| logic bench failed checks | 0 | 0 | | | | logic bench (model with Verilated logic) |
| unreachable reference flagged | 1 | 1 | | | | logic bench |
| unknown outputs after reset | 0 | 0 | | | | Icarus reset test |
| flow violations, setup and hold slack | 0, at least 0 ps, at least 0 ps | not built | | | | flow script not built |

Every figure of this table comes from the CI run of commit c565db8 on a clean clone (`bash .ci/run` on 8 cores): 16 of 22 rows met, and SIGNOFF OPEN with both faults caught. Each loop figure is the worse of the 600 and 1200 MHz runs at its corner. The rows not met and the parts not built stand in signoff/pending with their reasons.

## Loop on transistors

The loop bench (bench/loop.cir through bench/loop.sh, every analog block as its schematic, 0.15 fF on every local net) runs the corner's whole loop at 1200 and at 600 MHz, two ngspice runs side by side, with cuatro_ctrl in each deck through d_cosim (tb/cuatro_loop_cosim.v). Each run first settles cp_ref alone at its frequency (bench/cpref_preset.cir: the reference through ref_buf with the front cell, div4 and cp_ref on its outputs, and the pump's bias blocks on iref with Vc held at vsearch), for 14 periods at 600 MHz and 22 at 1200 MHz. The loop deck then starts from its operating point with the logic's reset levels on its pins (hold high, band 2, run and lvl low), retime's launch, window and sign flops at their reset levels, and cp_ref's servo and filter nodes at the levels that the preset run left. The logic's reset runs on two pulses of a bench clock in the first 150 ps, and the wrapper then hands the logic's clock to clk_div through a latch that switches only while both clocks are low. No register is written, so from there the logic acts as in the product: it launches band 2's race on clk_div's first edge, decides it on the next, races band 3 or band 1 and decides that, raises run with hold still high so that the line fills, and raises start and drops hold a logic cycle later, 20 reference cycles in. lock drives freeze. The bench reads the band that the search kept from t1 to t3 at the release, and checks that retime launched exactly two races before it, that start rises once, that retime releases the detector once after it and that cal_fail stays low. A run whose lock flag does not rise after the release and hold to the end gives no settle_cycles and no start_error_ps, so lock_corners and lock_pull_in fail on the missing figure. The run ends with an eight-cycle window, two periods of clk_div, over which static phase, ripple and power are taken. At 1200 MHz the reference then takes a phase step of T/20, every later edge moving by the same amount, and the run goes on for 14 cycles, whose last two must lie within 2 ps of the phase before the step. The reference comes from a PWL source through 150 ohm with 15 ps edges, and every logic output reaches its pin through 1 kohm with a 15 ps edge. Both runs take a 1 ps maximum step, since a 2 ps step moved the ripple by 0.12 ps at ff and 1200 MHz (doc/attempts/loop_cpu-1.md). Each figure is printed as the worse of the two runs, with each frequency's own figure beside it.

Once the 1200 MHz run has ended, while the 600 MHz run goes on, the bench fits the model at its corner from its own block runs (bench/loop_fit.sh): the band that the 1200 MHz run's search kept, in short-deck flights 15 mV apart from vsearch down past its lock point, the pump bench's short run (cp_ref, the delayed-mode charge sweep and the Vc step deck at 1200 MHz, bench/pump.sh loop), and dl_bias's step at the band's lock point (bench/bias_step.sh). step_bench then runs the model from its own settled state in the same band through the same step and prints both responses cycle by cycle, each against its own phase before the step, and model_error_pct, the largest difference of the two as a share of the transistor loop's first correction. The pump's short run measures no current against Vc, so the comparison holds the charge table at its own Vc of 0.50 V, within 36 mV of every 1200 MHz lock point.

| Figure | tt 600 | tt 1200 | ss 600 | ss 1200 | ff 600 | ff 1200 | Limit |
|---|---|---|---|---|---|---|---|
| band | 3 | 1 | 2 | 0 | 3 | 2 | |
| delay error at release | 108.9 ps | 151.0 ps | 187.3 ps | 146.9 ps | 483.9 ps | 83.3 ps | at least 40 ps |
| cycles from release to within 2 ps of the final phase | 9 | 10 | 10 | 9 | 13 | 9 | at most 32 |
| static phase error, mean of the last 8 cycles | 2.18 ps | 0.93 ps | 0.04 ps | 2.32 ps | 4.60 ps | 1.30 ps | at most 10 ps |
| ripple of ph8 against ph0, last 8 cycles, peak to peak | 0.049 ps | 0.126 ps | 0.026 ps | 0.248 ps | 0.174 ps | 0.081 ps | at most 3 ps |
| power of the IP | 0.596 mW | 0.666 mW | 0.432 mW | 0.505 mW | 0.771 mW | 1.017 mW | at most 12 mW at tt and 1200 MHz |
| reference cycles from the release to the lock flag | 16 | 16 | 16 | 15 | 20 | 16 | |
| model_error_pct on the phase step | | 14.26 | | 11.06 | | 23.16 | at most 20 |
| CPU of the loop deck | 2638 s | 2048 s | 2618 s | 2021 s | 2564 s | 2065 s | |

These come from the loop bench in the clean-clone CI run of commit c565db8, whose transistor figures repeat those of the CI run of commit de0e0a2 to the digits given. The error at release is the first comparison after the release, with Vc a few millivolts short of vsearch. The loop approaches lock from one side. Every lock point lies above Vref, so the pump runs in the delayed mode, where both switches conduct for the reset pulse in every cycle and there is no dead zone. The static error there is the sum of the pump's mismatch over the reset pulse, the detector's input asymmetry and the load difference of ph0 and ph8. doc/plots/lock_tt.png shows ph8 against ph0 and Vc over a tt run at 1200 MHz (bench/plot_lock.py, which `make plots` runs on the last `make loop`); it was drawn on the circuits before the re-placed ladder and has not been redrawn.

## Delay line

| Corner | Bands 0 to 3 at vsearch | Lowest reference | Highest reference | Least overlap | Least fast-side margin |
|---|---|---|---|---|---|
| tt | 456, 684, 1036, 1556 ps | 153.3 MHz | 2623 MHz | 84.8% | 16.4% |
| ss | 697, 1010, 1486, 2183 ps | 108.7 MHz | 1670 MHz | 85.1% | 14.0% |
| ff | 289, 462, 745, 1164 ps | 200.2 MHz | 4158 MHz | 82.5% | 16.7% |

| Corner | 600 MHz | 750 MHz | 900 MHz | 1200 MHz |
|---|---|---|---|---|
| tt | band 2, 0.449 V | band 2, 0.485 V | band 1, 0.446 V | band 1, 0.493 V |
| ss | band 2, 0.484 V | band 1, 0.453 V | band 1, 0.487 V | band 0, 0.468 V |
| ff | band 3, 0.491 V | band 3, 0.531 V | band 2, 0.484 V | band 2, 0.536 V |

| Corner | Lowest lock point of each band in use (frequency, Vc) | cp_cmp trips, hysteresis | Offset sigma | Lock floor | Least margin | Least margin of the kept band's delay at vsearch over T/2 |
|---|---|---|---|---|---|---|
| tt | band 1 at 882 MHz, 0.443 V; band 2 at 600 MHz, 0.449 V | 0.329 / 0.371 V, 42.0 mV | 17.0 mV | 0.422 V | 20.9 mV | 117.0 ps, 10.3% of T (band 1 at 882 MHz) |
| ss | band 0 at 971 MHz, 0.428 V; band 1 at 632 MHz, 0.424 V; band 2 at 600 MHz, 0.484 V | 0.315 / 0.351 V, 36.5 mV | 16.7 mV | 0.402 V | 22.2 mV | 181.6 ps, 17.6% of T (band 0 at 971 MHz) |
| ff | band 2 at 761 MHz, 0.458 V; band 3 at 600 MHz, 0.491 V | 0.347 / 0.388 V, 41.0 mV | 17.1 mV | 0.439 V | 19.3 mV | 87.1 ps, 6.6% of T (band 2 at 761 MHz) |

All three tables come from the dline bench at each corner on this revision's line (`signoff sim signoff/cuatro.toml dline --corner C`, schematic). The first gives each band's delay at vsearch, the range of the window's ends (Vc from 0.12 V to vdd − 0.12 V) and the fast-side margin, the distance from a band's delay at vsearch to its fastest delay, which must exceed the 2% relock step. The second gives the band that the search's races pick and its lock Vc on the running line. The third gives, for each band in use, the slowest period it holds before the races hand over to the next band, where its lock point lies lowest, the comparator against which those lock points are judged, and the least margin of the kept band's delay at vsearch over half the period, which the loop needs to pull in (see Operation).

The bench times single flights. A short deck of the line's front (bench/line_chain.cir: ref_buf, the front cell and stages 1 to 3 on the line's own bias, each phase loaded as in vcdl, with edge_comb and out_buf) gives four times its flight from ph0 to ph2 for every row: each band at vsearch and at vhigh, in 40 mV steps from vsearch down past its slowest lock point by 5%, and at vlow. Each of those flights starts after a falling edge at half its expected flight, as in a line locked at that period, because a flight from rest runs 5 to 11% slow in bands 1 to 3 (doc/failures.md). The whole line gives band 0 at vlow, vsearch and vhigh, where its flight does not depend on the edge before, and the short deck agrees with it within 0.33%, 0.30% and 0.47% at tt, ss and ff (worst of the three points). The bench fails beyond 1%. Lock points come from the table in ln D.

The comparator's trips come from DC sweeps of cp_cmp with Vref from vref_gen. Its offset is the root sum of squares of each of its 15 devices' share at 10 mV sigma of threshold, each taken from a sweep with that device's delvtrand moved, not from seeded runs. The bench fails when a lock point lies under Vref plus half the hysteresis plus three sigma of the offset, the lock floor in the third table.

The line's power is no longer printed by this bench, which holds no running line. The loop bench's power covers the whole IP. doc/plots/tuning.png shows the delay against Vc of every band at the three corners on a log scale, drawn by bench/plot_tuning.py (`make tuning`) from the tables in tests/cases of the revision before the re-placed ladder. It has not been redrawn from the present tables, because matplotlib is not installed on the machine that made this revision.

### Band search

The search's races run through a line that is at rest (band 2, the first trial) or has been quiet for a logic cycle (band 3 or band 1, the second), and each is launched by the ph0 rising edge after lvl_r rises, through stage 1's own starved path. A short race deck (bench/race_chain.cir, on the short deck of the line's front with dl_gate) times them as cuatro_ctrl and retime launch them: the logic's edges every four periods, lvl at a logic edge plus 60 ps, taken by the first ph0 rising edge at least 20 ps later, lvl_r 50 ps after the next ph0 falling edge, and the second race's band switched at its logic edge. It runs at vsearch at the logic timing of 600 and 1200 MHz, four times its flight from the launching ph0 edge to ph2, and checks that ph1 stays low while stage 1 is quiet and that each race passes one edge. The dline and model benches run it at their corner, and cuatro_measure dline takes the picks from its flights by the binary search of the logic and each lock point from the running line's table.

| Race flight at vsearch (race deck, schematic), 1200 / 600 MHz logic timing | tt | ss | ff |
|---|---|---|---|
| band 2 from rest | 1130.1 / 1138.6 ps | 1575.8 / 1582.2 ps | 820.2 / 825.4 ps |
| band 3 after a quiet logic cycle | 1693.0 / 1711.1 ps | 2304.5 / 2316.5 ps | 1306.3 / 1321.0 ps |
| band 1 after a quiet logic cycle | 705.2 / 712.1 ps | 1025.8 / 1044.9 ps | 482.0 / 484.9 ps |
| against the running line at vsearch, bands 1, 2 and 3 | +3.2 to +9.9% | +1.6 to +6.5% | +4.4 to +13.5% |
| frequency at which each band's race equals the period, bands 1, 2 and 3 | 1418, 882, 584 MHz | 971, 632, 432 MHz | 2075, 1219, 761 MHz |
| bands that the races pick from 600 to 1200 MHz | band 2 to 882 MHz, band 1 above | band 2 to 632 MHz, band 1 to 971 MHz, band 0 above | band 3 to 761 MHz, band 2 above |

These come from the dline bench at each corner on this revision (schematic). A flight from rest runs slower than a running one in bands 1 to 3 because the band capacitor behind each falling output creeps towards the rail while the line idles, so near a boundary the races keep the next faster band: at tt they keep band 2 at 600 MHz and band 1 at 900 MHz, where the running line would hold band 3 and band 2. The lock points at their picks lie 19.3 to 22.2 mV over the lock floor, and the kept band delays 87.1 to 181.6 ps more than half the period at vsearch (third table above). Stage 1 sees ph0 at its inputs through the quiet cycle while stages 2 to 8 meet a line that the race before left at rest, so the deck takes the flight of stages 1 and 2 once and that of stages 3 and 4, loaded by stage 5, three times. `make race` times the same races through the whole line with retime and div4, as cuatro_ctrl launches them (bench/race.cir), and at tt its flights lie within 0.6% of the race deck's: 1136.5, 1700.1 and 704.4 ps in bands 2, 3 and 1 at the 1200 MHz logic timing and 1137.9, 1717.8 and 712.1 ps at the 600 MHz one (make race at tt against the dline bench's race deck at tt, this revision). retime's sampler flips within 1.6 ps of T at every corner, earlier or later with the previous sign (retime bench), and the model adds the mean of its offsets to each race.

## Phase spacing

The spacing bench (bench/spacing.sh with bench/spacing.cir) runs the whole line (vcdl with dl_bias and every phase load) at ss and 1200 MHz. Nominal runs find the band that the running flights at vsearch pick and that band's lock Vc. For each of seeds 1 to 20, cuatro_measure mismatch writes the line's netlist with one copy of each placed cell for each instance and its own delvtrand on every transistor, drawn with 10 mV sigma by the tool's own generator from the seed. Each seed is then relocked by secant steps on its own running flights (three at most, within 1% of T), because the offsets of dl_bias alone move the whole line's delay by 15 to 69%, and one rising and one falling chain are taken after a period of running. Spacing is the worst over taps 1 to 7 and both edges of |t_k − t_0 − k(t_8 − t_0)/8| (cuatro_measure spacing), and the bench prints the worst seed and the systematic part with no mismatch.

| Figure (spacing bench, ss, 1200 MHz, schematic) | this revision's line, clean-clone CI run of commit c565db8 | split line of attempt 2 |
|---|---|---|
| band and lock Vc of the nominal line | band 0, 0.4646 V | band 0, 0.4810 V |
| spacing with no mismatch | 3.03 ps | 2.52 ps |
| seeds measured | 1 to 9 (seed 10 stopped the bench) | 1 to 20 |
| worst seed | 28.71 ps (seed 8) | 12.43 ps (seed 8) |
| seeds over 15 ps | 7 of 9 | none |
| seeds' lock Vc | 0.401 to 0.543 V | 0.423 to 0.552 V |

This revision's line writes each starving device as one instance, so one 10 mV offset moves a stage by about 7 ps at ss, and the row is missed. In the CI run seed 10 relocked at 0.3966 V in two steps, and its measured run held no complete falling chain through every tap, so the bench stopped there and the row has no value (doc/failures.md, "A seed with no complete falling chain"). A line with each starving pmos written as eight 1-fin parts and each starving nmos as four 1-fin parts at twice dl_bias's density, with ideal band capacitors of 3.5, 5.6 and 10.8 fF times cscale behind the switches, gave 12.43 ps worst of 20 seeds (seed 8) with 2.52 ps systematic (spacing bench at ss, commit 1c62a87's line, schematic) and kept range_low, range_high, band_overlap and the lock floor at tt, ss and ff. It is not in this revision, because its flatter log-slope near the lock points lowers the loop gain under gain_low (model bench on its netlists: g_min 0.2517, 0.2487 and 0.2117 at tt, ss and ff), the loop and kick benches have not run on it, its lock-floor margins fall to 21.5, 15.3 and 16.4 mV, and its loop deck costs 21% more CPU a simulated ns (78.8 against 65.3 s at tt, the two loop decks cut to 8 ns and run side by side). doc/attempts/phase_spacing-1.md and -2.md give both attempts, and doc/attempts/phase_spacing-2.patch the change.

## Charge pump and release

| Figure | tt | ss | ff |
|---|---|---|---|
| detector release after the ph0 rising edge (start_r) | 51.3 ps | 71.9 ps | 38.4 ps |
| Icp at 1200 MHz | 19.63 µA | 21.36 µA | 17.77 µA |
| Iref/(Cref·Vref·fref) at 1200 and 600 MHz | 0.986, 0.995 | 0.983, 1.014 | 0.987, 0.965 |
| worst \|Iup − Idn\| over the window, against Icp | 2.43% | 3.33% | 3.68% |
| charge ratio at 1200 MHz, delayed mode, up / down | 1.017 / 1.090 | 1.042 / 1.280 | 0.960 / 1.016 |
| charge ratio at 1200 MHz, masking mode, up / down | 1.057 / 1.145 | 1.088 / 1.210 | 0.995 / 1.113 |
| charge ratio at 600 MHz, delayed mode, up / down | 1.011 / 1.116 | 1.102 / 1.367 | 0.879 / 0.973 |
| charge ratio at 600 MHz, masking mode, up / down | 1.048 / 1.153 | 1.063 / 1.189 | 0.899 / 1.013 |
| worst single error at 1200 MHz, delayed mode | 51.8% at −4 ps | 110.9% at −4 ps | 37.3% at −4 ps |
| worst single error at 1200 MHz, masking mode | 59.9% at 12 ps | 67.9% at 16 ps | 44.0% at 10 ps |
| dead zone (largest error whose leading switch gets no pulse), masking mode, 1200 / 600 MHz | 10 / 4 ps | 14 / 12 ps | 8 / 4 ps |
| switch pulse at zero error, delayed mode | 28.9 ps | 26.0 ps | 29.2 ps |
| charge lost to the switches' overlap at −192 ps (negative where the charge exceeds Icp times the error) | −0.8% | −4.7% | 2.4% |
| cycles to preset Vc | 6 | 8 | 4 |
| cycles to settle cp_ref, 1200 / 600 MHz | 12 / 7 | 10 / 10 | 9 / 6 |

The charge ratio is the charge per ps of error against Icp, fitted over errors of 0 to 40 ps of either sign, in the delayed mode (Vc 0.50 V) and in the masking mode beyond its dead zone (Vc 0.20 V). At 600 MHz it is taken against Icp scaled by cp_ref's current at 600 MHz. The worst single error is the largest deviation of one error's charge per ps from Icp. Every figure comes from the pump bench inside the model bench at each corner of the CI run of commit 02fe124 (schematic), and the release from the retime bench in the same run. The 1200 MHz sweep steps 2 ps up to 16 ps and then takes 20, 28, 40 and 192 ps of either sign, and the 600 MHz sweep takes 4, 12, 20 and 40 ps, so its dead zone is resolved to those steps only. The drivers of every pump deck are bare devices at the kit's INVx2 size with the input pin's extracted capacitance. Against the kit cells they moved the delayed-mode ratios at tt by 0.1% (hand-run decks). cp_ref runs alone from enable at each frequency, and its end state presets the sweeps and the current window.

The delayed mode's slopes lie within 10% of Icp at tt and ff at 1200 MHz. DN's slope is 1.12 at tt and 600 MHz and 1.28 and 1.37 at ss at 1200 and 600 MHz, and UP's is 0.88 at ff and 600 MHz. The single errors of −4 ps lose about 2.5 ps of UP whenever DN leads, from a node of dnb loading gupb in cp_steer, which is not repaired in this revision (a repair that holds every delayed-mode slope within 10% on the pump bench at 1200 MHz is recorded in doc/attempts/pump_charge_slope-5.md). The masking mode keeps its dead zone and passes pulses as narrow as the error (landing review L6, open).

The charge's timing and the pump's slow tail come from two more runs of the pump bench. Each row of the charge table also gives the centroid in time of that error's charge less the zero-error cycle's, from the later of the two detector edges (the pump deck's source edges, 15 ps, through bench inverters). A step deck (bench/pump_step.cir) holds Vc at 0.50 V in the delayed mode at 1200 MHz with zero-error pulses, steps it by +20 mV and back after 20 cycles, and fits the zero-error charge of each cycle after the step, less its settled value at the new level, as a geometric series from the first whole cycle after the step. The cycle that holds the step also carries the charge of the pump's own capacitance at Vc, about −0.0014 fC a mV, which is printed apart.

| Figure (pump bench, loop part, commit 54e6864, schematic) | tt | ss | ff |
|---|---|---|---|
| centroid of the delayed mode's charge at −40 / +40 ps | 58.8 / 3.5 ps | 87.2 / 13.2 ps | 41.9 / −0.3 ps |
| zero-error charge in the first whole cycle after a Vc step, a mV, up / down | −0.00042 / −0.00042 fC | −0.00032 / −0.00040 fC | −0.00050 / −0.00049 fC |
| its decay a cycle, up / down | 0.657 / 0.648 | 0.623 / 0.643 | 0.571 / 0.546 |
| its time constant, up / down | 1985 / 1922 ps | 1760 / 1888 ps | 1486 / 1375 ps |
| worst cycle off the fit, up / down | 4.4 / 5.5% | 4.6 / 13.2% | 0.8 / 4.7% |

The tail is in the bias generators: vbp_cp and vbn_cp settle with the same residual, falling by 0.55 to 0.65 a cycle. At tt it sums to about −0.0012 fC a mV, about 0.1 mV of Vc after a 20 mV move. The settled zero-error charge itself moves by −0.0073 fC over 20 mV at tt, +0.0101 fC at ss and −0.0059 fC at ff, about 0.4 ps of static error at tt, which the model does not carry.

## Bias step

dl_bias drives vbn and vbp for the ten cells of the line. The bias step deck (bench/bias_step.cir through bench/bias_step.sh) holds Vc through 1 Mohm on the loop capacitor, steps it by +10 mV and back with 20 ps charge pulses 500 ps apart, and times vbn and vbp from the midpoint of Vc's step, with the whole line quiet in band 0. The model takes the 63% time of each as a first-order lag.

| Figure (bias step at each corner, commit 4231469, schematic, band 0 at 0.50 V) | tt | ss | ff |
|---|---|---|---|
| vbn's 63% time, up / down | 41.7 / 42.1 ps | 54.3 / 54.9 ps | 33.8 / 34.1 ps |
| vbp's 63% time, up / down | 61.2 / 61.9 ps | 82.4 / 83.4 ps | 48.1 / 48.7 ps |
| settling within 1%, vbn / vbp | 161 / 187 ps | 210 / 248 ps | 132 / 150 ps |
| vbn and vbp steps for +10 mV of Vc | 4.70 / −3.99 mV | 4.70 / −4.43 mV | 4.81 / −3.66 mV |

These come from the bias step alone at each corner, and the same figures from inside the model bench. In band 3 the figures agree within 0.01 ps. At 0.43 and 0.55 V at tt the time constants are 48.4 / 71.8 ps and 38.7 / 56.3 ps, so the loop bench runs the step at the band's own lock point. The gate load of a running line is not measured.

## Other blocks

| Block | Figure | Value | Run |
|---|---|---|---|
| ref_buf | refp to refn skew, worse edge | 0.25 ps tt, 0.17 ps ss, 0.39 ps ff | clockout bench |
| ref_buf | ref to refp delay | 12.4 ps tt, 18.4 ps ss, 8.7 ps ff | clockout bench |
| edge_comb, out_buf | x4 duty | 49.98% tt, 49.87% ss, 49.89% ff | clockout bench, ideal-edged phases |
| edge_comb, out_buf | x4 edge spacing error against T/8 | 0.05 ps tt, 0.27 ps ss, 0.23 ps ff | clockout bench, ideal-edged phases |
| pfd | reset delay t_rst | 26.9 ps tt, 38.1 ps ss, 20.0 ps ff | pfd bench |
| pfd | UP minus DN width against error, gain over ±20 ps | 1.051 tt, 1.084 ss, 1.038 ff | pfd bench |
| retime | narrow window edges against ph0 | −29.1 / +22.4 ps tt, −41.9 / +32.3 ps ss, −21.2 / +16.4 ps ff | retime bench, brackets of at most 3 ps |
| retime | wide window edges against ph0 | −60.4 / +70.9 ps tt, −88.3 / +105.5 ps ss, −43.5 / +50.3 ps ff | retime bench, brackets of at most 3 ps |
| retime | least setup and hold margin of sign, win_in, win_out and harm at clk_div's rising edge, against DFFHQNx1 at its slow corner (55.7 ps setup, 69.3 ps hold) | 212.6 / 459.0 ps, worst over tt, ss, ff at 600 and 1200 MHz | retime bench, 600 MHz from the 1200 MHz run's delays |
| retime | sign at D = 0.4T, 0.9T, 1.2T, 1.6T from the launching ph0 edge | 1, 1, 0, 0, held, at every corner | retime bench |
| retime | sign's flip point less T, after a 0 and after a 1 | −0.5 / +1.5 ps tt, −1.6 / +1.6 ps ss, −0.2 / +1.6 ps ff | retime bench, brackets of 1 ps |
| retime | run_r and lvl_r after a ph0 falling edge | 49.3 and 49.7 ps tt, 69.7 and 70.4 ps ss, 36.5 and 36.8 ps ff | retime bench |
| retime | harm at D = T and 2T | 0 and 1 at every corner | retime bench |
| div4 | output at 1200 MHz in | 300 MHz, duty 50.1 to 50.3% | div4 bench, tt, ss, ff |
| cp_cmp | hysteresis, offset sigma | 42.0 mV, 17.0 mV tt, 36.5 mV, 16.7 mV ss, 41.0 mV, 17.1 mV ff | dline bench |

The retime figures come from the retime bench at each corner on this revision (`signoff sim signoff/cuatro.toml retime --corner C`, schematic), and the cp_cmp figures from the dline bench. The retime bench is one deck at 1200 MHz whose control script places each window test from the flags of the tests before, until every edge lies between two tests no more than 2.85 ps apart, and then brackets sign's flip point after a 0 and after a 1 within 1 ps by races launched every other edge (cuatro_measure retime-sign reads them, and checks that the sampler's clock rose exactly once a race). The search sampler's flop kicks its master as its slave opens, so the flip point moves by 1 to 3 ps with the previous sign. Every test has at least 380 ps of ph8 low before it, because the samplers remember ph8's last falling edge. The 600 MHz margins take that run's flop delays after ph0's fall and clk_div's delay after refp, shifted by the half-period difference, and the earlier bench's own 600 MHz deck matched them within 0.4 ps at tt, ss and ff (hand-run). The clockout, pfd and div4 figures come from earlier runs of the same circuits, which this revision does not change.

## Loop model

The model (model/) is event-driven on the reference edges and follows the circuit's equations. Each launch's ph0 is the reference edge plus the front cell's delay at the bias that the front sees when the reference crosses it, taken from the reference-to-ph0 delay of the same short-deck runs that give the line table (landing review L25). Each launch's flight is the sum of eight stage delays, each an eighth of D(band, V) at the bias the stage sees when the edge is at its middle, where V is the mean of vbn's and vbp's view of Vc, each a first-order lag with dl_bias's measured time constant. Vc steps at the centroid of each comparison's charge, measured from the later of the two detector edges, by that charge on the loop capacitor. The centroids are moved to those of the pump path deck (bench/pump_path.sh), in which the pfd drives the pump from two copies of the line's front in the band in use at the 1200 MHz lock point, so the charge is timed by the detector on the line's own taps rather than by the pump deck's bench inverters. The charge comes from the pump bench's table of charge against error for the steering mode (s high below Vref, as cp_cmp sets it, frozen under lock) at 1200 and 600 MHz, linear in fref between them. Between rows it is interpolated, beyond the table it follows the line through the two end rows of that side, and it is scaled by the pump table's current of the leading switch at Vc against that at the table's own Vc. A step of Vc also shifts the pump's zero-error charge by the pump step deck's charge per mV, which then decays with the bias generators' slow time constant (landing review L24). The flight of an edge is taken at the next reference edge, once the steps that it meets are known; a step that an edge's own comparison makes does not act on that edge. The detector is released as the circuit's is: at the first ph0 edge with start high, plus the retime bench's release delay. After that it follows pfd's edges in time order. A ph0 rising edge sets UP and a ph8 rising edge sets DN, each falling half a period after its rise. A comparison completes when both flags stay high together for the detector's reset time, the zero-error width of UP in the pump path deck, and a flag still alone when its input falls is dropped, its switch having run for as long as it was set. So a release with the line delay under half the period plus the reset time turns every later comparison into an UP pulse as wide as the line delay, as in the circuit. sign, win_in, win_out and harm come from edge times against the retime bench's window edges. The search's races take the race deck's flights at the corner (Band search, under Delay line) plus the retime bench's mean launch error, linear in the period between the 600 and 1200 MHz logic timings. The same equations serve the cold start, the relock, the comparison with the transistor loop and the logic bench.

The model bench (bench/model.sh) makes its line table (bench/line_table.sh, the dline bench's short deck in 20 mV rows from vsearch down past each band's slowest lock point, each flight after a falling edge at half its period), and runs the pump and retime benches, dl_bias's step deck and the race decks at its corner, then build/bin/model_bench, which runs the model with the Verilated logic at 600, 900 and 1200 MHz and either side of every band boundary, each with both 2% steps, and prints each case's mode. It gives g per direction as r·I(Vc)·|d ln D/dVc|/(fpump·C), where r is the pump bench's charge ratio for the mode and direction (the slope of the same charge table over 0 to 40 ps) and I(Vc) the pump table's current scaled to the frequency. r is measured at 600 and 1200 MHz and taken linearly in fref between them, the 600 MHz ratios rescaled by cp_ref's current at the two frequencies, since the model scales the pump table by frequency alone. The log-slope comes from the delay table as a centred difference over 10 mV on a monotone cubic (Fritsch and Carlson) through ln D of each band, not from a measured 10 mV step. It is taken over the part of each band between its delay at vsearch and the slower of the next band's delay at vsearch and 600 MHz.

The loop bench compares the model with the transistors on a 5% phase step at 1200 MHz at every corner (model_agreement), with the model fitted from the same run's block runs. The table gives attempt 7 (doc/attempts/model_agreement-7.md, schematic against the model): at ss and ff the loop bench's runs at 1200 MHz alone (`LOOP_FREQUENCIES=1200 signoff sim signoff/cuatro.toml loop --corner C`, commits 9be8ae2 and aef3700), and at tt the comparison's block runs made by hand on commit 9be8ae2 against the transistor edges of the loop bench's tt run of commit 9d357db, whose transistor deck is the same. Each response is taken against its own phase before the step, in ps (transistors / model).

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | model_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | −41.16 / −41.67 | 15.05 / 12.91 | 11.92 / 13.41 | 6.49 / 7.81 | 2.92 / 3.78 | 1.05 / 1.52 | 0.25 / 0.50 | 14.26 |
| ss | −40.50 / −41.67 | 10.55 / 11.42 | 12.28 / 12.96 | 7.08 / 7.36 | 3.21 / 3.07 | 1.05 / 0.74 | 0.13 / −0.12 | 11.06 |
| ff | −41.66 / −41.67 | 16.23 / 12.47 | 11.19 / 12.77 | 6.72 / 8.10 | 3.71 / 4.73 | 1.94 / 2.65 | 1.01 / 1.38 | 23.16 |

With the front cell the model puts 0.47 to 0.49 of the whole correction into the first cycle, and the transistors 0.56 at tt, 0.46 at ss and 0.59 at ff. A part of the first cycle's correction that grows with the corner's speed is therefore still missing, and the row is missed at ff. Without the front cell (attempt 4) the figures were 3.56, 29.16 and 9.18%, and the tt figure rested on two errors that cancelled. The front's delay moves by 0.61, 0.48 and 0.52 ps a mV at tt, ss and ff, against 5.2, 4.2 and 4.1 ps a mV for the line, and the path deck moves the charge's centroids by +6.6 to +21.5 ps from the pump table's. The 2% frequency step at tt (`make loop-frequency-step`) was last run on commit 43f4556, before the front cell was in the model, and gave frequency_step_error_pct 10.80% then.

| Figure (model bench, clean-clone CI run of commit c565db8) | tt | ss | ff |
|---|---|---|---|
| g over everything, least / greatest | 0.319 / 0.479 | 0.302 / 0.525 | 0.277 / 0.451 |
| g at 600 MHz, least / greatest | 0.351 / 0.390 | 0.379 / 0.472 | 0.367 / 0.421 |
| g at 1200 MHz, least / greatest | 0.382 / 0.414 | 0.335 / 0.411 | 0.347 / 0.378 |
| g of UP, least / greatest | 0.319 / 0.430 | 0.302 / 0.425 | 0.277 / 0.402 |
| g of DN, least / greatest | 0.348 / 0.479 | 0.378 / 0.525 | 0.308 / 0.451 |
| cold start to the lock flag, relock | 48, 7 | 48, 5 | 52, 8 |

The pump bias fault (tests/faults/pump_bias.patch: cp_ref's copy of the servo's current into the reference diode written with 24 fins where the design has 48) halves Icp, and the model bench then gives g_min 0.169 at tt, 0.163 at ss and 0.151 at ff (model bench on a copy with the patch, commit 4231469), under gain_low's 0.25 at every corner, with relock at 15 cycles.

## Control logic

cuatro_ctrl (rtl/) runs on clk_div, the reference divided by four. In reset it holds Vc at vsearch, keeps stage 1 quiet (run low) and sets the first trial band (band 2, thermometer 011), so the first race is launched on the first logic edge after the reset synchroniser. Each decision holds stage 1 quiet for at least one logic cycle so the line empties, raises lvl for one logic cycle, which arms stage 1 so that the next ph0 rising edge after lvl_r launches the race, and reads sign at the logic edge after that, through one flop. sign = 0 (the line slower than T) clears the bit on trial. After bit 0 run rises with hold still high, so stage 1 fills the line for one logic cycle while Vc stays at vsearch, and the loop is released a logic cycle later (hold low, start high), 32 reference cycles after rst_n rises. A forced band, a relock and a band write go through the same fill cycle, so the first comparison always finds the line full. Lock is asserted after LOCK_CFG samples with win_in = 1 and harm = 0, counted from the second logic cycle after the release, and dropped after LOCK_CFG samples with win_out = 1 or eight with win_in = 0. cal_fail is set when lock has not been asserted 24 logic cycles after the release. With auto_relock a lock loss restarts the search. A BAND write while enabled applies the written band through the same hold and release. A written band pulls in only if its delay at vsearch lies between T/2 plus the detector's reset time and T (see Operation), and the logic does not check that. Every output is a flop with an asynchronous reset, and rst_n is released through two flops. retime's samples are synchronous to the reference and change 444 to 503 ps after ph0 at 1200 MHz, far from clk_div's rising edge, so each enters the logic through one flop (retime bench, which drives ref_buf and div4 from the same reference).

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 1 |
| | | 1 | auto_relock | RW | 1 |
| | | 2 | band_force | RW | 0 |
| 1 | BAND | 1:0 | forced band on write (it locks only where its delay at vsearch lies between T/2 plus the detector's reset time and T), current band on read | W, R | 2 |
| 2 | STATUS | 0 | lock | R | 0 |
| | | 1 | cal_fail | R | 0 |
| | | 2 | lost_lock, sticky, write 1 to clear | R, W1C | 0 |
| | | 3 | searching | R | 0 |
| 3 | LOCK_CFG | 3:0 | samples to assert lock (0 acts as 1) | RW | 2 |
| | | 7:4 | samples to drop lock (0 acts as 1) | RW | 4 |

Writes take effect when reg_sel and reg_wr are high at a clock edge. reg_rdata is 0 while reg_sel is low, and addresses 4 to 15 read 0.

The logic bench (bench/logic.sh) closes the loop around the same model as the model bench, on tt and ss tables in tests/cases: the front, pump, charge, race and figure files from the model bench's block runs at tt and ss on this revision's line, and the full-window delay tables of the dline bench at tt and ss on the same line, because the model bench's own table stops short of the window and the band write then finds no pair. Each file is headed with its run. band_write_pull_in_tt writes, from a locked band 2, a band that holds the same period and delays more than T/2 plus the reset time at vsearch, and it locks. band_write_tt writes band 0 where it delays 0.34 T at vsearch, which cannot pull in, and end_stop_tt reads its end-stop checks at the end of a relock at a period where every band delays under half the period; those three checks stay in the bench as listed misses, printed with their reasons and counted apart from the failures, and end_stop_drop_tt takes the same end-stop checks at the edge where lock drops. Each case's final ph8 is held to the static-phase limit of 10 ps and to its own settled phase, since the charge tables leave a real static error of up to 4 ps. It gives no failed check, three listed misses, unreachable_flagged = 1 and x_outputs = 0, with lock 52 reference cycles after reset at the worst and relock within 6 cycles (bench/logic.sh, this revision), and checks that every release follows exactly one logic cycle of run under hold. The band-search fault (tests/faults/band_search_sign.patch, the sign read with the wrong polarity) is caught by the logic bench in the sign-off.

## CPU time

Every deck runs under one solver setting (trap, default tolerances, 1 Gohm shunt) with a maximum step of 1 ps, on one thread. Each bench prints its CPU as cpu_s, the sum of its ngspice runs and, in the model bench, of the model itself.

| Bench | Ceiling | tt in CI | ss in CI | ff in CI | Parts at tt in CI |
|---|---|---|---|---|---|
| dline | 240 s | 480.6 s | 577.8 s | 401.3 s | line table 206.7 s, flights at vlow, the whole line's three flights and the comparator's sweeps |
| model | 500 s | 1765.5 s | 1747.2 s | 1664.5 s | line table 293.5 s, pump bench 1044.5 s, retime bench 202.3 s, bias step 23.4 s, pump path deck 200.9 s, the model 0.9 s |
| loop, both frequencies, with the comparison | 1400 s | 5657.2 s | 5601.9 s | 5624.6 s | the 600 MHz deck 2638.4 s, the 1200 MHz deck 2047.5 s, the comparison's block runs 723.7 s, cp_ref presets 200.2 s, band flights 47.4 s |
| spacing | 600 s | | 4035 s to seed 10 (65 runs, summed from the run folder, since the bench stopped before printing cpu_s) | | |
| logic | 600 s with the flow | 1.1 s | | | |

The CI columns come from the clean-clone CI run of commit c565db8 on 8 cores (`bash .ci/run`), which took 81.7 minutes of wall time and 542.0 minutes of CPU (540.3 user, 1.7 system). Its first seven minutes shared the machine with a model bench run at tt. The spacing bench is new, and the pump path deck that times the model's charge (landing review L25) adds about 200 s a corner to both the model and the loop bench (the comparison's block runs). The race decks of the band search (about 2600 to 2935 s a corner) run only from `make race`.

The same benches at tt of this revision and of commit 9d357db, run on this machine in the same session:

| Bench at tt | commit 9d357db | this revision | Conditions |
|---|---|---|---|
| dline | 382.3 s | 410.3 s | 9d357db's three benches side by side with three other workers' runs (load 9 to 17 on 8 cores); this revision's dline and model side by side with each other and three model benches of the split line (load 6 to 17) |
| model | 1150.8 s | 1380.5 s (pump path deck 111.0 s) | as above |
| loop | 4853.3 s | 5657.2 s in the CI run above | 9d357db's side by side with its dline and model and the other workers' runs; this revision's inside CI, with up to nine other benches sharing 8 cores |

The split line of phase spacing attempt 2 ran the loop deck at tt and 1200 MHz at 78.8 s of CPU a simulated ns against 65.3 s for this revision's line (both decks cut to 8 ns and run side by side), for 1310 against 1230 transistors, and is not in this revision. No bench is within its ceiling, each after three or more recorded attempts, and the whole CI's CPU is over the 200 minutes within which a machine of 2 cores would be sure to finish in 120 minutes (ci_cpu_budget in signoff/pending).

The sign-off runs only the benches whose figures its rows use, so the clockout, race, pump, pfd, retime, div4 and kick benches do not run in CI except as parts of the model bench. The loop deck holds no kit cell. With the kit cells' extracted wiring in it, the same loop ran four to five times slower and less robustly, which is why the IP's decks write those cells as bare devices with their pins' extracted capacitance.

## Not run in this revision

No jitter estimate, no crossing of corners and no run with wire = 2 exists yet, so the datasheet gives no jitter or margin-under-doubled-wire figures. The spacing bench runs at ss alone, as its row asks. The split line of phase spacing attempt 2 has been through the spacing, dline and model benches only. `make race` ran at tt alone, on this revision's circuits with the race deck before its stages 3 and 4 went in, so its whole-line flights are compared with this revision's race deck from the dline bench at tt; it has not run at ss or ff. The split heads and foots of dl_cell are not in the split line of phase spacing attempt 2, and the kick bench has not run on this revision's line. `make loop-frequency-step` has not been run since the front cell went into the model. The logic has not been through the OpenROAD flow.
