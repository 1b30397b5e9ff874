# Loop bench CPU, attempt 1

## Change

The loop bench no longer waits for the IP to preset itself. Each frequency first runs cp_ref alone (bench/cpref_preset.cir: the reference through ref_buf with the line's front cell, div4 and cp_ref on its outputs, vref_gen, and cp_bias_src and cp_bias_snk on iref with Vc held at vsearch by vc_preset) for 14 periods at 600 MHz and 22 at 1200 MHz. The loop deck then starts from its operating point with hold high, so vc_preset holds Vc at vsearch, and with cp_ref's nodes x, vg, vgz, diode, filter and iref held at the levels that the preset run left 1 ps before its end. The hold is three periods and the run ends with an eight-cycle window for static phase, ripple and power. The 1200 MHz deck runs at a 2 ps maximum step and the 600 MHz deck at 1 ps.

The band choice follows the search's two binary decisions (band 2, then band 3 or band 1, with band 0 confirmed by its own flight), and the two frequencies share a flight. Each flight starts from the operating point with the reference high, launches the measured rising edge 1.5 ns after the falling one, and stops once ph8 has risen or the period has passed without it.

## Runs

The tt figures come from `signoff sim signoff/cuatro.toml loop --corner tt` on the bench before commit 4e398d2, which ended the 600 MHz run 22 periods after the release (24 in the commit) and ran cp_ref's preset for 16 periods at 1200 MHz (22 from commit 0f1d1db). The ss figures at 600 MHz come from `signoff sim signoff/cuatro.toml loop --corner ss` on commit 4e398d2, whose 600 MHz decks are those of commit 0f1d1db. That run failed at 1200 MHz, where 16 periods of preset left iref moving 14.4 mV over their last four, so the ss figures at 1200 MHz come from bench/loop.sh of commit 0f1d1db run alone with LOOP_FREQUENCIES=1200 on the header and netlist that signoff wrote for ss. The ff figures come from `signoff sim signoff/cuatro.toml loop --corner ff` on commit 0f1d1db, whose printed cpu_s was 2377.1 s. The machine was shared with other ngspice runs (load average 4 to 7 on 8 cores), which inflates each run's CPU against the CI run of commit 96e42a3 (the old 1200 MHz deck took 30.7 s a simulated ns here against 19 s there).

| Run | tt | ss | ff |
|---|---|---|---|
| band flights | bands 1, 2, 3: 51.7 + 67.3 + 72.5 s | bands 0, 1, 2, 3: 46.8 + 61.4 + 54.4 + 61.8 s | bands 2, 3: 60.2 + 76.8 s |
| cp_ref preset, 600 MHz (14 periods) | 76.5 s | 88.5 s | 79.8 s |
| cp_ref preset, 1200 MHz | 52.9 s (16 periods) | 52.6 s (22 periods) | 69.4 s (22 periods) |
| loop deck, 600 MHz (1 ps) | 1749.7 s (25 periods) | 1727.2 s (27 periods) | 1645.8 s (27 periods) |
| loop deck, 1200 MHz (23 periods, 2 ps) | 533.7 s | 450.4 s | 445.1 s |
| whole bench | 2604.3 s | 2543.1 s | 2377.1 s |

The ss total takes the band flights and the 600 MHz decks from the signoff run and the 1200 MHz preset and loop deck from the run alone, where the flights of bands 0, 1 and 2 took 40.8, 49.9 and 59.2 s.

| Figure | tt 600 | tt 1200 | ss 600 | ss 1200 | ff 600 | ff 1200 |
|---|---|---|---|---|---|---|
| band | 3 | 1 | 2 | 0 | 3 | 2 |
| line delay at vsearch (band flight) | 1587.6 ps | 696.3 ps | 1507.9 ps | 686.7 ps | 1202.5 ps | 773.3 ps |
| delay error at release | 107.87 ps | 150.53 ps | 187.28 ps | 146.39 ps | 482.27 ps | 82.71 ps |
| settle cycles | 9 | 10 | 10 | 10 | 13 | 9 |
| static phase error | 2.167 ps | 0.886 ps | 0.039 ps | 2.279 ps | 4.599 ps | 1.231 ps |
| ripple, peak to peak | 0.088 ps | 0.142 ps | 0.026 ps | 0.212 ps | 0.175 ps | 0.176 ps |
| power | 0.596 mW | 0.665 mW | 0.432 mW | 0.504 mW | 0.770 mW | 1.016 mW |

The error of ph8 against ph0 at each ph0 edge from the release, in ps (the first three before the first correction):

- tt, 600 MHz: −107.87, −110.71, −110.59, −80.69, −51.62, −30.84, −16.49, −7.18, −1.75, 0.66, 1.52, 1.85, 2.01, 2.06, then 2.11 to 2.20
- tt, 1200 MHz: −150.53, −151.69, −151.78, −120.60, −81.39, −52.66, −31.85, −17.40, −8.23, −3.10, −1.00, −0.64, then −0.80 to −0.94
- ss, 600 MHz: −187.28, −188.75, −188.71, −142.47, −95.04, −59.61, −35.07, −18.61, −8.24, −2.64, −0.53, then −0.03 to −0.08
- ss, 1200 MHz: −146.39, −146.98, −147.08, −125.75, −90.77, −62.17, −41.03, −25.29, −14.26, −7.34, −3.69, −2.34, then −2.12 to −2.33
- ff, 1200 MHz: −82.71, −84.28, −84.28, −64.72, −42.74, −26.23, −14.76, −7.10, −2.56, −0.16, 0.80, 1.38, then 1.13 to 1.30

## A 2 ps step at 1200 MHz

The 1200 MHz loop deck of each corner was run again with tmax = 1p and measured with the bench's own command.

| Figure | tt, 2 ps | tt, 1 ps | ss, 2 ps | ss, 1 ps | ff, 2 ps | ff, 1 ps |
|---|---|---|---|---|---|---|
| delay error at release | 150.527 ps | 150.536 ps | 146.387 ps | 146.407 ps | 82.708 ps | 82.742 ps |
| settle cycles | 10 | 10 | 10 | 10 | 9 | 9 |
| static phase error | 0.886 ps | 0.935 ps | 2.279 ps | 2.321 ps | 1.231 ps | 1.288 ps |
| ripple, peak to peak | 0.142 ps | 0.126 ps | 0.212 ps | 0.249 ps | 0.176 ps | 0.055 ps |
| power | 0.6649 mW | 0.6647 mW | 0.5039 mW | 0.5038 mW | 1.0164 mW | 1.0161 mW |
| CPU | 533.7 s | 834.5 s | 450.4 s | 784.6 s | 445.1 s | 765.9 s |

The ff runs are the 1200 MHz deck of `signoff sim signoff/cuatro.toml loop --corner ff` on commit 0f1d1db and the same deck at 1 ps. At ff the ripple moved by 0.121 ps, over the 0.1 ps that a 2 ps step may move any figure, so the 2 ps step does not serve at 1200 MHz either, and the bench runs both frequencies at 1 ps. The other figures moved by at most 0.057 ps at every corner.

## Against the ceiling

The ceiling is 1100 s of CPU a corner. Every run here shared the machine, and the same decks ran 2.2 to 2.3 times slower a simulated ns than in the CI run of commit 96e42a3 (tt, 1 ps: 43.5 s a ns at 1200 MHz and 42 s a ns at 600 MHz against 19.7 and 18.1 s there), so the printed totals of 2543 to 2604 s say little about a run alone. Scaled by that factor, the bench with both decks at 1 ps would take about 820 s at 600 MHz, 380 s at 1200 MHz, 70 s of presets and 85 to 100 s of band flights at tt, about 1360 s in all (about 1220 s with the 2 ps step at 1200 MHz), so it is over the ceiling, and the 600 MHz deck alone takes about 60% of it. That deck's 27 periods cover the three-period hold, settling (10 cycles at ss, 9 at tt, 13 at ff in the CI run of commit 96e42a3) and the eight-cycle window. The scaled figures are an estimate, not a measurement of a run alone.
