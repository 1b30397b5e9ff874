# Model against transistors after a phase step, attempt 7

## Change

Two parts of the circuit that attempt 4 left out (landing review L25). The front cell is a dl_cell on the line's own vbn and vbp, so ph0 is the reference delayed by one starved stage. Each launch's ph0 is now the reference edge plus the front's delay at the bias that the front sees when the reference crosses it, and every comparison, release and sample takes ph0 from there. The front's delay against Vc is the reference's rise to ph0's rise in the same short-deck runs that give the line's flights (bench/line_flight.cir, written by bench/loop_fit.sh as step_front.txt). The charge's timing comes from the pump path deck (bench/pump_path.sh), in which the pfd is driven by two copies of the line's front in the band in use at the 1200 MHz lock point. Its centroids for a down lead and an up lead of 40 ps move the pump table's centroids of each sign by their difference from the table's at ∓40 ps. Nothing is fitted to the loop's response. Both runs are part of the loop bench's block runs at each corner.

## Run

ss: `LOOP_FREQUENCIES=1200 signoff sim signoff/cuatro.toml loop --corner ss` on commit 9be8ae2, schematic, with the model comparison inside the bench.

tt: bench/loop_fit.sh run by hand at tt on commit 9be8ae2 (the same block runs that the loop bench makes, with the band table from the model bench's flights at vsearch at tt), then build/bin/step_bench on those block runs and on the ph0 and ph8 edges of the loop bench's 1200 MHz run at tt of commit 9d357db. The transistor deck is the same in both commits.

ff: `LOOP_FREQUENCIES=1200 signoff sim signoff/cuatro.toml loop --corner ff` on commit aef3700 (the same benches and model as 9be8ae2), schematic.

The machine was shared with three other workers, so the CPU figures are high against those of attempt 4.

## Figures

| Corner | band | first correction (transistors) | model_error_pct (attempt 4) | worst cycle | block runs' CPU | of which the path deck |
|---|---|---|---|---|---|---|
| tt | 1 | 15.05 ps | 14.26 (3.56) | 1 | 856.4 s | 219.9 s |
| ss | 0 | 10.55 ps | 11.06 (29.16) | 0 | 723.8 s | 210.5 s |
| ff | 2 | 16.23 ps | 23.16 (9.18) | 1 | 847.2 s | 218.5 s |

Responses in ps against each one's settled phase before the step, cycles 0 to 6 (transistors / model):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| tt | −41.16 / −41.67 | 15.05 / 12.91 | 11.92 / 13.41 | 6.49 / 7.81 | 2.92 / 3.78 | 1.05 / 1.52 | 0.25 / 0.50 |
| ss | −40.50 / −41.67 | 10.55 / 11.42 | 12.28 / 12.96 | 7.08 / 7.36 | 3.21 / 3.07 | 1.05 / 0.74 | 0.13 / −0.12 |
| ff | −41.66 / −41.67 | 16.23 / 12.47 | 11.19 / 12.77 | 6.72 / 8.10 | 3.71 / 4.73 | 1.94 / 2.65 | 1.01 / 1.38 |

| Corner | front, ps a mV | line (ph0 to ph8), ps a mV | path centroid, dn / up lead | shift from the pump table, dn / up |
|---|---|---|---|---|
| tt | 0.61 | 5.2 | 72.55 / 18.64 ps | +13.8 / +15.1 ps |
| ss | 0.48 | 4.2 | 108.65 / 31.53 ps | +21.5 / +18.3 ps |
| ff | 0.52 | 4.1 | 48.52 / 9.97 ps | +6.6 / +10.3 ps |

At ss the share of the first correction that reaches the next comparison is now about 0.47 in the model against 0.46 on transistors, and the worst difference is the step's own cycle, where the transistors see 1.17 ps less than the step itself. The front cell carries most of the change, and the path deck's later charge takes about 0.35 ps more out of cycle 1. At tt the same two changes take the model from 15.02 to 12.91 ps in cycle 1, where the transistors give 15.05 ps, so attempt 4's 3.56% rested on two errors that cancelled, as the landing review found. ff goes the same way and further, from 14.74 ps without the front to 12.47 ps against 16.23 ps, so the row is missed there. With the front in, the transistors put 0.56 (tt), 0.46 (ss) and 0.59 (ff) of the whole correction into the first cycle, and the model 0.49, 0.47 and 0.49. The front's share is the same at every corner (0.12 of the line's change), so what the model still lacks at tt and ff is a part of the first cycle's correction that grows with the corner's speed. The charge's timing from the path deck takes 0.1 to 0.4 ps out of cycle 1 at the three corners, so it is not that part. The next block run to try is the one that attempt 6 named, a flight with Vc stepped at known times while the edge is in the line, which measures how much of a step the edge in flight takes at each corner against the model's stage midpoints and dl_bias's lags. model_agreement stays pending at 23.16% (ff).
