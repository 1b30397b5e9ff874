# dline bench within 240 s of CPU a corner, attempt 1

## Change

The four band staircases of the whole line went. Every figure of the delay table came from a short deck of the line's front (bench/line_chain.cir: ref_buf, the front cell and stages 1 to 3 with the phase loads of vcdl), four times its flight from ph0 to ph2, with the chain at rest before the edge (operating point, then one reference edge). bench/line_table.sh ran one such flight a row at vsearch and 20 mV above it in every band, then 20 mV at a time down each band that the search can leave in use until the delay passed the band's slowest lock point by 5%. Separate short flights gave vlow and vhigh in every band. The whole line (bench/dline_flight.cir) gave band 0 at vlow, vsearch and vhigh for the 1% check. cp_cmp's trips came from dc sweeps of ±60 mV about vref at 0.2 mV steps, nominal and with each of its 15 devices moved by −10 mV.

## Run

`signoff sim signoff/cuatro.toml dline --corner tt`, schematic, two ngspice runs at a time, on the shared machine (load average about 3 from other benches).

## Figures

| Corner | cpu_s | line table | comparator | whole line, vlow / vsearch / vhigh | short flights at vlow | short flights at vhigh |
|---|---|---|---|---|---|---|
| tt | 259.7 s | 102.3 s, 17 rows | 15.0 s | 38.0 / 14.5 / 18.6 s | 54.4 s | 16.9 s |

The figures agreed with the whole line within 0.42%. The run missed the 240 s ceiling.
