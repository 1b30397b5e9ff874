# cuatro-delay datasheet

cuatro-delay locks an eight-stage delay line to one period of the reference and gives eight phases spaced by T/8, with a x4 clock built from them. This revision is pre-layout. Every figure here comes from the schematic in ngspice (ASAP7 BSIM-CMG models, 0.15 fF on every local net) unless it says otherwise, and names the bench and corner that made it. Figures of the C++ loop model are named as such.

## Operation

At power-up the reference runs through the line with Vc held at vsearch (0.60 vdd) by vc_preset and the detector held in reset. After release, retime samples start on a ph0 falling edge and passes it to the PFD on the next ph0 rising edge, a few gates after that edge, so that the first comparison takes the ph8 edge launched with it and each ph0 edge is compared with the ph8 edge launched one period earlier, for any line delay between the release delay and T. The pump then moves Vc until ph8 lands on the next ph0 edge. vsearch sits on the fast side of each band, so the loop always approaches lock from a line that is too fast and pulls Vc down.

The band is a two-bit code sent as a thermometer (t1, t2, t3). Each bit switches a capacitor onto both outputs of every stage, and each band is 1.22 to 1.30 times slower than the one before at vsearch. The control logic picks the band by a binary search. The transistor loop deck does not hold the logic yet, so the loop bench picks the slowest band whose delay at vsearch is shorter than the period, as the band search does.

The line's control current comes from a square-law input device in dl_bias with no clamp above it, so the delay's log-slope S = −d ln D/dVc stays between 4.5 and 6.9 /V over the part of every band that the loop uses, at tt, ss and ff. The pump's current is Icp = N·Cref·Vref·fref with N the core's 22 fins against the replica's 20 (1.13 to 1.15 measured, pump bench at tt, ss and ff), so the loop gain per cycle, g = Icp·|dD/dVc|/C at lock, follows S alone and does not change with the reference frequency.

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

