# cuatro-delay

cuatro-delay is an eight-phase multiplying DLL clock IP for a low-power wireline receiver, on the ASAP7 predictive FinFET kit at 0.7 V. A voltage-controlled delay line of eight pseudo-differential current-starved stages is locked to one period of a 600 to 1200 MHz reference, so its taps ph0 to ph7 are spaced by T/8 for the timing-recovery samplers. An AND-OR edge combiner builds a x4 clock (2.4 to 4.8 GHz) from the taps. The loop is first order and uses a self-biased charge pump: a comparator on Vc selects whether the pump switches take the non-overlapping parts of UP and DN or DN delayed by To, so that the switches never conduct together, and two bias generators move the source and sink gates as Vc nears either rail. A TSPC divide-by-4 of the reference clocks the control logic.

```
ref ─► ref_buf ─┬─ refp/refn ─► front ─ ph0 ─► stage1..stage8 ─ ph8 ─► tail
                │                        │        ▲ vbn/vbp           │
                │                        │     dl_bias ◄─ vc          │
                │                        ├──► pfd ◄───────────────────┤
                │                        │     │ up/dn                │
                │                        │     ▼                      │
                │                        │   cp_cmp ─► cp_steer ─► cp_core ─► vc ─ loop_cap
                │                        │   cp_ref, cp_bias_src, cp_bias_snk, vref_gen, vc_preset
                │                        └──► retime ◄── ph8, ph3  (run_r, lvl_r, start_r, sign, win_in, win_out, harm)
                └─ refd ─► div4 ─► clk_div
ph0..ph7, phn0..phn7 ─► edge_comb ─► out_buf ─► x4
```

The circuits are hand-written SPICE subcircuits in spice/, one leaf block a file, with the parents vcdl, charge_pump and cuatro_delay. The benches are in bench/, and the C++ measurements that turn ngspice's waveforms into figures are in measure/, with their tests in tests/.

## Results

The whole loop, every analog block as first-cut transistors, locks at the typical corner: released 101 ps from lock at 1200 MHz, ph8 settles within 2 ps of its final phase in 8 reference cycles without overshoot (doc/plots/lock_tt.png), and the fast corner locks as well. The slow corner is not reached yet, because no band is fast enough for 1200 MHz there. doc/datasheet.md gives each block's own figures and the runs that made them, and doc/failures.md the failures met on the way.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Transistor loop, cycles to settle within 2 ps (1200 MHz, tt) | at most 32 | 8 | loop bench, CI run of this revision on a clean clone, schematic |
| Transistor loop, delay error at release (tt) | at least 40 ps | 100.7 ps | same run |
| Transistor loop, static phase error (tt) | at most 10 ps | 3.99 ps | same run |
| Transistor loop, ripple of ph8, peak to peak (tt) | at most 3 ps | 0.10 ps | same run |
| Power at 1200 MHz (tt) | at most 12 mW | 0.50 mW | same run |
| Transistor loop at ff: cycles, error at release, static phase, ripple | as above | 9, 119.1 ps, 0.63 ps, 0.15 ps | same CI run, ff |
| Line delay at vsearch, bands 0, 1, 2 (tt) | | 565.3, 738.6, 952.2 ps | same run, band search |
| Lowest and highest reference, least band overlap (tt) | at most 600 MHz, at least 1200 MHz, at least 10% | 497 MHz, 1815 MHz, 51.2% | dline bench, same CI run, schematic |
| Lowest and highest reference, least band overlap (ff) | same | 477 MHz, 2647 MHz, 64.1% | dline bench, same CI run, ff |
| Line delay at vsearch, band 0 (ss) | under 833 ps for 1200 MHz | 851.6 ps | dline bench, ss, hold flight; the bench gives no figure at ss |
| Logic bench, failed checks, unreachable reference flagged, unknown outputs after reset | 0, 1, 0 | 13, 1, 0 | logic bench, same CI run (C++ model, Verilated logic, Icarus) |

Every failed check of the logic bench lies in its cases at 600 MHz, where the line's delay falls so steeply against Vc in band 3 that the loop gain per cycle passes 1 in the model and the loop oscillates. The rows not met at every corner and the parts not built (loop gain, cold start and relock from the fitted model, the model comparison, phase spacing, random jitter, the logic bench cases that fail, the flow, and the four faults) stand in signoff/pending with their reasons, and CI prints that list.

## Commands

The typical-corner transistor loop, which prints its figures:

    make loop

The tests and the whole sign-off, which CI runs (`bash .ci/run` installs what it needs, builds from source and then runs this):

    make check

`make plots` draws the lock transient of the last `make loop` run into doc/plots (it needs matplotlib). Other make targets run one bench at one corner (`make dline CORNER=ss`, `make pump`, `make pfd`, `make retime`, `make div4`, `make clockout`, `make kick`), the behavioural loop (`make behavioural`), the logic bench (`make logic`), and the C++ tests alone (`make test`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under PDK_ROOT, g++ and make, Verilator 5 and Icarus Verilog for the logic, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

The IP's decks hold none of the kit's standard cells, because signoff supplies them with their extracted wiring, which made the whole-loop deck four to five times slower. Where a kit cell stands for a next stage, its bare devices are written at the kit size with the input pin's extracted capacitance beside them. The block benches of the pfd, retime, div4, pump and clock outputs still drive their inputs through kit cells.
