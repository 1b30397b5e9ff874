# Loop bench CPU, attempt 2

## Change

Two changes after attempt 1. The band choice takes one flight a band at vsearch on the dline bench's short deck (bench/line_common.sh, four times the flight from ph0 to ph2, each band after a falling edge at half the band below's flight times 1.55), in place of a whole-line flight per decision. The 600 MHz loop deck was tried at a 2 ps maximum step.

## Runs

The band flights at tt on the headers of the CI run of commit 02fe124, by hand (bench/line_common.sh's search_flights): bands 0 to 3 at 449.8, 674.7, 1023.5 and 1538.8 ps in 33.3 s of CPU, picking band 3 at 600 MHz and band 1 at 1200 MHz, as the whole-line flights did in 194.5 s in that CI run.

The 600 MHz loop decks of that CI run at tt, ss and ff, run again by hand with tmax = 2p, three at once on the 8-core machine, and measured with the loop bench's own command.

## Figures

| Figure | tt, 2 ps | tt, 1 ps | ss, 2 ps | ss, 1 ps | ff, 2 ps | ff, 1 ps |
|---|---|---|---|---|---|---|
| delay error at release | 107.863 ps | 107.866 ps | 187.265 ps | 187.276 ps | 482.221 ps | 482.272 ps |
| settle cycles | 9 | 9 | 10 | 10 | 13 | 13 |
| static phase error | 2.433 ps | 2.180 ps | 0.056 ps | 0.039 ps | 4.015 ps | 4.599 ps |
| ripple, peak to peak | 0.006 ps | 0.035 ps | 0.024 ps | 0.026 ps | 0.503 ps | 0.175 ps |
| power | 0.5958 mW | 0.5957 mW | 0.4320 mW | 0.4320 mW | 0.7703 mW | 0.7701 mW |
| CPU | 872.0 s | 1729.2 s | 851.3 s | 1721.5 s | 908.8 s | 1724.4 s |

The 1 ps figures are the CI run's, where about twenty runs shared the cores, so the CPU columns do not compare. The 2 ps step moved the static phase by 0.25 ps at tt and 0.58 ps at ff and the ripple by 0.33 ps at ff, over the 0.1 ps within which a 2 ps step may serve, so the 600 MHz deck stays at 1 ps. The band choice is kept.