| Row | Limit | Value | Corner | Source and run |
|---|---|---|---|---|
| lowest reference | at most 600 MHz | 286.8, 199.1, 396.7 MHz | tt, ss, ff | dline bench, schematic |
| highest reference | at least 1200 MHz | 3294, 2184, 4914 MHz | tt, ss, ff | dline bench, schematic |
| least band overlap | at least 10% | 94.4, 94.6, 93.1% | tt, ss, ff | dline bench, schematic |
| g_min | at least 0.25 | 0.284, 0.256, 0.361 | tt, ss, ff | model bench (model on the corner's block tables) |
| g_max | at most 0.6 | 0.549, 0.437, 0.598 | tt, ss, ff | model bench |
| cold start to lock | at most 64 cycles | 60, 56, 60 | tt, ss, ff | model bench |
| relock after a 2% step | at most 12 cycles | 8, 8, 9 | tt, ss, ff | model bench |
| loop settles within 2 ps, tt | at most 32 cycles | 9 | tt | loop bench, schematic |
| loop settles within 2 ps, every corner | at most 32 cycles | 9, 7, 20 | tt, ss, ff | loop bench, schematic |
| delay error removed from release | at least 40 ps | 55.2, 58.2, 125.7 ps | tt, ss, ff | loop bench, schematic |
| static phase error | at most 10 ps | 2.51, 4.21, 3.10 ps | tt, ss, ff | loop bench, schematic |
| ripple of ph8, peak to peak | at most 3 ps | 0.001, 0.0004, 0.245 ps | tt, ss, ff | loop bench, schematic |
| power at 1200 MHz | at most 12 mW | 0.66, 0.50, 0.89 mW | tt, ss, ff | loop bench, schematic |
| logic bench failed checks | 0 | 0 | none | logic bench (model with Verilated logic) |
| unreachable reference flagged | 1 | 1 | none | logic bench |
| unknown outputs after reset | 0 | 0 | none | Icarus reset test |

The dline and loop figures, and the model figures at ss, come from the CI run of commit 088a63c on a clean clone. In that run the model at ff found no lock at 600 and 900 MHz, because the pump bench then read the delayed mode's switch overlap at −42 ps as a 42 ps dead zone, and the model bench printed −1 for both acquisition figures, which signoff took as met. The next commit measures the dead zone as the range of swallowed switch pulses and withholds the acquisition figures when a check fails, and the model bench at tt and ff on a clean clone of it gave the tt and ff model figures of this table (gain, 60 cycles to lock at both, relock in 8 and 9). At ss the dead zone reads 14 ps under both measurements on the CI run's own pulse and charge tables, so the ss figures stand. The whole CI was not rerun after that commit. g_max at ff is 0.002 under its limit. The rows not yet met, and the parts not built, stand in signoff/pending with their reasons. Phase spacing, random jitter, the model's agreement with the transistor loop and the logic's flow are not built yet, so this datasheet gives no figure for them.

## Loop on transistors

The whole loop on transistors (bench/loop.cir through bench/loop.sh, every analog block as its schematic, 0.15 fF on every local net) starts with uic, ramps the supplies, holds Vc at vsearch for twelve reference cycles and then releases the loop through retime for 44 cycles at 1200 MHz. The controls (start, hold, run, lvl, the band code) come from the bench at preset levels, each through 1 kohm with a 15 ps edge, and the reference through 150 ohm with 15 ps edges.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, and its delay at vsearch | 2, 780.9 ps | 0, 726.5 ps | 3, 725.7 ps | |
| delay error at release | 55.2 ps | 58.2 ps | 125.7 ps | at least 40 ps |
| cycles from release to within 2 ps of the final phase | 9 | 7 | 20 | at most 32 |
| static phase error, mean of the last 16 cycles | 2.51 ps | 4.21 ps | 3.10 ps | at most 10 ps |
| ripple of ph8 against ph0, last 16 cycles, peak to peak | 0.001 ps | 0.0004 ps | 0.245 ps | at most 3 ps |
| Vc at the end | 0.405 V | 0.375 V | 0.411 V | |
| power of the IP at 1200 MHz | 0.66 mW | 0.50 mW | 0.89 mW | at most 12 mW |

The error at release is the first comparison after the release, with Vc still a few millivolts short of vsearch, so it is smaller than the period less the band's delay at vsearch. After release the error ran −55.2, −58.8, −48.0, −34.7, −24.3, −16.7, −11.3, −7.5, −5.1, −3.7 ps at tt and then held at −2.5 ps, −58.2, −67.6, −55.3, −35.9, −21.6, −12.4, −7.2, −4.7 ps at ss before holding at −4.2 ps, and fell from −125.7 ps to −3.8 ps over 24 cycles at ff. The loop approaches lock from one side without ringing at every corner. The first correction shows at ph8 only in the second cycle after the release, because the edge in flight has already passed part of the line. At 1200 MHz Vc locks above Vref at every corner, so the pump runs in the delayed mode, where both switches conduct for the reset pulse in every cycle and there is no dead zone. The static error there is the sum of the pump's mismatch over the reset pulse, the detector's input asymmetry and the load difference of ph0 and ph8, not a dead zone. doc/plots/lock_tt.png shows ph8 against ph0 and Vc over the tt run (bench/plot_lock.py, which `make plots` runs on the last `make loop`).

### Low end of the range

`make loop-range` runs the same deck at 600 and 1200 MHz side by side, each released from vsearch in the band the search picks, and prints each figure as the worse of the two (cuatro_measure worse) with each frequency's own figures beside it. At tt (this revision's circuits, 1 ps step) the 600 MHz run took band 3, started 690 ps from lock, settled within 2 ps in 19 cycles and held 3.98 ps of static phase error and 0.058 ps of ripple, at 0.44 mW and 2876 s of CPU. The sign-off runs 1200 MHz alone, because at ff band 3 is 729 ps at vsearch, under half the 1667 ps period, so the loop at 600 MHz there would start from a line that the loop measurement cannot pair, and the ss run has not been made. The band ladder is being re-placed for the spread of the three corners (design review, L16 and L19).

## Delay line

| Corner | Bands 0 to 3 at vsearch | Lowest reference | Highest reference | Least overlap | Least search margin | Line power at 1200 MHz |
|---|---|---|---|---|---|---|
| tt | 499, 621, 781, 985 ps | 286.8 MHz | 3294 MHz | 94.4% | 39.0% | 0.29 mW |
| ss | 727, 888, 1097, 1370 ps | 199.1 MHz | 2184 MHz | 94.6% | 37.3% | 0.23 mW |
| ff | 328, 424, 555, 726 ps | 396.7 MHz | 4914 MHz | 93.1% | 37.5% | 0.44 mW |

