# cuatro-delay datasheet

cuatro-delay locks an eight-stage delay line to one period of the reference and gives eight phases spaced by T/8, with a x4 clock built from them. This revision is pre-layout and first-cut. Every figure here comes from the schematic in ngspice (ASAP7 BSIM-CMG models, 0.15 fF on every local net) unless it says otherwise, and names the bench and corner that made it. The behavioural loop and the C++ loop model are named as such.

## Operation

At power-up the reference runs through the line with Vc held at vsearch by vc_preset and the detector held in reset. After release, retime lets start through to the PFD on the ph0 falling edge that follows the first ph0 rising edge, so that each ph0 edge is compared with the ph8 edge launched one period earlier. The pump then moves Vc until ph8 lands on the next ph0 edge. vsearch sits near the fast end of each band, so the loop always approaches lock from a line that is too fast and pulls Vc down.

The band is a two-bit code sent as a thermometer (t1, t2, t3). Each bit switches a capacitor onto both outputs of every stage, and each band is 1.30 times slower than the one before at the same Vc. The control logic (see below) picks the band by a binary search. The transistor loop deck does not hold the logic yet, so the loop bench picks the slowest band whose delay at vsearch is shorter than the period, as the band search does.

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

## Loop at the typical corner

The whole loop on transistors (bench/loop.sh, every analog block as its schematic, 0.15 fF on every local net) locks at tt. Its deck starts with uic, ramps the supplies, holds Vc at vsearch for twelve reference cycles and then releases the loop through retime for 44 cycles at 1200 MHz. The controls (start, hold, run, lvl, the band code) come from the bench at preset levels, each through 1 kohm with a 15 ps edge, and the reference through 150 ohm with 15 ps edges. The band comes from the bench, which runs the line alone at vsearch in each band and keeps the slowest band faster than the period, as the band search will. At tt that is band 1, 738.6 ps at vsearch, so the loop starts 100.7 ps from lock. ph8 then moves onto its final phase without overshoot and stays within 2 ps of it from the eighth cycle on, with Vc at 0.297 V.

| Figure | Value at tt | Limit |
|---|---|---|
| cycles from release to within 2 ps of the final phase | 8 | at most 32 |
| delay error at release | 100.7 ps | at least 40 ps |
| static phase error, mean of the last 16 cycles | 3.99 ps | at most 10 ps |
| ripple of ph8 against ph0, last 16 cycles, peak to peak | 0.10 ps | at most 3 ps |
| power of the IP at 1200 MHz | 0.50 mW | at most 12 mW |

These come from the loop bench at tt in the CI run of this revision on a clean clone (schematic). The same bench before cp_bias_src's clamp gate was connected and ref_buf's pass gate went in gave 7 cycles and 1.77 ps (`make loop`). The two changes together moved the static phase error by 2.2 ps, and no run separates them. At ff the same CI run picks band 2 and gives 9 cycles, 119.1 ps from lock at the release, 0.63 ps of static phase error, 0.15 ps of ripple and 0.64 mW. The error is the same in the first two cycles after the release, and Vc reaches its final value two cycles before ph8 does, because a change of delay reaches ph8 only with the edges launched after it. The loop model holds one cycle of this latency. doc/plots/lock_tt.png shows ph8 against ph0 and Vc over that run (bench/plot_lock.py, which `make plots` runs on the last `make loop`). The behavioural loop (bench/loop_behavioural.cir, behavioural blocks with g = 0.39, `make behavioural`) settles in 8 cycles from 137 ps and holds 0.39 ps, as plotted in doc/plots/lock_behavioural.png.

