# Retime bench within 100 s of CPU a corner, attempt 3

## Change

The search's hints for the wide window scale with the 1.2th power of the release delay, which is how the wide edges moved against the release delay at tt, ss and ff in the CI run of commit 96e42a3, and each edge's first test lies half a step outside its hint.

## Run

Retime bench at tt, ss and ff, one after the other, schematic, on the shared machine with three to five other ngspice runs of other benches beside it.

## Figures

Every corner took two tests an edge and 13 cycles (12.18 ns simulated), which is the least this schedule allows: six fixed cycles and eight tests. CPU was 142.8 s at tt, 130.0 s at ss and 150.2 s at ff. A second run of the same deck at commit 09a6bb4, which changes only its comments, gave the same figures in 133.3, 147.1 and 126.5 s with a load average of about 7 on the machine's 8 cores. The same 12.18 ns at tt had taken 106.9 s in attempt 2 under a lighter load, so the machine's load moves the figure by about 40%. Under that lighter load the sweep bench took 546.9 s at tt, against 385 s in the CI run of commit 96e42a3, which puts this deck at an estimated 75 s in the CI's conditions, but no run here was made alone, and the ceiling of about 100 s is not shown met.
