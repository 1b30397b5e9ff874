# cuatro-delay datasheet

cuatro-delay locks an eight-stage delay line to one period of a 600 to 1200 MHz reference and gives eight phases spaced by T/8, with a x4 clock built from them. This revision is pre-layout. Every figure here comes from the schematic in ngspice (ASAP7 BSIM-CMG models, 0.15 fF on every local net) unless it says otherwise, and names the bench and corner that made it. Figures of the C++ loop model are named as such.

## Operation

At power-up the reference runs through the line with Vc held at vsearch by vc_preset and the detector held in reset. vref_gen's resistor string sets vsearch at 0.76 vdd (0.532, 0.506 and 0.558 V at tt, ss and ff) and Vref at vdd/2. The control logic picks the band by a binary search of races through the empty line, then releases the loop. retime samples start on a ph0 falling edge and passes it to the PFD on the next ph0 rising edge, so the detector is released 49.3, 69.0 and 36.8 ps after that edge at tt, ss and ff (retime bench, the same within 0.07 ps at 600 MHz). The first comparison then takes the ph8 edge launched with that ph0 edge for any line delay between the release delay and T. vsearch sits on the fast side of every band, so the loop approaches lock from a line that is too fast and pulls Vc down.

The band is a two-bit code sent as a thermometer (t1, t2, t3). Each bit switches a capacitor onto both outputs of every stage, and each band is 1.48 to 1.65 times slower than the one before at vsearch (dline bench, tt, ss and ff). The ladder is placed so that every frequency from 600 to 1200 MHz at every corner finds a band whose lock point lies 118 to 173 mV above Vref. There cp_cmp's output selects the delayed mode of the pump, which has no dead zone, and the lock point stays clear of the comparator's upper trip and its offset. The masking mode, with its dead zone, acts only in transients with Vc under Vref.

