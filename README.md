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

The whole loop, every analog block as transistors, runs the control logic's own band search from reset and locks at tt, ss and ff at both ends of the range, 600 and 1200 MHz. A search race is one edge launched by a ph0 rising edge into stage 1, which passes exactly one edge while it is armed, so the race flies through the line as a running edge does and the search keeps a band that delays more than half the period at vsearch, where the detector can pull in. The C++ loop model, fitted at each corner from the block benches, follows the circuit's equations: each launch's ph0 comes through the front cell at its own bias, the stages delay the edge at the bias each sees, the pump's charge comes from its measured table, timed by the detector on the line's own taps, the detector drops a flag whose input falls before the other flag comes, as pfd does, and the search's races take the race deck's flights. It holds the loop gain between 0.25 and 0.6 and locks from cold within 64 reference cycles, and the logic bench closes its loops on the same model. The loop bench compares the model with the transistors on a 5% phase step at 1200 MHz. The spacing bench runs the line with 10 mV of threshold mismatch on every transistor at ss, and this revision's line, with one instance a starving device, misses the 15 ps row. A split line that meets it (12.43 ps) lowers the loop gain under its limit and is kept as an attempt. doc/datasheet.md gives every figure with the run that made it, doc/design_review.rst the review cases and their state, and doc/failures.md the failures met on the way.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest reference | at most 600 MHz | 153.9 MHz | 109.2 MHz | 201.2 MHz | dline bench, schematic |
| Highest reference | at least 1200 MHz | 2659 MHz | 1699 MHz | 4220 MHz | dline bench, schematic |
| Least band overlap | at least 10% | 85.0% | 85.3% | 82.7% | dline bench, schematic |
| Loop gain per cycle, least and greatest | 0.25 to 0.6 | 0.319, 0.479 | 0.302, 0.525 | 0.277, 0.451 | model bench |
| Cold start to lock, relock after a 2% step | at most 64, 12 cycles | 48, 7 | 48, 5 | 52, 8 | model bench |
| Loop settles within 2 ps (600 and 1200 MHz) | at most 32 cycles | 10 | 10 | 13 | loop bench, schematic |
| Delay error at release | at least 40 ps | 108.9 ps | 146.9 ps | 83.3 ps | loop bench, schematic |
| Static phase error | at most 10 ps | 2.18 ps | 2.32 ps | 4.60 ps | loop bench, schematic |
| Ripple of ph8, peak to peak | at most 3 ps | 0.126 ps | 0.248 ps | 0.174 ps | loop bench, schematic |
| Power at 1200 MHz | at most 12 mW | 0.67 mW | 0.50 mW | 1.02 mW | loop bench, schematic |
| Model against the transistor loop, 5% phase step | at most 20% | 14.26% | 11.06% | 23.16% | loop bench, schematic against the model |
| Phase spacing under mismatch, worst of 20 seeds | at most 15 ps | | no value (seeds 1 to 9 up to 28.71 ps, seed 10 stopped the bench) | | spacing bench, schematic |
| Logic bench failed checks, unreachable reference flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic bench (model with Verilated logic), Icarus |

The figures come from the clean-clone CI run of commit c565db8 on 8 cores, which met 16 of 22 rows and ended SIGNOFF OPEN with both faults caught (81.7 minutes of wall time, 542.0 minutes of CPU). The loop figures are the worse of the 600 and 1200 MHz runs at each corner.

The rows not met and the parts not built (the model's agreement with the transistor loop, phase spacing, random jitter, the logic's flow and two of the four faults) stand in signoff/pending with their reasons, as do the open repairs (the dead zone of the pump's masking mode, the pump's charge slope at ss and CI's CPU budget), and CI prints that list.

## Commands

The typical-corner transistor loop at 600 and 1200 MHz under cuatro_ctrl, with the phase step at 1200 MHz against the model, which prints its figures and exits 0. In the CI run of commit c565db8 the same bench at tt gave settle 10 cycles, a start error of 108.9 ps, static phase 2.18 ps, lock 16 cycles after the release at both frequencies and model_error_pct 14.26, and took 5657.2 s of CPU (600 MHz deck 2638.4 s, 1200 MHz deck 2047.5 s, the comparison's block runs 723.7 s):

    make loop

The tests and the whole sign-off, which CI runs (`bash .ci/run` installs what it needs, builds from source and then runs this; 81.7 minutes on 8 cores and 542.0 minutes of CPU for commit c565db8, over the 200 minutes within which 2 cores would be sure to finish in 120 minutes):

    make check

`make plots` draws the lock transient of the last `make loop` run into doc/plots, and `make tuning` the line's tuning curves from the delay tables in tests/cases (both need matplotlib). Other make targets run one bench at one corner (`make dline CORNER=ss`, `make race` (the search's races through the whole line with retime and div4, against the race deck's flights), `make pump`, `make pfd`, `make retime`, `make div4`, `make clockout`, and `make kick`), the loop bench's 1200 MHz run with a 2% frequency step in place of the phase step (`make loop-frequency-step`, which prints frequency_step_error_pct and ends with make's error, since the phase step's row then has no value), the d_cosim deck of the logic (`make cosim`), the behavioural loop (`make behavioural`), the logic bench (`make logic`), and the C++ tests alone (`make test`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under PDK_ROOT, g++ and make, Verilator 5 and Icarus Verilog for the logic, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

The IP's decks hold none of the kit's standard cells, because signoff supplies them with their extracted wiring, which made the whole-loop deck four to five times slower. Where a kit cell stands for a next stage or a bench driver, its bare devices are written at the kit size with the input pin's extracted capacitance beside them. The loop, dline, pump and retime benches work that way. The block benches of the pfd, div4 and clock outputs still drive their inputs through kit cells.
