# Cold start within 64 cycles, attempt 2

## Change

The line and pump of gain-1.md, with the schedule of attempt 1 (release 36 reference cycles after rst_n rises, lock samples from the third logic edge after release).

## Run

build/bin/model_bench (model with the Verilated logic) on each corner's delay table from the dline bench, pump table from the pump bench and retime figures from the retime bench (all schematic), at 600, 900 and 1200 MHz and at 0.25% and 0.5% either side of every band boundary in the range, from an empty loop capacitor.

## Figures

| Corner | lock_cycles | relock_cycles |
|---|---|---|
| tt | 60 | 5 |
| ss | 56 | 6 |
| ff | 60 | 7 |

Met at every corner, from the model. The stretch target of 40 cycles stays out of reach (cold_start_stretch-1.md).
