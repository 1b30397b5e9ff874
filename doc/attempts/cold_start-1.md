# Cold start within 64 cycles, attempt 1

## Change

The sequencer's schedule was shortened as described in cold_start_stretch-1.md: the first race is launched on the first logic edge after the reset synchroniser, the loop is released 36 reference cycles after rst_n rises, and the lock detector counts samples from the third logic edge after release.

## Run

`build/bin/model_bench` (model with the Verilated logic) at 600, 900 and 1200 MHz and at 0.25% and 0.5% either side of every band boundary in the range, from an empty loop capacitor and one logic cycle of reset, with the figures file tests/cases/model_figures_known.txt (then named model_figures_tt.txt; tt block bench values: dead zone 12 ps with s high, narrow window −28.5 to +22.5 ps, wide window −58.5 to +70.5 ps, one cycle of latency).

## Figures

| Delay table | Pump table | g over the range | lock_cycles |
|---|---|---|---|
| tests/cases/model_dline_even.txt (synthetic) | model_pump_low_gain.txt | 0.259 to 0.263 | 60 |
| tests/cases/model_dline_even.txt (synthetic) | model_pump_even.txt | 0.387 to 0.394 | 60 |
| tests/cases/model_dline_even.txt (synthetic) | model_pump_high_gain.txt | 0.565 to 0.575 | 60 |
| tests/cases/model_dline_tt.txt (dline bench, schematic) | model_pump_tt.txt (flat 130 µA) | 0.108 to 1.18 | −1 |
| tests/cases/model_dline_ss.txt (dline bench, schematic) | model_pump_tt.txt | 0.073 to 0.456 | −1 |
| tests/cases/model_dline_ff.txt (dline bench, schematic) | model_pump_tt.txt | 0.178 to 1.81 | −1 |

All figures are from the model. With g inside 0.25 to 0.6 the row is met. On the tables of the present line, the cases that lock take 52 to 108 cycles at tt, 52 to 60 at ss and 52 to 72 at ff, and some never lock. At 600 MHz the tt and ff loops run to the bottom of the window with g over 1, and at ss band 2 reaches only 1581 ps there, short of the 1667 ps period. Just below a band boundary at ss (bands 1 and 2) and ff (band 3) the loop must reach the slow end of a band, where g is under 0.25. The row stays open on the line (gain_low, gain_high and range_low), not on the schedule.
