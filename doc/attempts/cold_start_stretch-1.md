# Cold start within 40 cycles, attempt 1

## Change

The sequencer's reset values hold vc at vsearch, keep stage 1 quiet and set band 2, so the first search race is launched on the first logic edge after the reset synchroniser. Each decision takes three logic cycles (launch, two synchroniser flops on sign), and the next race is launched on the edge that decides the previous one. The lock detector counts samples from the third logic edge after release, the first one taken from a running line, and asserts lock on the second good sample.

## Run

`build/bin/model_bench --delay tests/cases/model_dline_even.txt --pump tests/cases/model_pump_PUMP.txt --figures tests/cases/model_figures_tt.txt` (that file is now model_figures_known.txt) for PUMP in low_gain, even and high_gain (g 0.26, 0.39 and 0.57), on the model with the Verilated logic. The tables are synthetic and written for the model's own tests, not bench output.

## Figure

lock_cycles = 60 for each of the three tables (model). The loop is released 36 reference cycles after rst_n rises in every case, and lock follows 16 to 24 cycles later.

## Why 40 is out of reach with this plan

Two binary decisions, each through a two-flop synchroniser, take six logic cycles after the two cycles of the reset synchroniser, so the release cannot come before 36 reference cycles (nine logic cycles from rst_n). The lock flag needs two samples from a running line and their two synchroniser flops, which is at least 16 more. The least cold start is therefore 52 reference cycles even with no pull-in, against 40. Reaching 40 would need a search with fewer decisions or a faster logic clock than clk_div, which the plan does not provide.
