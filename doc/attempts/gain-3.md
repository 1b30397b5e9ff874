# Loop gain within 0.25 to 0.6, attempt 3

## Change

N·Cref re-centred on the g of attempt 2: Cref went from 41.7 to 58 fF (the geometric centre of 0.183 to 0.423 moved to that of 0.25 to 0.6), cp_ref's top switches from 12 to 16 fins and its discharge switch from 6 to 8 fins so that Cref still settles inside each phase, and Cx from 200 to 278 fF to keep the ripple on x. The other blocks and the dline and retime tables were those of attempt 2.

## Run

Pump bench (`signoff sim signoff/cuatro.toml pump --corner X`, schematic) at tt, ss and ff, then build/bin/model_bench on each corner's new pump table and figures with the dline table and retime figures of attempt 2's model bench at the same corner.

## Figures

| Corner | Icp | charge ratio, delayed mode, up / down | Iup, Idn mismatch | g_min | g_max | cold start, relock |
|---|---|---|---|---|---|---|
| tt | 26.88 µA | 0.801 / 0.891 | 0.86% | 0.3356 | 0.4945 | 48, 10 cycles |
| ss | 28.72 µA | 1.014 / 1.189 | 10.69% | 0.3647 | 0.5768 | 48, 9 cycles |
| ff | 24.91 µA | 0.805 / 0.941 | 2.56% | 0.3387 | 0.5873 | 52, 13 cycles |

Both g rows are met, but the change was not kept. The charge ratios rose with the current, so g rose by 1.49 to 1.85 against the 1.39 intended, and g_max at ff came within 0.013 of its limit. With one cycle of latency a g near 0.59 rings, and the model's relock at ff took 13 cycles, over the 12 allowed. At ss the source ran out of headroom at the top of the window (Iup 25.0 µA at 0.545 V against 29.6 µA at 0.12 V), which put the mismatch at 10.7%. The ratio's own spread is the cause to remove, so the next attempt works on the pump's pulse current (attempt 4).
