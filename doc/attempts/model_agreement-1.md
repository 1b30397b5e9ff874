# Model against transistors after a phase and a frequency step, attempt 1

## Change

The loop bench gained a second transistor run under cuatro_ctrl with a phase step of 5% of T on the reference at edge 40 and a 2% frequency step at edge 56, and build/bin/step_bench, which starts the model at the transistor run's error before each step and compares the two responses (ph8 edge minus ph0 edge) over 14 cycles. The model holds one cycle of latency, as the model bench does.

## Run

Transistor runs build/sim/h2_loop_a_tt (steps.sp, tt, band 2, 1373 s of CPU, cp_steer.sp with md5 75a4c0a00fd91a9b95351ce4b60a6d54). Delay table from the tuning run build/sim/h2_tuning_b_tt (band 2, vc from 0.32 to 0.47 V). Pump table from build/sim/h2_pump_old_tt, the pump bench run on the same cells as the transistor runs. That pump bench stopped at its switch figures, which the cp_steer of these runs does not provide, and its dead zone figures (192 ps) are not usable, so the model ran with no dead zone and no switch width. The comparison was run by hand on these files with the bench's own commands, not by signoff. The steps were repeated at edges 48 and 64, after lock, in build/sim/h2_steps_b_tt (same cells, 1594 s of CPU), and gave the same figures within 0.02 ps a cycle.

## Figures

| Step | Transistor first correction | model_error_pct |
|---|---|---|
| phase, 41.7 ps | 25.0 ps | 92.9 |
| frequency, 2% | −5.3 ps | 203.4 |

model_error_pct = 203.4 against the limit of 20. The transistor loop corrected 27 of the 40 ps error in the first cycle after the phase step and more in the second, while the model corrected nothing in the first cycle, since its latency is a whole cycle, and about 0.38 of the error after that. The frequency step's first correction (5.3 ps) is of the size of the transistor loop's own ripple in this run (4.7 ps peak to peak, repeating every four cycles), which inflates its share. In the first run lock was asserted two cycles after the phase step (see doc/failures.md), in the second 6 ns before it.
