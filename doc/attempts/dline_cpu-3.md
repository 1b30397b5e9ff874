# dline bench within 240 s of CPU a corner, attempt 3

## Change

From attempt 2: the line table's rows under vsearch lie 40 mV apart in the dline bench (the model bench keeps 20 mV). Every other row of the 20 mV table of attempt 2 at ss moved the lock points at 750, 900 and 1200 MHz by 0.5 mV at most, interpolated in ln D.

## Run

`signoff sim signoff/cuatro.toml dline --corner tt`, `--corner ff` and `--corner ss`, schematic, two ngspice runs at a time, with other benches of the project running on the same machine. The load average is given with each run, since the same deck took up to 75% more CPU under the heavier load (whole line at vlow at ss: 36.7 s in attempt 2, 64.0 s here).

## Figures

| Corner | load average | cpu_s | line table | comparator | whole line, vlow / vsearch / vhigh | short flights at vlow |
|---|---|---|---|---|---|---|
| tt | 4.7 to 5.0 | 267.1 s | 87.9 s, 13 rows | 21.6 s | 52.8 / 16.9 / 16.3 s | 71.6 s |
| ff | 4.0 to 4.9 | 235.9 s | 98.3 s, 13 rows | 29.3 s, one device run twice more | 31.0 / 16.1 / 11.5 s | 49.7 s |
| ss | 7.0 to 9.0 | 320.4 s | 121.4 s, 15 rows | 11.6 s | 64.0 / 21.8 / 15.9 s | 85.7 s |

Only ff came in under 240 s on this machine's load. No run was made with the machine otherwise idle, so the ceiling at one corner run alone is not shown.