These come from the dline bench at each corner (schematic). The band delays at vsearch are the line decks of the loop bench's band choice where it ran them (every band at tt and ff, bands 0 and 1 at ss) and the dline bench's hold for bands 2 and 3 at ss. The two agree within 1 ps where both exist. The search margin is the distance from a band's delay at vsearch to its fastest delay, which must exceed the 2% relock step. doc/plots/tuning.png shows the delay against Vc for every band at the three corners on a log scale, where a flat S is a straight line (bench/plot_tuning.py from the dline bench's tables in tests/cases, `make tuning`). After a 10 mV step of Vc at ss, vbn settles to 90% in 112 ps and vbp in 149 ps (hand-run deck, schematic), well within the 833 ps period.

## Blocks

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
| retime | start_r after the ph0 rising edge | 49.3 ps tt, 69.0 ps ss, 36.8 ps ff (600 MHz within 0.07 ps) | retime bench |
| retime | least setup and hold margin of sign, win_in, win_out and harm at clk_div's rising edge, against DFFHQNx1 at its slow corner (55.7 ps setup, 69.3 ps hold) | 216 / 456 ps, worst over tt, ss, ff at 600 and 1200 MHz | retime bench |
| retime | sign at D = 0.9T, 1.2T, 1.6T | 1, 0, 0, held, at every corner | retime bench |
| retime | harm at D = T and 2T | 0 and 1 at every corner | retime bench |
| div4 | output at 1200 MHz in | 300 MHz, duty 50.1 to 50.3% | div4 bench, tt, ss, ff |
| charge pump | Icp at 1200 MHz | 19.7 µA tt, 21.4 µA ss, 18.2 µA ff | pump bench |
| charge pump | worst \|Iup − Idn\| over the window | 2.5% tt, 3.7% ss, 3.9% ff of Icp | pump bench |
| charge pump | worst deviation of Iup, Idn from Icp over the window | 2.0, 2.9% tt, 3.0, 1.7% ss, 2.5, 4.8% ff | pump bench |
| charge pump | Iref/(Cref·Vref·fref) at 600 and 1200 MHz | 1.011, 0.992 tt, 1.017, 0.984 ss, 1.025, 1.017 ff | pump bench |
| charge pump | dead zone (largest error whose leading switch gets no pulse), s high / s low | 10 / 0 ps tt, 14 / 0 ps ss, 8 / 0 ps ff | pump bench in the model bench of the CI run, 2 ps steps |
| charge pump | error under which the charge stays below half of the current times the error, s high | 12 ps tt, 14 ps ss, 20 ps ff | the same runs |
| charge pump | switch pulse at zero error, s high / s low | none / 28.9 ps tt, none / 26.0 ps ss, none / 29.2 ps ff | pump bench, 30 ps detector pulses |
| charge pump | narrowest switch pulse, longest overlap of the two switches | 9.2 ps, 26.4 ps tt, 12.6 ps, 25.3 ps ss | pump bench, errors up to ±192 ps |
| charge pump | charge per ps of error against Icp, 0 to ±40 ps, delayed mode up / dn | 0.733 / 0.807 tt, 0.994 / 1.138 ss, 0.596 / 0.820 ff | pump bench in the model benches of the clean-clone CI run of commit fba6b58 |
| charge pump | charge per ps of error against Icp, masking mode beyond its dead zone, up / dn | 0.804 / 0.893 tt | pump bench at tt, this revision |
| charge pump | worst single error's charge per ps against Icp, 4 to 40 ps, both modes | 48.6% tt, 91.8% ss, 64.7% ff | the same runs |
| charge pump | charge lost to the delayed mode's switch overlap at −40 and −192 ps | 17.4%, 4.3% tt | pump bench at tt, this revision |
| charge pump | cycles to preset Vc, to settle cp_ref | 7, 5 tt, 8, 9 ss, 5, 5 ff | pump bench |
| charge pump | power at 1200 MHz, s low | 0.23 mW tt, 0.22 mW ss, 0.25 mW ff | pump bench |
| cp_cmp | hysteresis | 42 mV tt | hand-run DC deck |

The dead zone, switch pulse and overlap rows come from the pump bench inside the model bench at tt and ss of this revision and at ff in its CI run, the other pump rows and the retime and dline rows from runs of the previous revision's circuits at every corner, which this revision does not change. The clockout, pfd and div4 benches were rerun at tt after they became plain decks and gave the same figures within 0.1 ps, and their ss and ff figures are from the earlier runs of the same circuits.

