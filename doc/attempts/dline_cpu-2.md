# dline bench within 240 s of CPU a corner, attempt 2

## Change

From attempt 1: the line table's second row of every band is at vhigh instead of 20 mV above vsearch, so the four separate vhigh flights went. cp_cmp's sweeps cover ±50 mV about vref at 0.5 mV steps. A comparator run whose dc sweep fails to start is run again with +10 mV and then with −5 mV, and such a failed run costs about 10 s.

## Run

`signoff sim signoff/cuatro.toml dline --corner ss`, then `--corner tt`, schematic, two ngspice runs at a time, with other benches of the project running on the same machine.

## Figures

| Corner | load average | cpu_s | line table | comparator | whole line, vlow / vsearch / vhigh | short flights at vlow |
|---|---|---|---|---|---|---|
| ss | about 4 to 5 | 231.7 s | 104.0 s, 19 rows | 8.3 s | 36.7 / 15.3 / 13.8 s | 53.6 s |
| tt | about 5 | 288.2 s | 121.2 s, 17 rows | 26.5 s, one device run again | 41.2 / 16.2 / 15.9 s | 67.2 s |

ss came in under 240 s. The tt run ended on a broken comparator run (a failed sweep read as a lower trip of 0 V), which the bench now refuses, and its CPU is over the ceiling.
