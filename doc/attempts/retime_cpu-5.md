# Retime bench within 100 s of CPU a corner, attempt 5

## Change

Two changes to the one-deck search of attempt 3. The hints start from this bench's own tt edges (-29.1, +22.43, -60.4 and +70.9 ps at a release delay of 49.15 ps) and scale with a power of the release delay, first 1.08 for the narrow window and 1.18 for the wide one, as the edges moved at tt, ss and ff in attempt 3. Edge 3, which was a test, carried the narrow late edge's first test half a step inside its hint, so that win_in would also leave the window through the early sampler on edge 4.

## Run

Retime bench at tt, ss and ff, schematic, on the shared machine.

## Figures

The runs showed that the samplers remember ph8's last falling edge. A wide early test at ss 90 ps after the 1.2T race's pulse ended read -88.77 ps as inside, where tests with 295 ps of ph8 low before them read -88.56 ps as outside, so the wide early edge of attempt 3 at ss (-90.18 ps) was 0.2 to 4.4 ps too far out. The narrow late test on edge 3, 200 ps after the 1.6T race's pulse, read +21.03 ps as outside at tt, where tests long after any pulse had read it inside. With the quarter-period tests that followed, every test of the final deck has 380 ps or more of ph8 low before it, as with a clock of half a period, and edge 3 went back to ph8 on ph0 with no test. With the wide early edge of ss measured again without that bias (-87.16 ps), its power became 1.13 and the wide late one's stayed 1.18. The final deck uses 14 cycles (13.02 ns) at every corner, one more than attempt 3, and took 115.2 s at tt, 147.0 s at ss and 153.7 s at ff with a load average of about 5 on the machine's 8 cores, so the ceiling of about 100 s is still not shown met.