The pump's current is Icp = N·Cref·Vref·fref, with N set by the core's 22 fins against the replica's 20 (Icp/Iref of 1.13 to 1.15 on the pump bench). A two-section RC filter between cp_ref's diode and the bias copies removes the servo's ripple at fref, which otherwise put the pulse current 20 to 40% under the held current at tt and ff. The loop gain per cycle at lock, g = r·Icp·D·|d ln D/dVc|/C with r the pump's charge per ps of error against Icp, therefore follows the line's log-slope and the pump's ratio r, and does not change with the reference frequency.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, 600 to 1200 MHz |
| en | in | enables the bias string and the pump reference |
| rst_n | in | resets div4, low active |
| start | in | releases the detector (retimed inside) |
| hold | in | holds Vc at vsearch |
| run, lvl | in | stage 1 gate for the search race (retimed to ph0 inside) |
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
| lowest reference | at most 600 MHz | 139.4 MHz | 102.6 MHz | 182.8 MHz | 417 MHz | dline bench, schematic |
| highest reference | at least 1200 MHz | 2654 MHz | 1695 MHz | 4195 MHz | 495 MHz | dline bench, schematic |
| least band overlap | at least 10% | 83.2% | 83.7% | 80.6% | 70.6 points | dline bench, schematic |
| g_min | at least 0.25 | 0.3112 | 0.2855 | 0.2866 | 0.0355 | model bench (model on the corner's block tables) |
| g_max | at most 0.6 | 0.4384 | 0.4655 | 0.4554 | 0.1345 | model bench |
| cold start to the lock flag | at most 64 cycles | 48 | 44 | 48 | 16 cycles | model bench |
| cold start, stretch | at most 40 cycles | 48 | 44 | 48 | missed by 8 | model bench |
| relock after a 2% step | at most 12 cycles | 7 | 7 | 7 | 5 cycles | model bench |
| loop settles within 2 ps, tt | at most 32 cycles | 9 | | | 23 cycles | loop bench, schematic |
| loop settles within 2 ps, every corner | at most 32 cycles | 9 | 10 | 13 | 19 cycles | loop bench, schematic |
| delay error removed from release | at least 40 ps | 108.4 ps | 130.4 ps | 83.2 ps | 43.2 ps | loop bench, schematic |
| static phase error | at most 10 ps | 2.20 ps | 2.34 ps | 4.74 ps | 5.26 ps | loop bench, schematic |
| ripple of ph8, peak to peak | at most 3 ps | 0.027 ps | 0.0005 ps | 0.012 ps | 2.97 ps | loop bench, schematic |
| power at 1200 MHz, tt | at most 12 mW | 0.665 mW | | | 11.3 mW | loop bench, schematic |
| model against transistor loop | at most 20% | not built | | | | loop bench prints no model_error_pct yet |
| phase spacing under mismatch, ss | at most 15 ps (8 ps stretch) | | not built | | | spacing bench not built |
| random jitter at x4 | at most 5 ps | not built | | | | jitter bench not built |
| logic bench failed checks | 0 | 0 | | | | logic bench (model with Verilated logic) |
| unreachable reference flagged | 1 | 1 | | | | logic bench |
| unknown outputs after reset | 0 | 0 | | | | Icarus reset test |
| flow violations, setup and hold slack | 0, at least 0 ps, at least 0 ps | not built | | | | flow script not built |

Every figure of this table comes from the CI run of commit 96e42a3 on a clean clone (`bash .ci/run`, SIGNOFF OPEN with 16 of 22 rows met and the band-search fault caught). Each loop figure is the worse of the 600 and 1200 MHz runs at its corner. The rows not met and the parts not built stand in signoff/pending with their reasons.

## Loop on transistors

The loop bench (bench/loop.cir through bench/loop.sh, every analog block as its schematic, 0.15 fF on every local net) runs the corner's whole loop at 1200 and at 600 MHz, two ngspice runs side by side. Each run starts with uic, ramps the supplies, holds Vc at vsearch for twelve reference cycles in the band that the search picks at its frequency, and then releases the loop through retime. The controls (start, hold, run, lvl, the band code) come from the bench at preset levels, each through 1 kohm with a 15 ps edge, and the reference through 150 ohm with 15 ps edges. Each figure is printed as the worse of the two runs, with each frequency's own figure beside it.

| Figure | tt 600 | tt 1200 | ss 600 | ss 1200 | ff 600 | ff 1200 | Limit |
|---|---|---|---|---|---|---|---|
| band | 3 | 1 | 2 | 0 | 3 | 2 | |
| delay error at release | 108.4 ps | 149.1 ps | 179.4 ps | 130.4 ps | 483.8 ps | 83.2 ps | at least 40 ps |
| cycles from release to within 2 ps of the final phase | 8 | 9 | 9 | 10 | 13 | 8 | at most 32 |
| static phase error, mean of the last 16 cycles | 2.20 ps | 0.91 ps | 0.03 ps | 2.34 ps | 4.74 ps | 1.31 ps | at most 10 ps |
| ripple of ph8 against ph0, last 16 cycles, peak to peak | 0.027 ps | 0.0001 ps | 0.0005 ps | 0.0004 ps | 0.012 ps | 0.0013 ps | at most 3 ps |
| power of the IP | 0.596 mW | 0.665 mW | 0.432 mW | 0.504 mW | 0.770 mW | 1.016 mW | at most 12 mW at tt and 1200 MHz |
| CPU of the run | 2054 s | 1265 s | 2033 s | 1179 s | 1873 s | 1234 s | |

These come from the loop bench in the CI run of commit 96e42a3.

The error at release is the first comparison after the release, with Vc a few millivolts short of vsearch. The loop approaches lock from one side. Every lock point lies above Vref, so the pump runs in the delayed mode, where both switches conduct for the reset pulse in every cycle and there is no dead zone. The static error there is the sum of the pump's mismatch over the reset pulse, the detector's input asymmetry and the load difference of ph0 and ph8. doc/plots/lock_tt.png shows ph8 against ph0 and Vc over a tt run at 1200 MHz (bench/plot_lock.py, which `make plots` runs on the last `make loop`); it was drawn on the circuits before the re-placed ladder and has not been redrawn.

## Delay line

| Corner | Bands 0 to 3 at vsearch | Lowest reference | Highest reference | Least overlap | Least fast-side margin | Line power at 1200 MHz |
|---|---|---|---|---|---|---|
| tt | 450, 689, 1056, 1596 ps | 139.4 MHz | 2654 MHz | 83.2% | 16.3% | 0.32 mW |
| ss | 685, 1012, 1510, 2234 ps | 102.6 MHz | 1695 MHz | 83.7% | 13.9% | 0.23 mW |
| ff | 284, 468, 764, 1198 ps | 182.8 MHz | 4195 MHz | 80.6% | 16.2% | 0.49 mW |

| Corner | 600 MHz | 750 MHz | 900 MHz | 1200 MHz |
|---|---|---|---|---|
| tt | band 3, 0.523 V | band 2, 0.487 V | band 2, 0.521 V | band 1, 0.494 V |
| ss | band 2, 0.485 V | band 1, 0.452 V | band 1, 0.486 V | band 0, 0.464 V |
| ff | band 3, 0.493 V | band 3, 0.535 V | band 2, 0.485 V | band 2, 0.539 V |

The second table gives the band that the search picks and its lock Vc at each frequency. Both come from the dline bench at each corner (schematic, CI run of commit 96e42a3). The bench holds one edge in flight with Vc at each end of the pump's window for the band's reach, and sweeps Vc on a staircase from above the window down to vsearch − 0.14 V for the delay table; it fails if a lock point lies within 30 mV of the sweep's bottom. The fast-side margin is the distance from a band's delay at vsearch to its fastest delay, which must exceed the 2% relock step. doc/plots/tuning.png shows the delay against Vc of every band at the three corners on a log scale, drawn by bench/plot_tuning.py (`make tuning`) from the tables in tests/cases of the revision before the re-placed ladder. It has not been redrawn from the present tables, because matplotlib is not installed on the machine that made this revision.

## Charge pump and release

| Figure | tt | ss | ff |
|---|---|---|---|
| detector release after the ph0 rising edge (start_r) | 49.3 ps | 69.0 ps | 36.8 ps |
| Icp at 1200 MHz | 19.63 µA | 21.35 µA | 17.77 µA |
| Iref/(Cref·Vref·fref) at 1200 and 600 MHz | 0.986, 0.995 | 0.983, 1.015 | 0.987, 0.965 |
| worst \|Iup − Idn\| over the window, against Icp | 3.09% | 3.66% | 3.97% |
| charge ratio, delayed mode, up / down | 1.014 / 1.066 | 1.031 / 1.255 | 0.955 / 1.011 |
| charge ratio, masking mode, up / down | 1.054 / 1.127 | 1.090 / 1.214 | 0.993 / 1.104 |
| worst single error, delayed mode | 47.0% at −4 ps | 114.1% at −4 ps | 40.0% at −4 ps |
| worst single error, masking mode | 58.6% at 12 ps | 67.1% at 16 ps | 42.6% at 10 ps |
| dead zone (largest error whose leading switch gets no pulse), masking / delayed | 10 / 0 ps | 14 / 0 ps | 8 / 0 ps |
| switch pulse at zero error, masking / delayed | none / 28.9 ps | none / 26.0 ps | none / 29.2 ps |
| longest overlap of the two switches, delayed mode | 26.4 ps | 25.3 ps | 26.9 ps |
| charge lost to that overlap at −192 and −40 ps (negative where the charge exceeds Icp times the error) | −0.8%, −8.6% | −4.5%, −30.5% | 2.4%, −3.6% |
| cycles to preset Vc, to settle cp_ref | 6, 10 | 8, 9 | 4, 9 |
| pump power at 1200 MHz, delayed mode | 0.230 mW | 0.220 mW | 0.246 mW |

The charge ratio is the charge per ps of error against Icp, measured at 1200 MHz only and fitted over errors of 0 to 40 ps of either sign, in the delayed mode (Vc 0.50 V) and in the masking mode beyond its dead zone. The worst single error is the largest deviation of one error's charge per ps from Icp. Both come from the pump bench inside the model bench at each corner of the CI run of commit 96e42a3. The delayed mode's slopes are within 10% of Icp at tt and ff, and at ss DN's slope is 1.25. The single errors of −4 ps lose about 2.5 ps of UP whenever DN leads, from a node of dnb loading gupb in cp_steer, which is not repaired in this revision (a repair that holds every delayed-mode slope within 10% on the pump bench is recorded in doc/attempts/pump_charge_slope-5.md). The masking mode keeps its dead zone and passes pulses as narrow as the error (landing review L6, open).

## Other blocks

| Block | Figure | Value | Run |
|---|---|---|---|
| ref_buf | refp to refn skew, worse edge | 0.25 ps tt, 0.17 ps ss, 0.39 ps ff | clockout bench |
| ref_buf | ref to refp delay | 12.4 ps tt, 18.4 ps ss, 8.7 ps ff | clockout bench |
| edge_comb, out_buf | x4 duty | 49.98% tt, 49.87% ss, 49.89% ff | clockout bench, ideal-edged phases |
| edge_comb, out_buf | x4 edge spacing error against T/8 | 0.05 ps tt, 0.27 ps ss, 0.23 ps ff | clockout bench, ideal-edged phases |
| pfd | reset delay t_rst | 26.9 ps tt, 38.1 ps ss, 20.0 ps ff | pfd bench |
| pfd | UP minus DN width against error, gain over ±20 ps | 1.051 tt, 1.084 ss, 1.038 ff | pfd bench |
| retime | narrow window edges against ph0 | −28.5 / +22.5 ps tt, −40.5 / +31.5 ps ss, −19.5 / +16.5 ps ff | retime bench, 3 ps sweep steps |
| retime | wide window edges against ph0 | −58.5 / +70.5 ps tt, −85.5 / +103.5 ps ss, −40.5 / +49.5 ps ff | retime bench, 3 ps sweep steps |
| retime | least setup and hold margin of sign, win_in, win_out and harm at clk_div's rising edge, against DFFHQNx1 at its slow corner (55.7 ps setup, 69.3 ps hold) | 216 / 456 ps, worst over tt, ss, ff at 600 and 1200 MHz | retime bench |
| retime | sign at D = 0.9T, 1.2T, 1.6T | 1, 0, 0, held, at every corner | retime bench |
| retime | harm at D = T and 2T | 0 and 1 at every corner | retime bench |
| div4 | output at 1200 MHz in | 300 MHz, duty 50.1 to 50.3% | div4 bench, tt, ss, ff |
| cp_cmp | hysteresis | 42 mV tt | hand-run DC deck |

The retime figures come from the retime bench inside the model bench at each corner of the CI run of commit 96e42a3. The clockout, pfd and div4 figures come from earlier runs of the same circuits, which this revision does not change.

## Loop model

The model (model/) steps once a reference edge. The line delay follows D(band, Vc) from the dline bench's table with one cycle of latency. The pump adds Iup(Vc)·w_up − Idn(Vc)·w_dn to the charge on C from the pump bench's table, where each switch conducts for the mode's switch pulse at zero error and the leading one also for |e| less the mode's dead zone, with s high below Vref as in cp_cmp. The detector is released as the circuit's is: at the first ph0 edge with start high, plus the retime bench's release delay, after which each ph0 edge is paired with the oldest ph8 edge that arrived after the release. sign, win_in, win_out and harm come from edge times against the retime bench's window edges.

The model bench (bench/model.sh) runs the dline, pump and retime benches at its corner and then build/bin/model_bench, which runs the model with the Verilated logic at 600, 900 and 1200 MHz and either side of every band boundary, each with both 2% steps, and prints each case's mode. It gives g per direction as r·I(Vc)·|d ln D/dVc|/(fpump·C), where r is the pump bench's charge ratio for the mode and direction and I(Vc) the pump table's current scaled to the frequency. The log-slope comes from the delay table as a centred difference over 10 mV on a monotone cubic (Fritsch and Carlson) through ln D of each band, not from a measured 10 mV step. It is taken over the part of each band between its delay at vsearch and the slower of the next band's delay at vsearch and 600 MHz. The ratios r come from the pump bench at 1200 MHz and are applied over the whole range, although cp_ref's ripple filter attenuates less at 600 MHz. The charge ratios enter g alone. The loop that the model steps for cold start and relock still moves Vc by the held current times the pulse widths, so its acquisition figures do not yet see the measured charge per ps of error.

## Control logic

cuatro_ctrl (rtl/) runs on clk_div, the reference divided by four. In reset it holds Vc at vsearch, keeps stage 1 quiet (run low) and sets the first trial band (band 2, thermometer 011), so the first race is launched on the first logic edge after the reset synchroniser. Each decision holds stage 1 low for at least one logic cycle so the line empties, raises lvl for one logic cycle to launch an edge and reads sign at the logic edge after the launch, through one flop. sign = 0 (the line slower than T) clears the bit on trial. After bit 0 the loop is released (run high, hold low, start high), 28 reference cycles after rst_n rises. Lock is asserted after LOCK_CFG samples with win_in = 1 and harm = 0, counted from the second logic cycle after the release, and dropped after LOCK_CFG samples with win_out = 1 or eight with win_in = 0. cal_fail is set when lock has not been asserted 24 logic cycles after the release. With auto_relock a lock loss restarts the search. A BAND write while enabled applies the written band through the same hold and release. Every output is a flop with an asynchronous reset, and rst_n is released through two flops. retime's samples are synchronous to the reference and change 444 to 503 ps after ph0 at 1200 MHz, far from clk_div's rising edge, so each enters the logic through one flop (retime bench, which drives ref_buf and div4 from the same reference).

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 1 |
| | | 1 | auto_relock | RW | 1 |
| | | 2 | band_force | RW | 0 |
| 1 | BAND | 1:0 | forced band on write, current band on read | W, R | 2 |
| 2 | STATUS | 0 | lock | R | 0 |
| | | 1 | cal_fail | R | 0 |
| | | 2 | lost_lock, sticky, write 1 to clear | R, W1C | 0 |
| | | 3 | searching | R | 0 |
| 3 | LOCK_CFG | 3:0 | samples to assert lock (0 acts as 1) | RW | 2 |
| | | 7:4 | samples to drop lock (0 acts as 1) | RW | 4 |

Writes take effect when reg_sel and reg_wr are high at a clock edge. reg_rdata is 0 while reg_sel is low, and addresses 4 to 15 read 0.

The logic bench (bench/logic.sh) closes the loop around the model on the tt and ss tables in tests/cases, copied from the model bench of the CI run of commit 96e42a3. The band write takes, from the tables, the pair of a band that the search picks and a band two or more away that can hold the same period with the widest span of such periods (band 2 picked and band 0 written at tt, where band 0 then holds the period at Vc 0.272 V, under Vref, so it locks in the masking mode 10 ps from ph0, the mode's dead zone), and the end-stop cases ramp the period until Vc sits on the bottom of band 3's window. It gives no failed check, unreachable_flagged = 1 and x_outputs = 0, with lock 48 reference cycles after reset at the worst and relock within 7 cycles (bench/logic.sh, this revision). The band-search fault (tests/faults/band_search_sign.patch, the sign read with the wrong polarity) is caught by the logic bench in the sign-off.

## CPU time

Every deck runs under one solver setting (trap, default tolerances, 1 Gohm shunt) with a maximum step of 1 ps, on one thread.

| Run | tt | ss | ff | Note |
|---|---|---|---|---|
| loop bench (band choice, 600 and 1200 MHz decks side by side) | 3686 s | 3589 s | 3397 s | |
| dline bench | 2380 s | 3057 s | 1846 s | four slowest flights, four flights at vlow and four band staircases, two at a time |
| model bench: dline bench again | 2362 s | 3024 s | 1859 s | in the model bench's own folder |
| model bench: pump bench | 558 s | 553 s | 558 s | |
| model bench: retime bench | 484 s | 510 s | 487 s | |
| whole CI | 78.7 min wall, 474 min CPU (473.4 user, 1.0 system) | | | `bash .ci/run` on a clean clone of commit 96e42a3 on 8 cores, SIGNOFF OPEN |
| whole CI | 77.1 min wall, 423 min CPU (421.9 user, 0.9 system) | | | `bash .ci/run` on a clean clone of commit 4b1a614 (the logic bench on the re-placed ladder's tables) on 8 cores, SIGNOFF OPEN with every row figure equal to the run of commit 96e42a3 |

The bench figures come from the same CI run, with every bench of every corner sharing the eight cores, which inflates each run's CPU by about 7 to 36% against the same bench run alone (the dline bench took 1680 to 2750 s and the pump bench 406 to 416 s alone). The sign-off runs only the benches whose figures its rows use, so the clockout, steps, pump, pfd, retime, div4 and kick benches do not run in CI except as parts of the model bench. The whole CI's 423 to 474 minutes of CPU is well over the 200 minutes within which a machine of 2 cores would finish in 120 minutes (ci_cpu_budget in signoff/pending).

The loop deck holds no kit cell. With the kit cells' extracted wiring in it, the same loop ran four to five times slower and less robustly, which is why the IP's decks write those cells as bare devices with their pins' extracted capacitance.

## Not run in this revision

No mismatch run of the line, no jitter estimate, no crossing of corners and no run with wire = 2 exists yet, so the datasheet gives no spacing, jitter or margin-under-doubled-wire figures. The loop bench runs without the control logic and prints no model_error_pct. The steps bench (`make steps`, bench/loop_steps.sh) holds cuatro_ctrl through d_cosim and applies a 5% phase step and a 2% frequency step on transistors against the model; its model_error_pct of 151% at tt is in doc/attempts/model_agreement-3.md. The logic has not been through the OpenROAD flow.