At ss no band is faster than the period at vsearch (band 0 is 851.6 ps in the dline bench's hold at ss), so the loop bench stops there with no figure.

## Delay line

| Band | Delay at vsearch, tt | Run |
|---|---|---|
| 0 | 565.3 ps | loop bench band search, `make loop`, tt |
| 1 | 738.6 ps | same |
| 2 | 952.2 ps | same |

| Corner | Lowest reference | Highest reference | Least overlap | Least search margin | Run |
|---|---|---|---|---|---|
| tt | 497 MHz | 1815 MHz | 51.2% | 2.09% | dline bench, CI run of this revision, schematic |
| ff | 477 MHz | 2647 MHz | 64.1% | 2.08% | same run, ff |
| ss | no figure | no figure | no figure | | dline bench, ss: two launches in band 2's hold have no arrival |

The search margin is the distance from a band's delay at vsearch to its fastest delay, which must exceed the 2% relock step. It is only about 2.1% in every band at tt and ff, because the delay flattens near the top of the window. The line draws 0.17 mW at 1200 MHz at tt. At ss band 0 is 851.6 ps at vsearch and 830.9 ps at 0.574 V, so 1200 MHz is not reached at ss, and the bench's sweep ends before the slowest flights of band 2 arrive.

The delay falls steeply at low Vc and flattens near the top of the window, so Kdl/T is uneven. The loop model gives g from 0.10 to 0.93 in bands 0 and 1 and up to 1.18 in band 3 on the tt table, against 0.25 to 0.6 (logic bench log, flat 130 µA pump table scaled with the reference). dl_bias's shaping is therefore not done.

## Blocks

| Block | Figure | Value | Run |
|---|---|---|---|
| ref_buf | refp to refn skew, worse edge | 0.25 ps tt, 0.17 ps ss, 0.39 ps ff | clockout bench, both edges read from its logs |
| ref_buf | ref to refp delay | 12.4 ps tt, 18.4 ps ss, 8.7 ps ff | clockout bench |
| ref_buf | power at 1200 MHz | 0.005 mW tt | clockout bench |
| edge_comb, out_buf | x4 duty | 49.98% tt, 49.87% ss, 49.89% ff | clockout bench, ideal-edged phases |
| edge_comb, out_buf | x4 edge spacing error against T/8 | 0.04 ps tt, 0.27 ps ss, 0.23 ps ff | clockout bench, ideal-edged phases |
| edge_comb, out_buf | power at 4.8 GHz out | 0.007 and 0.022 mW tt | clockout bench |
| pfd | reset delay t_rst | 26.9 ps tt, 38.1 ps ss, 20.0 ps ff | pfd bench |
| pfd | UP minus DN width against error, gain over ±20 ps | 1.054 tt, 1.084 ss, 1.038 ff | pfd bench |
| pfd | input asymmetry | 0.05 ps tt | pfd bench |
| retime | narrow window edges against ph0 | −28.5 / +22.5 ps tt, −19.5 / +16.5 ps ff | retime bench, 3 ps sweep steps (tt rerun on this revision) |
| retime | wide window edges against ph0 | −58.5 / +70.5 ps tt, −40.5 / +49.5 ps ff | retime bench, 3 ps sweep steps (tt rerun on this revision) |
| retime | start_r after the ph0 falling edge | 46.2 ps tt | retime bench, this revision |
| retime | sign at D = 0.9T, 1.2T, 1.6T | 1, 0, 0, held | retime bench, tt and ff |
| retime | harm at D = T and 2T | 0 and 1 | retime bench, tt and ff |
| div4 | output at 1200 MHz in | 300 MHz, duty 50.1 to 50.3% | div4 bench, tt, ss, ff |
| charge pump | Icp at 1200 MHz | 131.3 µA tt, 110 µA ss | pump bench (tt rerun on this revision) |
| charge pump | worst \|Iup − Idn\| over the window | 11.2% of Icp tt, 20.5% ss | pump bench (tt rerun on this revision) |
| charge pump | dead zone, s high / s low | 12 ps / 0 ps tt | pump bench |
| charge pump | cp_ref settling from en | 8 reference cycles tt | pump bench, this revision |
| cp_cmp | hysteresis | 42 mV tt | hand-run DC deck |

The block figures in this table come from each block bench run on the schematic while the block was designed. The retime and pump benches were rerun at tt on this revision, after retime's inverters and cp_steer's mode flop became the project's own devices and the clamp gate of cp_bias_src was connected. They gave the same window edges, sign and harm levels and dead zones, the pump current within 1%, and the pump's mode flop latched s on the ph0 falling edge in both steering modes. The clockout bench was rerun at tt, ss and ff for ref_buf. The other rows were not rerun since the benches moved to one solver setting at a 1 ps maximum step. The pump figures were measured before vsearch moved from 0.743 vdd to 0.65 vdd, which changes none of them but the preset time. The pump misses three of its own targets (|Iup − Idn| at most 5%, each current within 5% over the window, dead zone at most 4 ps at ss); they bear on the static phase and gain rows, which are open.

## Control logic

cuatro_ctrl (rtl/) runs on clk_div, the reference divided by four. Out of reset it holds Vc at vsearch, keeps the detector in reset and runs a binary search from band 2. Each decision holds stage 1 low for at least one logic cycle so the line empties, raises lvl for one logic cycle to launch an edge and reads sign as lvl falls, two synchroniser flops later. sign = 0 (the line slower than T) clears the bit on trial. After bit 0 the loop is released (run high, hold low, start high). Lock is asserted after LOCK_CFG samples with win_in = 1 and harm = 0, counted from the sixth logic cycle after the release, and dropped after LOCK_CFG samples with win_out = 1 or eight with win_in = 0. cal_fail is set when lock has not been asserted 24 logic cycles after the release. With auto_relock a lock loss restarts the search. A BAND write while enabled applies the written band through the same hold and release. Every output is a flop with an asynchronous reset, and rst_n is released through two flops.

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 1 |
| | | 1 | auto_relock | RW | 1 |
| | | 2 | band_force | RW | 0 |
| 1 | BAND | 1:0 | forced band on write, current band on read | W, R | 0 |
| 2 | STATUS | 0 | lock | R | 0 |
| | | 1 | cal_fail | R | 0 |
| | | 2 | lost_lock, sticky, write 1 to clear | R, W1C | 0 |
| | | 3 | searching | R | 0 |
| 3 | LOCK_CFG | 3:0 | samples to assert lock (0 acts as 1) | RW | 2 |
| | | 7:4 | samples to drop lock (0 acts as 1) | RW | 4 |

Writes take effect when reg_sel and reg_wr are high at a clock edge. reg_rdata is 0 while reg_sel is low, and addresses 4 to 15 read 0.

The logic bench (bench/logic.sh, `make logic`) closes the loop around the C++ loop model (model/) with the Verilated cuatro_ctrl, on delay tables written by the dline bench (tests/cases/model_dline_*.txt) and a flat 130 µA pump table that stands in until the pump bench writes one. The model steps once a reference edge: the line delay follows D(band, Vc) from the table with one cycle of latency, the pump adds I(Vc)·(|e| less the dead zone of the steering mode)/C to Vc, and sign, win_in, win_out and harm come from edge times. The Icarus reset test (tb/reset_test.sv) counts unknown output bits after reset. The logic bench gives 13 failed checks, unreachable_flagged = 1 and x_outputs = 0 (`make logic`). The cold starts at 900 and 1200 MHz on the tt table lock in the band the search should pick, the references above band 0 and below band 3 raise cal_fail without lock, the band write and the reset in the middle of a search recover, and the 2% steps at 1200 MHz relock within 2 ps in 9 reference cycles. Every failed check is in the cases at 600 MHz (cold start, both 2% steps and the end stop, which runs in band 3), where g in band 3 passes 1 and the model's loop oscillates. On the ss table of the previous dl_bias the search picks band 0 at 1200 MHz and the loop stalls 11.5 ps early, inside the 12 ps dead zone of the s-high mode, with lock asserted. The logic releases the loop 40 reference cycles after rst_n rises (two cycles of reset synchroniser, one quiet cycle, two decisions of three cycles and the release) and asserts lock no sooner than 28 reference cycles after that, so a cold start counted from reset takes at least 68 reference cycles, against the 64 of the cold start row. The schedule must shrink before the model bench can meet that row.

## CPU time

Every deck runs under one solver setting (trap, default tolerances, 1 Gohm shunt) with a maximum step of 1 ps, on one thread.

| Run | CPU time | Note |
|---|---|---|
| loop deck, 46.7 ns, tt | 1580 s | loop bench, CI run of this revision, with three line decks of about 110 s each for the band choice before it |
| dline bench, tt | 1569 s | CI run of this revision, four band transients, two at a time |
| one kick transient, 20 kicks on ph4, 40 cycles at 1200 MHz, tt | 910 s | kick bench, `make kick`, run beside a CI run |
| behavioural loop | 6.2 to 6.8 s | `make behavioural` |
| whole CI on 8 cores | 2421 s | `bash .ci/run` on a clean clone of this revision, sharing the machine with the end of an earlier CI run |

The loop deck holds 1227 transistors and no kit cell. With the kit cells' extracted wiring in it, the same loop ran four to five times slower and less robustly, which is why the IP's decks write those cells as bare devices with their pins' extracted capacitance. The loop deck is under the 30 minutes a corner that would call for the two-run form (behavioural settling and ten cycles on transistors), so that form is not prepared.

## Not run in this revision

The loop and the delay line run at tt, ss and ff in CI, where ss gives no figure. No mismatch run, no jitter estimate, no crossing of corners, no run with wire = 2, no model fitted from block benches at each corner and no comparison of the model with the transistor loop exists yet, so the datasheet gives no spacing, jitter, fitted gain or margin-under-doubled-wire figures. The transistor loop deck runs without the control logic, whose figures come from the logic bench around the model.
