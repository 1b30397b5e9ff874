# Retime bench within 100 s of CPU a corner, attempt 2

## Change

The window sweep, the sign deck and the 600 MHz deck were replaced by one deck at 1200 MHz. ngspice stops at every reference cycle, and the control script moves one of two ph8 sources in series while it is idle, so each window test is planned from the flags of the tests before. Each edge is searched from the typical corner's edge scaled by the release delay measured on edge 1, in steps of 2.8 ps, and the run ends once every edge lies between two tests no more than 2.85 ps apart. The races, the release and harm share the run's first eight cycles. The 600 MHz margins are taken from the same run's delays. The first schedule held five fixed cycles (edge 0 with no ph8 edge, edge 1 on ph0, and the three race samples).

## Run

Retime bench (`signoff sim signoff/cuatro.toml retime`), schematic, on the shared machine.

## Figures

At tt the search used 12 cycles (11.35 ns) and 114.3 s of CPU, with every figure in place. The window flags then changed only between the late side and the inside of the windows, and the early side's changes were missing: win_in's latest change was 465.3 ps after ph0 against 476.8 ps in the sweep bench, so its setup margin read 239.6 ps against 228.2 ps. The schedule was rejected for that, and edges 0 and 4 became fixed cycles with ph8 a quarter period early (six fixed cycles). That version used 13 cycles (12.18 ns) at tt in 106.9 s, 17 cycles (15.52 ns) at ss in 131.5 s, and 13 cycles at ff in 129.5 s, because the wide edges at ss lay 6 to 7 ps beyond their linear hints and took four tests each.
