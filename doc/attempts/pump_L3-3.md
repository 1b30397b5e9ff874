# Pump current over the window, attempt 3

## Change

On top of attempt 2, Rz and Cb of both bias amplifiers were changed from 10k and 200f to 3k and 40f. In a transient of the bias blocks and cp_core alone with an ideal Iref (scratch deck, not kept), a step of Vc then settled within about 1 ns at ss, tt and ff, at the middle and at both edges of the window, and ff no longer rang. The pump bench was changed to hold each level for three cycles and measure the last one.

## Run

Pump bench at tt, ss and ff in build/sim/h2_pump_tt, build/sim/h2_pump_ss and build/sim/h2_pump_ff (schematic). Those folders were reused by the runs of attempt 5, so the figures below are copied from the logs of these runs.

## Figures

| Corner | Iup range | Idn range | icp_ua | mismatch_pct | iup_dev_pct | idn_dev_pct |
|---|---|---|---|---|---|---|
| tt | 146.4 to 155.5 µA | 147.7 to 151.7 µA | 147.1 | 3.3 | 5.7 | 3.2 |
| ss | 159.7 to 162.5 µA | 158.4 to 162.4 µA | 159.3 | 2.1 | 2.0 | 1.9 |
| ff | 134.2 to 140.9 µA | 136.6 to 141.1 µA | 135.7 | 2.9 | 3.8 | 4.0 |

Every point is met except Iup at the top of the window at tt (0.58 V), which is 155.5 µA, 5.7% over Icp. The level is settled (155.4 and 155.5 µA in its last two cycles). A DC sweep of the same bias blocks and core with an ideal Iref of 17.86 µA gives 152.6 µA there, 3.4% over, so about 2% of the excess appears only with the switched reference and its ripple on iref and vref.
