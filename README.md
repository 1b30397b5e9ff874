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

Every figure below is from the schematic (no block is drawn on this kit), from the run named beside it. doc/datasheet.md gives the block figures and the CPU times.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Transistor loop, cycles to settle within 2 ps (tt, 1200 MHz) | at most 32 | RESULT_SETTLE | `signoff sim signoff/cuatro.toml loop --corner tt` |
| Initial error removed by the loop | at least 40 ps | RESULT_START | same run |
| Static phase error of ph8 | at most 10 ps | RESULT_STATIC | same run |
| Control ripple on ph8, peak to peak | at most 3 ps | RESULT_RIPPLE | same run |
| Supply power at 1200 MHz | at most 12 mW | RESULT_POWER | same run |
| Lowest reference reached (slowest band) | at most 600 MHz | RESULT_FMIN | `signoff sim signoff/cuatro.toml dline --corner tt` |
| Highest reference reached (fastest band) | at least 1200 MHz | RESULT_FMAX | same run |
| Least overlap of adjacent bands | at least 10% | RESULT_OVERLAP | same run |

The other rows of the specification (loop gain, cold start and relock from the model, phase spacing, random jitter, the logic and its flow) are not built yet. They stand in signoff/pending with their reasons, and CI prints that list.

## Commands

The typical-corner transistor loop, which prints its figures:

    make loop

The tests and the whole sign-off, which CI runs (`bash .ci/run` installs what it needs, builds from source and then runs this):

    make check

Other make targets run one bench at one corner (`make dline CORNER=ss`, `make pump`, `make pfd`, `make retime`, `make div4`, `make clockout`, `make kick`), the behavioural loop (`make behavioural`), and the C++ tests alone (`make test`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under PDK_ROOT, g++ and make, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.
