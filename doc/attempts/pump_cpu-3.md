# Pump bench within 250 s of CPU a corner, attempt 3

## Change

Every .tran of the pump bench of attempt 2 at a 2 ps maximum step instead of 1 ps, with nothing else changed. The bench's own script and measurements ran on copies of the decks, outside the committed bench.

## Run

The pump bench at tt, schematic, once at 1 ps (`signoff sim signoff/cuatro.toml pump --corner tt`) and once at 2 ps on the same netlists, on the shared machine under a similar load.

## Figures

| Figure | 1 ps | 2 ps |
|---|---|---|
| cpu_s | 570.6 s | 447.3 s |
| narrowest switch pulse, 1200 MHz | 9.29 ps | 9.03 ps |
| switch pulse at zero error, delayed mode | 28.86 ps | 28.95 ps |
| charge ratio, delayed mode, up / down, 1200 MHz | 1.0120 / 1.0682 | 1.0105 / 1.0721 |
| charge ratio, masking mode, up / down, 1200 MHz | 1.0513 / 1.1268 | 1.0470 / 1.1275 |
| charge ratio, delayed mode, up / down, 600 MHz | 1.0051 / 1.1209 | 1.0075 / 1.1242 |
| charge ratio, masking mode, up / down, 600 MHz | 1.0431 / 1.1485 | 1.0466 / 1.1363 |
| worst single error, delayed mode, 600 MHz | 55.34% at −4 ps | 48.00% at −4 ps |

The 2 ps step saved about a fifth of the CPU, not half, because the pulse edges and source breakpoints already hold the step under 2 ps for much of each cycle. The narrowest switch pulse moved by 0.26 ps and the masking-mode DN ratio at 600 MHz by 1.1%, so the 2 ps step does not meet the 0.1 ps agreement that a coarser step needs, and the bench stays at 1 ps.
