# Loop bench CPU, attempt 3

## Change

The specification's two-run form for the 600 MHz run, tried at tt and not kept. The 1200 MHz run stayed whole.

- Fit: two flights of the whole line (bench/dline_flight.cir with a lead, as in bench/line_flight.cir) in the band in use, each launched half a period after a falling edge, 15 mV either side of the lock point that the short deck's flight at vsearch and a log-slope of 6 /V gave. The line's delay was taken as D(v) = D1·exp(−s·(v − v1)) through the two.
- Settling run: the loop deck with a behavioural line in place of vcdl (nine timer cells, each turning when its input crosses vdd/2 and crossing vdd/2 itself one eighth of D(Vc) later) and every other block of the loop on transistors (ref_buf, pfd, the charge pump with cp_ref, loop_cap, retime), from the same preset as the whole run (hold 3 periods, 24 after the release, window 8), at a 2 ps maximum step. It gave settle_cycles and start_error_ps, and its end state (Vc half a period before the end, cp_ref's servo and filter nodes).
- Ten cycles on transistors: the whole loop deck at 1 ps from that state, hold low and Vc moved by ln((T + φ)/(T + φ − 6 ps))/s so that ph8 would come 6 ps early against the settling run's phase φ, inside retime's narrow window. Three periods of hold, ten cycles after the release, the last eight as the window for static phase, ripple and power, with harm and win_in read over the window.

## Runs

`LOOP_FREQUENCIES=600 signoff sim signoff/cuatro.toml loop --corner tt` on the changed bench (commit 238e05f plus the change), run alone on the 8-core machine. The whole run's figures come from `signoff sim signoff/cuatro.toml loop --corner tt` on commit 238e05f, run alone just before, with one other ngspice run at a time beside it for part of its length.

## Figures

| Part | Two-run form | Whole run |
|---|---|---|
| fit flights (two, side by side) | 53.3 + 65.6 s | |
| cp_ref preset | 76.3 s | 59.5 s |
| settling run, 45 ns at 2 ps | 288.1 s | |
| transistor run, 21.7 ns at 1 ps | 762.3 s | |
| whole loop deck, 45 ns at 1 ps | | 1426.6 s |
| CPU of the 600 MHz run | 1245.6 s | 1486.1 s |

| Figure | Settling run | Ten cycles on transistors | Whole run |
|---|---|---|---|
| line at the fit points | 1538.8 ps at 0.5336 V, 1772.1 ps at 0.5036 V, s = 4.70 /V | | |
| delay error at release | 115.4 ps | | 107.9 ps |
| settle cycles | 10 | 3 (not settled before the window) | 9 |
| static phase error | 2.12 ps | 4.15 ps | 2.18 ps |
| ripple, peak to peak | 1.86 ps | 5.83 ps | 0.035 ps |
| first error after the release | −115.4 ps | +9.13 ps (aimed at −3.9 ps) | −107.9 ps |
| power | | 0.851 mW | 0.596 mW |

The transistor run started 13 ps later than aimed: at the settling run's lock point the transistor line in the loop is about 0.8% slower than the two running flights put it, which is more than the 6 ps offset. From there the error fell 9.13, 7.98, 8.21, 6.14, 4.56, 3.61, 3.05, 2.71, 2.52, 2.38 ps over the ten cycles, the slow approach of the last few picoseconds that the whole runs also show (L24 in the design review), so it was not within 2 ps of its final phase before its window and the bench failed. Its static phase, ripple and power are taken over a window that is still settling and do not stand. The settling run's ripple, 1.86 ps against 0.035 ps on transistors, is the behavioural line and the 2 ps step, so ripple could not come from it either.

The form saved 240 s (16%) of the 600 MHz run and would need a transistor run longer than ten cycles, or a lock point known within about 1 ps, to give its figures. Neither is within reach: a line flight differs from the running loop's line by more than that, and a longer transistor run gives back the saving. The whole run is kept.

## What the three attempts show

Run alone at tt on commit 238e05f the loop bench took 2253.3 s: the 600 MHz deck 1426.6 s (31.7 s a simulated ns), the 1200 MHz deck 687.5 s (35.9 s a simulated ns), cp_ref's presets 59.5 and 50.2 s and the band flights 29.5 s. The deck holds about 1230 transistors (the line with its phase loads about 560, retime about 360, the charge pump about 160), and at a 1 ps maximum step every one of them is evaluated about 2.7 times a picosecond, so CPU follows simulated time at about twice the 18 to 20 s a ns that the CPU budget assumed. The least that the 600 MHz run can simulate is its hold, its settling (up to 13 cycles at ff) and its eight-cycle window, 24 periods or 40 ns, which is about 1270 s alone and over the bench's 1100 s ceiling for both frequencies by itself. A 2 ps step halves it but moved static phase by up to 0.58 ps and ripple by 0.33 ps (attempt 2). The ceiling is therefore out of reach for this deck at a 1 ps step, and ci_cpu_budget stays in signoff/pending with these figures.
