# The model bench's delay table within about 60 s of CPU, attempt 1

## Change

The model bench no longer runs the dline bench. bench/line_table.sh makes its table at its corner from the short deck of the line's front: a flight at vsearch and at vhigh in every band, then rows 20 mV apart down each band that the search can leave in use until the delay passes the band's slowest lock point by 5%, one ngspice run a row, two at a time.

## Run

bench/line_table.sh with 20 mV rows as the dline bench ran it in attempts 1 (second row of each band 20 mV above vsearch) and 2 (second row at vhigh, as the model bench runs it) of dline_cpu, schematic.

## Figures

| Corner | second row | rows | line_table_cpu_s | load average |
|---|---|---|---|---|
| tt | vsearch + 20 mV | 17 | 102.3 s | about 3 |
| tt | vhigh | 17 | 121.2 s | about 5 |
| ss | vhigh | 19 | 104.0 s | about 4 |

Each row costs an operating point (about 2 s) and the flight from the reference edge to ph2, about three eighths of the line's delay, at 9 to 10 s of CPU a simulated ns for the short deck. The target of about 60 s is missed by a factor of about 1.7 to 2. The dline bench's staircases, which the model bench ran before, cost 1462 to 1878 s a corner.