The masking mode (s high, Vc below Vref) still has its dead zone, and hands a switch a pulse as narrow as the error (L6 of the landing review, open). The delayed mode (s low) has none, but its switches overlap when DN leads by more than To less the reset pulse, up to 26 ps at the −42 and −192 ps points. The loop releases from a line faster than T, where DN leads by 55 to 126 ps, so the two switches conduct together in the first cycles of every pull-in (review finding P2). A steering that passes both pulses whole in either order was reviewed, built and withdrawn, because the pump delivers more charge with the second pulse of a cycle than with the first (design review, order steering for L6).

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

The model (model/) steps once a reference edge: the line delay follows D(band, Vc) from the dline bench's table with one cycle of latency, the pump adds Iup(Vc)·w_up − Idn(Vc)·w_dn to the charge on C from the pump bench's table, where each switch conducts for the mode's switch pulse at zero error and the leading one also for |e| less the mode's dead zone, with s high below Vref as in cp_cmp, and sign, win_in, win_out and harm come from edge times against the retime bench's window edges. The model bench (bench/model.sh) runs the dline, pump and retime benches at its corner and then build/bin/model_bench, which runs the model with the Verilated logic at 600, 900 and 1200 MHz and either side of every band boundary. The logic bench (bench/logic.sh) closes the loop around the model on the tt and ss tables in tests/cases, which the dline and pump benches generated. The band write and end-stop cases take their periods from the tt tables. It gives no failed check, unreachable_flagged = 1 and x_outputs = 0, with lock 48 reference cycles after reset at the worst and relock within 7 cycles (bench/logic.sh, this revision; 60 cycles with the two-flop synchronisers of the previous revision). Until this revision the model took s high for Vc above Vref, the reverse of cp_cmp, and so applied the masking mode's dead zone at 900 and 1200 MHz, which left seven end points 8 to 12 ps from lock. The band-search fault (tests/faults/band_search_sign.patch, the sign read with the wrong polarity) raises the logic bench's failures from 0 to 77 (run on a patched copy).

## CPU time

Every deck runs under one solver setting (trap, default tolerances, 1 Gohm shunt) with a maximum step of 1 ps, on one thread.

| Run | CPU time | Note |
|---|---|---|
| loop bench (band choice and the 46.7 ns loop deck) | 1001 s tt, 996 s ss, 941 s ff | CI run of commit 088a63c |
| steps bench (pump bench, tuning run, lock and steps runs under cuatro_ctrl) | 337 s tuning, 1080 s lock, 1394 s steps at tt, with the pump bench | `make steps` at tt, run once, not in CI |
| dline bench | 2018 s tt, 2625 s ss, 1597 s ff | CI run of commit 088a63c, four slowest-flight runs and four band transients, two at a time |
| pump bench | 487 s tt, 478 s ss, 486 s ff | inside the model bench of the CI run of commit 088a63c, with the ±42 and ±192 ps sweep points |
| retime bench | 435 s tt, 442 s ss, 443 s ff | this revision |
| whole CI on 8 cores | 3413 s wall (56.9 min) | `bash .ci/run` on a clean clone of commit 088a63c, SIGNOFF OPEN with 16 of 22 rows met and the logic fault caught; the sign-off part took 3362 s, over the 30 minutes that CI aims at and within its 120. The steps bench at tt ran beside it for its last 50 minutes |

The loop deck holds no kit cell. With the kit cells' extracted wiring in it, the same loop ran four to five times slower and less robustly, which is why the IP's decks write those cells as bare devices with their pins' extracted capacitance. The loop deck is under the 30 minutes a corner that would call for the two-run form (behavioural settling and ten cycles on transistors), so that form is not prepared.

## Not run in this revision

No mismatch run, no jitter estimate, no crossing of corners and no run with wire = 2 exists yet, so the datasheet gives no spacing, jitter or margin-under-doubled-wire figures. The loop bench runs without the control logic and prints no model_error_pct. The steps bench (`make steps`, bench/loop_steps.sh) holds cuatro_ctrl through d_cosim with the band forced through its register port, fits the model from the pump bench and a tuning run of the loop's band in the same run, and applies a 5% phase step and a 2% frequency step on transistors. Its parts ran by hand at tt on an intermediate build of the withdrawn order steering and gave model_error_pct of 203% (93% on the phase step), with the model unfitted for the switch pulse (doc/attempts/model_agreement-1.md and -2.md). In that deck the logic raises run together with start, so the loop is released into an empty line, 25 ps from lock at tt. The whole steps bench has not run end to end on this revision's pump. The logic has not been through the OpenROAD flow.
