# Pump current over the window, attempt 2

## Change

On top of attempt 1, the core switches were doubled to 32 fins (replica switches 4 fins) with 12-fin switch drivers, the core source and sink and their replicas were made 40n with twice the fins (160 and 20), the output-stage mirror diodes were made 40n, and the second mirror of each output stage was cut to 4 fins so that its node sits near the output. cp_ref was changed as in the final design.

## Run

Pump bench at ss, build/sim/h2_pump_t3_ss (schematic), two cycles a level.

## Figures

| Figure | Value |
|---|---|
| Iup range over the window | 151.1 to 161.8 µA (151.1 at 0.545 V) |
| Idn range over the window | 158.5 to 161.7 µA |
| icp_ua | 159.4 |
| mismatch_pct, iup_dev_pct, idn_dev_pct | 5.3, 5.2, 1.5 |

Only the top level missed. A scratch rerun of the window deck with the replica drain recorded showed it 12 mV below Vc and still rising at the end of the level, so the bias loop had not settled. The Rz and Cb of both amplifiers (10k and 200f) left a tail of about 2 ns after a step of Vc.
