# dline bench within 240 s of CPU a corner, attempt 4

## Change

From attempt 3: every flight of the line table and every flight at vlow starts after a falling edge at half its expected flight, as in a line locked at that period, because a flight from rest ran 5.5 to 10.7% slow in bands 1 to 3 (doc/failures.md, "Line flights from rest"). The rows at vsearch run a band at a time, each lead taken from the band below, and the flights at vlow likewise, each lead from the band below at vlow and the two bands' ratio at vsearch. The whole line's check flights in band 0 still start from rest. This restores the running line's lock points and band picks, and costs CPU.

## Run

`signoff sim signoff/cuatro.toml dline` at tt, ss and ff on commit 6536e0d, schematic, one corner at a time, with the loop, pump and retime benches of the project running on the same machine (load average 4 to 6).

## Figures

| Corner | cpu_s | line table | comparator | whole line, vlow / vsearch / vhigh | short flights at vlow |
|---|---|---|---|---|---|
| tt | 382.6 s | 164.1 s, 14 rows | 22.7 s | 44.9 / 19.5 / 13.1 s | 118.3 s |
| ss | 366.7 s | 159.3 s, 14 rows | 10.1 s | 44.2 / 16.6 / 15.4 s | 121.1 s |
| ff | 295.7 s | 139.2 s, 13 rows | 23.0 s | 24.9 / 11.5 / 12.3 s | 84.8 s |

The ceiling of 240 s is missed at every corner on this machine's load. A flight after a falling edge costs little more than one from rest in the table (band 3 at vsearch at tt: 14.3 against 13.3 s, hand-run), but at vlow the falling edge has to cross the slow chain first (band 3 at tt: 45.7 against 18.1 s). Together with attempts 1 to 3 this shows the bench near 300 to 380 s a corner under load. The range rows hold with wide margins either way, so what the CPU buys is the lock table's fidelity to the running line.
