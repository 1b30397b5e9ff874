# Model against transistors after a phase and a frequency step, attempt 2

## Change

The model's latency went from one cycle to none (latency_cycles = 0), everything else as in attempt 1.

## Run

The same transistor run, tables and step_bench comparison as attempt 1 (build/sim/h2_loop_a_tt and build/sim/h2_steps_b_tt, build/sim/h2_tuning_b_tt, build/sim/h2_pump_old_tt), run by hand. Both step runs gave the figures below.

## Figures

| Step | model_error_pct |
|---|---|
| phase | 50.9 |
| frequency | 145.7 |

The model now corrects 17 ps in the first cycle after the phase step against the transistors' 25 ps, and decays by about 0.35 a cycle where the transistor loop swings through zero in three cycles. Neither a whole cycle of latency nor none matches the transistors, whose correction runs over two cycles with a total gain near twice the model's.
