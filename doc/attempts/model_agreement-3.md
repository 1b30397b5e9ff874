# Model against transistors after a phase and a frequency step, attempt 3

## Change

The pump of this revision (the masking steering with s high, DN delayed with s low), and the model as the model bench runs it: s high below Vref as in cp_cmp, the switch pulse at zero error of each mode and the dead zones from the pump bench run inside the same bench, one cycle of latency. The whole steps bench ran end to end under signoff for the first time.

## Run

`signoff sim signoff/cuatro.toml steps --corner tt` (make steps), on the schematic, cp_steer md5 5e8b6a5b64f66738a7d91d4a21ded4ad: the pump bench and the tuning run of band 2 for the model, the lock run and the steps run on transistors under cuatro_ctrl through d_cosim, with the phase step at ph0 edge 48 and the frequency step at edge 64. CPU: lock run 1080 s, steps run 1394 s, tuning run 337 s.

## Figures

model_error_pct = 151.4 (phase step 134.2%, frequency step 151.4%). First corrections 11.0 ps (phase) and −4.7 ps (frequency).

| Cycle after the phase step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 13 |
|---|---|---|---|---|---|---|---|---|
| transistors, ps from the error before | −41.1 | 11.0 | 8.2 | 4.9 | 2.7 | 1.4 | 0.6 | 0.06 |
| model, ps from the error before | −40.5 | 2.3 | 19.3 | 19.6 | 13.3 | 6.9 | 3.2 | 3.2 |

The total correction agrees within about 10%: the transistors take back 0.47 of the step over the first two cycles and the model 0.52, so g itself is close. Two things the model lacks make the figure. The transistor loop applies most of a correction in the next cycle and the rest a cycle later, while the model holds a whole cycle of latency and so puts it all in the second. And the model settles 3.2 ps from the error it started at, where the transistors return to it, because the model's own lock point differs from the transistors' by that much; normalised by an 11 ps first correction that offset alone is 29%. The next change is a latency split into a fraction applied in the next cycle and the rest a cycle later, fitted from the transistor loop's release, and the model started at its own lock point rather than the transistors'.

The lock run under cuatro_ctrl in the same bench gave start_error_ps 32.4, static_phase_ps 2.51, ripple_pp_ps 0.001, settle_cycles 15 and 0.657 mW. The start error is under lock_pull_in's 40 ps because the logic raises run with start and two cycles pass with an empty line (loop_logic_in_deck in signoff/pending).
