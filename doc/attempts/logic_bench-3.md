# Logic bench without failed checks, attempt 3

## Change

As attempt 2, with both end-stop cases starting from a lock at 600 MHz, the slowest reference of the range, and ramping the period by 0.25 ps a cycle from there to the end stop, so the lock is taken inside the range and the loop tracks the ramp.

## Run

bench/logic.sh on the tables and figures in tests/cases, as in attempt 2.

## Figures

failures = 8, unreachable_flagged = 1, x_outputs = 0, lock_cycles = 60, relock_cycles = -1.

The eight failed checks are the end points of attempt 2, each at +12.4 ps: cold_tt_600, cold_tt_900, cold_tt_1200, reset_search_tt_900, relock_tt_600_up, relock_tt_600_down, relock_tt_1200_up and relock_tt_1200_down. They come from the 12 ps dead zone of the s-high mode in the tt figures, which the steering change of the pump is to remove.

The same logic_bench binary was run once more on a copy of tests/cases with deadzone_high_ps set to 0.0 by hand in the tt and ss figures. That run gave failures = 0, with every end point from −0.06 to +0.48 ps and relock_cycles = 7. It is a model run on edited figures, not a pump bench result, so the row stays open until the pump bench's tables and figures are regenerated.
