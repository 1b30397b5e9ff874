# Pump current over the window, attempt 5

## Change

On top of attempt 3, Cir on iref in cp_ref was raised from 20f to 100f. Np2 is wide (48 fins) and its gate carries the servo's ripple, so iref carried a ripple at the reference rate into every bias copy.

## Run

First a scratch rerun of the tt window deck of attempt 3 with only Cir changed, then the pump bench at tt, ss and ff in build/sim/h2_pump_tt, build/sim/h2_pump_ss and build/sim/h2_pump_ff (schematic), the runs of the final design.

## Figures

In the scratch rerun at tt, Iup at 0.58 V fell from 155.5 to 153.3 µA, 3.8% over Icp (147.6 µA), and Idn stayed within 148.3 to 152.7 µA.

| Corner | Iup range | Idn range | icp_ua | mismatch_pct | iup_dev_pct | idn_dev_pct |
|---|---|---|---|---|---|---|
| tt | 146.7 to 153.3 µA | 148.3 to 152.7 µA | 147.6 | 2.8 | 3.8 | 3.4 |
| ss | 159.5 to 162.5 µA | 158.7 to 162.5 µA | 159.6 | 1.8 | 1.9 | 1.8 |
| ff | 134.8 to 141.5 µA | 137.9 to 143.1 µA | 136.8 | 3.7 | 3.5 | 4.7 |

Iup and Idn are within 5% of each other and of Icp over the whole window at every corner. The least margin is Idn at the top of the window at ff (4.7%).
