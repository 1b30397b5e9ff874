# Phase spacing within 15 ps, attempt 2

## Change

Every instance takes its own 10 mV sigma of threshold offset whatever its fin count, so a starving device written as one instance carries a whole device's offset. In dl_cell each starving pmos is now eight 1-fin parts and each starving nmos four 1-fin parts, all at 40 nm. The parts' offsets average, and the pair runs at twice its old current density, since dl_bias's copies went from 8 to 4 fins (Nnd), 24 to 12 (Nrep) and 48 to 24 (Npdp) with every current kept. The extra overdrive lowers each part's share further. Each band capacitor is now an ideal capacitor behind its switch, scaled by cscale, in place of the kit inverter's gates, and the park devices and switches stay. That gives back 12 devices a cell, so the line has 652 transistors against 572 (50 a cell against 42).

Hand runs of the line's front (ref_buf, the front cell and stages 1 to 3 with their loads, band 0, Vc 0.4645 V, the reference at 1200 MHz, ss, schematic) chose the split. With one instance moved by 10 mV, ph1 moved as follows:

| Starving devices | Stage delay, rising / falling | pmos part moved, rising ph1 | nmos part moved, falling ph1 | Sigma a stage from the parts, pmos / nmos |
|---|---|---|---|---|
| one 16-fin pmos, one 8-fin nmos (present line) | 104.1 / 105.6 ps | 7.09 ps | 7.45 ps | 6.8% / 7.1% |
| four 2-fin pmos, four 1-fin nmos, twice the density | 111.7 / 114.5 ps | 1.50 ps | 1.39 ps | 2.7% / 2.4% |
| eight 1-fin pmos, four 1-fin nmos, twice the density (this attempt) | 111.7 / 114.5 ps | 0.76 ps | 1.39 ps | 1.9% / 2.4% |
| four 2-fin pmos, four 1-fin nmos at 80 nm, four times the density | 126.7 / 130.8 ps | 1.43 ps | 1.24 ps | 2.3% / 1.9% |
| eight 1-fin pmos, four 1-fin nmos at 80 nm, four times the density | 126.7 / 130.8 ps | 0.72 ps | 1.24 ps | 1.6% / 1.9% |

The sigma a stage is the shift of one part times the square root of the number of parts, over the stage delay.

The 80 nm parts ran the line 22% slower at the same Vc, which would cost 1200 MHz at ss (doc/failures.md, "Longer starving devices"). The 40 nm parts run 7% slower, so every lock point moves up.

The kit's gate capacitors ran the other way from cscale over the corners, so capacitors that keep the steps at tt would have put a lock point under the floor at ff (doc/failures.md). The three values, 3.5, 5.6 and 10.8 fF before cscale, come from the band delays at vsearch of a first set (4.3, 5.6 and 10.4 fF) at the three corners, with each band's lowest lock point estimated from those delays and the log-slope. The steps at vsearch are then 1.42, 1.56 and 1.69 at tt.

## Run

`signoff sim signoff/cuatro.toml spacing` at ss on commit 1c62a87's line, schematic, with the loop and model benches of the project sharing the machine (load average about 9 on 8 cores). The bench script of that run is commit 736ed4a's: a seed's second lock step took the nominal log-slope, and 14 of the 20 seeds needed one, all of which came within 1% of T. The bench now takes those steps as secants on the seed's own points. `signoff sim signoff/cuatro.toml dline` at tt, ss and ff on the same line, one corner at a time.

## Figures

Spacing bench, ss, 1200 MHz, band 0, seeds 1 to 20 of 10 mV sigma on all 652 transistors of vcdl:

| Figure | Value |
|---|---|
| spacing_ps, worst seed | 12.43 ps (seed 8, tap 3) |
| next seeds | 12.26 ps (seed 5), 10.03 ps (seed 20), 9.26 ps (seed 1) |
| median of the 20 seeds | 7.3 ps |
| spacing_systematic_ps, no mismatch | 2.52 ps |
| lock vc, nominal line | 0.48097 V (running flight 835.4 ps) |
| seeds' lock vc | 0.423 to 0.552 V, every running flight within 0.7% of T |
| cpu_s | 4349.9 s |

