# Pump current over the window, attempt 1

## Change

Both bias amplifiers (cp_bias_src, cp_bias_snk) were given a mirror output stage. The input pair drives two diode loads, and each diode is copied to the output, one side directly and the other through a second mirror, so the output is no longer held above the pair's drain. cp_core was unchanged. cp_ref was an intermediate version (Np1 and Np2 of 8 fins, 12- and 6-fin switches).

## Run

Pump bench at ss, build/sim/h2_pump_t1_ss (schematic), with eleven levels of Vc from 0.12 to 0.545 V at 1200 MHz, two cycles a level. The down levels were then taken in rising order, so the first of them (0.12 V) followed a step from 0.545 V and its value includes settling.

## Figures

| Figure | Value |
|---|---|
| Iup at 0.12 V / 0.333 V / 0.545 V | 172.0 / 164.5 / 124.4 µA |
| Idn at 0.12 V / 0.333 V / 0.545 V | 147.5 / 160.7 / 162.1 µA |
| mismatch_pct, iup_dev_pct, idn_dev_pct | 23.2, 23.5, 9.3 |

A scratch rerun of the window deck with more nodes recorded showed that at 0.545 V the amplifier held vbp_cp near 0.25 V with the replica drain on Vc, so the output range was no longer the limit. The core switch dropped 0.087 V of the 0.12 V left between Vc and vdd, and the source ran short of current in triode.
