# Loop gain within 0.25 to 0.6, attempt 1

## Change

dl_bias lost the clamp on its control current (a one-fin device with its gate at vdd under the input) and its 130 nm floor device. The control current now comes from a square-law lvt input with its source at ground, the floor from two long rvt devices in series, and a small vc-gated subtraction acts only below the part of each band in use. The cells were made faster (8-fin starving devices and switches) so that band 0 reaches 1200 MHz at ss, and vsearch moved to 0.60 vdd. With the delay's log-slope S then between 4.5 and 6.9 /V over the used parts, the pump of eight times Iref gave g near 2.4, and the transistor loop oscillated at ss. The pump's core went from eight times its replica to 1.1 times (22 fins against 20), its switches to 4 fins, and Cref from 43 fF to 41.7 fF, which centres g in the allowed span.

## Run

dline bench at tt, ss and ff (schematic) for the delay tables, pump bench at tt, ss and ff (schematic) for Iup and Idn against Vc and the dead zones, retime bench at tt, ss and ff (schematic) for the window edges, then build/bin/model_bench on each corner's tables and figures. These are the inputs that the model bench gathers at each corner; the model bench itself reruns them in CI.

## Figures

| Corner | g_min | g_max | g_min up / down | g_max up / down | Icp at 1200 MHz |
|---|---|---|---|---|---|
| tt | 0.284 | 0.548 | 0.284 / 0.289 | 0.540 / 0.548 | 19.7 µA |
| ss | 0.256 | 0.438 | 0.257 / 0.256 | 0.438 / 0.436 | 21.4 µA |
| ff | 0.362 | 0.597 | 0.362 / 0.374 | 0.578 / 0.597 | 18.2 µA |

Both rows are met, from the model on schematic tables. The margins are small (0.006 above 0.25 at ss and 0.003 under 0.6 at ff), because the spread of S over corners and bands (1.52) times the spread of Icp over corners (1.17) leaves a ratio of 2.33 against the 2.4 that the two limits allow. Before this change the model gave g from 0.07 to 1.8 on the earlier tables with a flat 130 µA pump.
