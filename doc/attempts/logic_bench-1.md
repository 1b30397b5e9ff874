# Logic bench without failed checks, attempt 1

## Change

The line and pump of gain-1.md, which bring the model's g at tt between 0.28 and 0.55, and the cold-start schedule of cold_start-1.md. The logic bench reads the dline bench's tt and ss tables and the pump bench's tt table, each generated at its corner on the schematic.

## Run

bench/logic.sh (Verilated cuatro_ctrl around the C++ model, and the Icarus reset test), on this revision's tables in tests/cases.

## Figures

failures = 10 (13 before), unreachable_flagged = 1, x_outputs = 0, lock_cycles = 60.

The cold start at 600 MHz that oscillated before now locks within 0.24 ps. Seven failed checks are end points 7.8 to 11.6 ps from lock (cold start and reset in the search at 900 MHz, both 2% steps at 600 and 1200 MHz): the loop settles inside the 12 ps dead zone of the s-high steering mode, which the model takes from the pump bench and which the review's L6 repair must remove. The band write case at a 600 ps period expects the search to pick band 0, but on the new tables band 3 already reaches 600 ps at the bench's fixed vsearch of 0.455 V (vsearch is now 0.60 vdd, 0.42 V at tt), so that case's setting no longer holds. The end-stop case ramps the period from band 3's reach at 600 MHz, and the line of this revision reaches 3.2 ns in band 3 at tt, so vc never pins at the window's edge within the case's 4000 edges. The cases stay as they are until L6 is repaired and the bench takes its parameters from the tt block benches.
