# Pump bench within 250 s of CPU a corner, attempt 1

## Change

The kit inverters that drive the pump decks (INVx2_ASAP7_75t_R, nine a deck) were written as bare devices at the kit size, with the input pin's extracted capacitance beside them (bench_inverter_driver in bench/common.sh), and nothing else in the decks was changed. The pump itself holds about 165 BSIM-CMG devices against the drivers' 18, so the drivers were expected to matter far less than in the loop deck.

## Run

The delayed-mode sweep deck and the preset deck of the previous revision, at tt and 1200 MHz, each once with the kit cells (inside `signoff sim signoff/cuatro.toml pump --corner tt`) and once with the bare drivers (the same deck.sp files with the driver subcircuit in place of the kit cell), schematic. Both ran on the shared machine while other worktrees simulated, so the CPU times carry that load.

## Figures

| Figure | kit cells | bare drivers |
|---|---|---|
| delayed-mode sweep deck, CPU | 183.7 s | 159.0 s |
| preset deck, CPU | 63.5 s | 61.7 s |
| charge ratio, delayed mode, up / down | 1.0144 / 1.0663 | 1.0157 / 1.0669 |
| worst single error, delayed mode | 46.96% at −4 ps | 47.56% at −4 ps |
| switch pulse at zero error, delayed mode | 28.85 ps | 28.86 ps |
| charge lost to the overlap at −192 and −40 ps | −0.80%, −8.62% | −0.77%, −8.79% |
| cycles to preset Vc | 6 | 6 |
| Vc step, up / down | 1.549 / −2.166 mV | 1.551 / −2.167 mV |

The drivers cost 3 to 13% of a pump deck's CPU, not the four to five times of the loop deck, and the figures agree within 0.2% of the ratios. The ceiling was not reached by this change alone.
