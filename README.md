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

This revision holds every block as first-cut transistors, but no row of the specification is met yet. The whole transistor loop does not yet run to its end in ngspice: at tt it stops with a time step too small on the reference pin under each of the three solver settings that the benches try (CI run of this revision). The behavioural loop locks. doc/datasheet.md gives each block's own figures and the runs that made them, and doc/failures.md the failures met on the way.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Behavioural loop, cycles to settle within 2 ps (1200 MHz) | at most 32 on transistors | 8 | `make behavioural`, behavioural blocks |
| Behavioural loop, static phase error | at most 10 ps on transistors | 0.39 ps | same run |
| Line delay at vsearch, bands 0, 1, 2 (tt) | | 613.7, 802.9, 1037.3 ps | loop bench band search, CI run, schematic |
| Line delay at vsearch, band 0 (ss) | under 833 ps for 1200 MHz | 913.1 ps | same, ss |
| Transistor loop at tt, settling, static phase, ripple, power | see signoff/pending | not measured | loop bench stops early |
| Lowest and highest reference, least band overlap (tt) | at most 600 MHz, at least 1200 MHz, at least 10% | 427 MHz, 1722 MHz, 60.4% | dline bench, CI run of this revision, schematic; ss and ff give no figure yet |

The rows not met and the parts not built (loop gain, cold start and relock from the model, phase spacing, random jitter, the logic and its flow, and the four faults) stand in signoff/pending with their reasons, and CI prints that list.

## Commands

The typical-corner transistor loop, which prints its figures:

    make loop

The tests and the whole sign-off, which CI runs (`bash .ci/run` installs what it needs, builds from source and then runs this):

    make check

Other make targets run one bench at one corner (`make dline CORNER=ss`, `make pump`, `make pfd`, `make retime`, `make div4`, `make clockout`, `make kick`), the behavioural loop (`make behavioural`), and the C++ tests alone (`make test`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under PDK_ROOT, g++ and make, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.