The row's 15 ps is met by 2.6 ps. The stretch row's 8 ps is missed, with 7 seeds over it. The bench's CPU is over seven times its ceiling of 600 s on this machine's load: 20 flights from rest and 34 running runs of 2.3 ns, at about 35 s of CPU a simulated ns.

dline bench, each corner's least lock margin over the comparator's floor against the previous line's (datasheet, CI run of commit 02fe124):

| Corner | Bands 0 to 3 at vsearch | fmin_mhz | fmax_mhz | overlap_pct | Lock margin (previous line) | Lowest lock point | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 490.6, 706.9, 1088.8, 1828.3 ps | 138.5 | 2346.3 | 79.6 | 21.5 mV (35.3) | band 1 at 918 MHz, 0.4434 V | 572.8 s |
| ss | 755.8, 1143.2, 1849.1, 3232.5 ps | 75.0 | 1494.9 | 77.9 | 15.3 mV (31.2) | band 0 at 875 MHz, 0.4168 V | 812.1 s |
| ff | 310.1, 426.9, 627.7, 1011.0 ps | 255.9 | 3673.2 | 81.1 | 16.4 mV (37.8) | band 3 at 600 MHz, 0.4553 V | 477.8 s |

| Corner | 600 MHz | 750 MHz | 900 MHz | 1200 MHz |
|---|---|---|---|---|
| tt | band 2, 0.4463 V | band 2, 0.4866 V | band 2, 0.5273 V | band 1, 0.4930 V |
| ss | band 1, 0.4264 V | band 1, 0.4696 V | band 0, 0.4219 V | band 0, 0.4818 V |
| ff | band 3, 0.4553 V | band 3, 0.4948 V | band 3, 0.5341 V | band 2, 0.4918 V |

range_low, range_high and band_overlap hold at every corner with wide margins, and the short deck agreed with the whole line within 0.9% at every corner (0.90% at ff and vhigh). The lock floor check holds, but its least margin fell to about half at every corner. The estimate that chose the capacitors put all three near 29 mV, and the line's log-slope is flatter than that estimate took (4.0 per volt between the spacing bench's two nominal lock runs at ss, against the 5.3 to 5.5 it assumed), which puts the lowest lock points lower. The loop's gain, which follows the same log-slope, has not been rerun on this line.

Loop deck, tt, 1200 MHz, band 1 (bench/loop.cir as bench/loop.sh writes it, with the `.tran` cut to 8 ns), the previous line and this one run side by side on the same machine:

| Line | Transistors in the IP (in vcdl) | CPU for 8 ns | CPU a simulated ns |
|---|---|---|---|
| previous, commit 9d357db | 1230 (572) | 522.5 s | 65.3 s |
| this attempt | 1310 (652) | 630.8 s | 78.8 s |

The split line costs 21% more CPU in the loop deck for 6.5% more transistors, on a machine loaded to about 9 on its 8 cores. Both runs reached 8 ns.

## Not in this revision

The change is kept as doc/attempts/phase_spacing-2.patch (patch -p1 from the project's root) and is not in this revision's line. Its lock-floor margins fall to 15.3 to 21.5 mV from 31.2 to 37.8 mV, and its flatter log-slope near the lock points lowers the loop gain, so that the model bench on its netlists (signoff sim at tt, ss and ff, schematic, run side by side on a loaded machine) gave g_min 0.2517, 0.2487 and 0.2117 and g_max 0.4452, 0.4889 and 0.4232, missing gain_low at ss and ff (cold start 52 cycles and relock 8, 6 and 10 cycles at the three corners). The loop and kick benches have not run on it, its band picks start the 600 MHz loop runs 520 to 580 ps from lock at tt and ss, and it costs 21% more CPU a simulated ns in the loop deck. The spacing bench of this revision therefore runs on the line of attempt 1, and phase_spacing stays open.
