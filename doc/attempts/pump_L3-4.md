# Pump current over the window, attempt 4

## Change

Two changes aimed at the rise of Iup at the top of the window were tried in DC sweeps of cp_bias_src, cp_bias_snk and cp_core with an ideal Iref (scratch decks, not kept), from the design of attempt 3:

1. A cascode under the replica's iref copy in cp_bias_src (gate at vsearch, a new port), so that the copy runs at one drain voltage over the window.
2. The second mirror of the cp_bias_src output stage cut from 4 to 3 fins, to move the replica drain's offset against Vc.

## Run

DC sweeps of Vc from 0.10 V to vdd in 10 mV steps at tt, ss and ff, up and down held in turn. No pump bench was run with either change.

## Figures

| Change | Corner | Iup | Iup deviation from Icp | Up/down mismatch |
|---|---|---|---|---|
| none (attempt 3) | tt | 152.6 µA at 0.58 V | 3.4% | 3.0% |
| cascode | tt | 138.3 to 141.7 µA over the window | 3.8% | 9.1% |
| cascode | ss | 145.2 to 152.2 µA over the window | 5.8% | 9.6% |
| 3-fin mirror | tt | 151.9 µA at 0.58 V | 3.0% | 3.0% |
| 3-fin mirror | ss | about 156 µA at 0.545 V | 3.0% | 3.4% |

Icp is the mean of Iup and Idn at vdd/2, as in the pump bench.

The cascode flattened Iup but lowered it by about 6% against Idn, so the mismatch grew past the limit. The 3-fin mirror lowered the tt top by only 0.5% and the ss top by 2%. Neither was kept.
