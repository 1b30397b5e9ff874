# Loop gain within 0.25 to 0.6, attempt 2

## Change

The band ladder and vsearch were re-placed for the spread of tt, ss and ff (band steps near 1.5 at vsearch, vsearch at 0.76 vdd), which moves every lock point to a steeper part of its band's tuning curve. At the same time the model bench stopped taking g from the pump's held current and chords between table rows. It now computes g per direction as r·Icp·D·|d ln D/dVc|/C, with r the pump bench's charge per ps of error against Icp for the mode and direction, and the log-slope as a 10 mV centred difference on a monotone cubic through ln D of the dline bench's table.

## Run

Model bench (`signoff sim signoff/cuatro.toml model --corner X`, schematic) at tt, ss and ff, which runs the dline, pump and retime benches of its corner and then the model with the Verilated logic.

## Figures

| Corner | g_min (up, down) | g_max (up, down) | charge ratio, delayed mode, up / down | cold start, relock |
|---|---|---|---|---|
| tt | 0.2251 (0.2251, 0.2509) | 0.3335 (0.2977, 0.3335) | 0.733 / 0.807 | 48, 7 cycles |
| ss | 0.2749 (0.2749, 0.3186) | 0.4230 (0.3697, 0.4230) | 0.994 / 1.138 | 44, 7 cycles |
| ff | 0.1831 (0.1831, 0.2596) | 0.3790 (0.2649, 0.3790) | 0.596 / 0.820 | 48, 7 cycles |

gain_low is missed at tt and ff, and gain_high is met. The spread over corners (0.183 to 0.423, a ratio of 2.31) would fit within the 2.4 that the limits allow, but it is set mainly by the pump's charge ratio, whose spread of 1.9 between ff up and ss down comes from the pump and not from the line.
