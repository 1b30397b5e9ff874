# Retime bench within 100 s of CPU a corner, attempt 4

## Change

Each search cycle tested an early and a late window edge together where both were free: two ph8 pulses from one source, the first rising at the early test's offset and the second at the late one's, at least 50 ps apart and parted halfway between them, so that each sampler saw its own rising edge with the other edge 25 ps or more from its instant. The two narrow edges were never paired. Each test was read from its sampler's own flop (early, late, wide_early and wide_late inside retime) rather than from win_in and win_out, which combine two samplers.

## Run

Retime bench at tt, schematic, on the shared machine.

## Figures

The narrow late sampler read ph8 at +21.02 ps as outside when it followed a wide early test at -62.47 ps in the same cycle, where single tests of ph8 with half a period high had read +21.03 and +22.43 ps as inside in three earlier runs. The pulse before it moved that edge by at least 1.4 ps, so the narrow late edge came out at +19.63 ps, and the run took 14 cycles (13.02 ns, 147.7 s of CPU) because the paired tests left other brackets open longer. The pairing was taken out, and every test again puts one ph8 edge, high for half a period, in its cycle.
