# Phase spacing within 15 ps, attempt 1

## Change

None. This is the present line (each starving device one instance: a 16-fin pmos and an 8-fin nmos at 40 nm, kit gate capacitors behind the band switches) on the new spacing bench.

## Run

`signoff sim signoff/cuatro.toml spacing` at ss on the schematic, twice, with the loop and model benches of the project sharing the machine (load average 9 to 10 on 8 cores).

The first run, on commit 826a2e6, took every seed at the nominal lock point. Its search kept band 0 (686.9 ps at vsearch against 987.8 ps for band 1, running flights of the whole line), two secant steps locked the nominal line at 0.46457 V with a running flight of 835.0 ps, and the systematic spacing there was 3.03 ps. The seeds' lines then ran 629 to 1187 ps from ph0 to ph8, so the measurement refused 15 of the 16 seeds it reached (doc/failures.md, "Seeds measured off lock"). Seed 2, whose flight from rest at that vc is 837.5 ps (0.5% over T), was measured at 24.3 ps.

The second run, on commit 736ed4a, relocked each seed. Search, lock and systematic part came out as above, and the 20 flights from rest at 0.46457 V ran from 0.84 to 1.41 ns (850.8 s of CPU). The bench then stopped at seed 4, whose first relock step asked for 0.571 V, above the pump's window (0.545 V at ss), which that revision of the bench refused. The bench now takes a seed's lock up to 10 mV under vdd.

A third pass ran commit 4d8a6a9's seed steps by hand on the second run's folder (its search, lock runs and flights from rest kept, the bench script with finished runs skipped), and was stopped after the first lock step of seeds 1 to 14 for want of time. Three of those seeds came within 1% of T on that step: seed 2 (833.5 ps) at 24.05 ps, seed 7 (832.3 ps) at 27.35 ps and seed 11 (830.5 ps) at 14.35 ps. The others ran 1.5 to 15% fast and were not measured.

## Figures

| Figure | Value |
|---|---|
| band at 1200 MHz, lock vc | 0, 0.46457 V |
| spacing with no mismatch | 3.03 ps |
| seed 2, at 0.5% from lock (first run) | 24.3 ps |
| seeds 2, 7 and 11, within 0.4% of T (third pass) | 24.05, 27.35 and 14.35 ps |
| slowest seed's flight from rest at the nominal lock vc | 1407 ps (seed 4) |

Seed 7 alone misses 15 ps by 12 ps, so the row is missed on the present line, as the landing review estimated (L26). The worst of the 20 relocked seeds was not measured on this line in this revision. Seed 4 shows that the offsets of dl_bias alone can slow the whole line by 69%, which takes its lock point above the pump's window at ss and 1200 MHz.
