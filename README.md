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

The whole loop, every analog block as transistors, locks at tt, ss and ff at 1200 MHz: released 55 to 126 ps from lock, ph8 approaches its final phase from one side and settles within 2 ps in 7 to 20 reference cycles (doc/plots/lock_tt.png). The line covers 600 to 1200 MHz at every corner with wide overlap, and the C++ loop model, fitted at each corner from the block benches, holds the loop gain between 0.256 and 0.598 and locks from cold within 60 reference cycles. doc/datasheet.md gives every figure with the run that made it, doc/design_review.rst the review cases and their state, and doc/failures.md the failures met on the way.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest reference | at most 600 MHz | 286.8 MHz | 199.1 MHz | 396.7 MHz | dline bench, schematic |
| Highest reference | at least 1200 MHz | 3294 MHz | 2184 MHz | 4914 MHz | dline bench, schematic |
| Least band overlap | at least 10% | 94.4% | 94.6% | 93.1% | dline bench, schematic |
| Loop gain per cycle, least and greatest | 0.25 to 0.6 | 0.284, 0.549 | 0.256, 0.437 | 0.361, 0.598 | model bench |
| Cold start to lock, relock after a 2% step | at most 64, 12 cycles | 60, 8 | 56, 8 | 60, 9 | model bench |
| Loop settles within 2 ps (1200 MHz) | at most 32 cycles | 9 | 7 | 20 | loop bench, schematic |
| Delay error at release | at least 40 ps | 55.2 ps | 58.2 ps | 125.7 ps | loop bench, schematic |
| Static phase error | at most 10 ps | 2.51 ps | 4.21 ps | 3.10 ps | loop bench, schematic |
| Ripple of ph8, peak to peak | at most 3 ps | 0.001 ps | 0.0004 ps | 0.245 ps | loop bench, schematic |
| Power at 1200 MHz | at most 12 mW | 0.66 mW | 0.50 mW | 0.89 mW | loop bench, schematic |
| Logic bench failed checks, unreachable reference flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic bench (model with Verilated logic), Icarus |

The table's figures come from the CI run of commit 088a63c and the model bench's reruns after it. This revision releases the detector a few gates after a ph0 rising edge, takes retime's samples into the logic through one flop (the logic bench now locks from cold in 48 reference cycles, against 60) and moves the pump bench's measurements into cuatro_measure; its whole CI run was not completed before it was committed, so no figure of this table comes from it. The loop bench runs the transistor loop at 600 and 1200 MHz side by side at every corner and prints each figure as the worse of the two.

The rows not met and the parts not built (the model's agreement with the transistor loop, phase spacing, random jitter, the logic's flow and three of the four faults) stand in signoff/pending with their reasons, as do the open repairs (the dead zone of the pump's masking mode, and the control logic inside the loop bench's deck), and CI prints that list.

## Commands

The typical-corner transistor loop, which prints its figures:

    make loop

The tests and the whole sign-off, which CI runs (`bash .ci/run` installs what it needs, builds from source and then runs this; 57 minutes on 8 cores for commit 088a63c):

    make check

`make plots` draws the lock transient of the last `make loop` run into doc/plots, and `make tuning` the line's tuning curves from the dline bench's tables (both need matplotlib). Other make targets run one bench at one corner (`make dline CORNER=ss`, `make pump`, `make pfd`, `make retime`, `make div4`, `make clockout`, `make kick`, and `make steps`, the loop under cuatro_ctrl with a phase and a frequency step against the model, which has not run end to end yet), the d_cosim deck of the logic (`make cosim`), the behavioural loop (`make behavioural`), the logic bench (`make logic`), and the C++ tests alone (`make test`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under PDK_ROOT, g++ and make, Verilator 5 and Icarus Verilog for the logic, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

The IP's decks hold none of the kit's standard cells, because signoff supplies them with their extracted wiring, which made the whole-loop deck four to five times slower. Where a kit cell stands for a next stage, its bare devices are written at the kit size with the input pin's extracted capacitance beside them. The block benches of the pfd, retime, div4, pump and clock outputs still drive their inputs through kit cells.
