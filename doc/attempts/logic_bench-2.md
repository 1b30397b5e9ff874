# Logic bench without failed checks, attempt 2

## Change

The pump in the model passes each PFD pulse whole, so both switches conduct for the switch width w0 every cycle and the leading one for the error as well (less the measured dead zone of the mode, where that is nonzero). The logic bench takes its loop parameters from the figures that bench/model.sh wrote at tt and ss (tests/cases/model_figures_tt.txt and model_figures_ss.txt, with switch_width_ps = 27.0 written in by hand until the pump bench prints it), and the ss case uses the ss pump table. The band write runs at a period taken from the tt tables, midway between the larger of band 0's delay at vsearch and band 3's delay at the top of the window, and the smaller of band 1's delay at vsearch and band 0's slow reach, each pulled in by 2%. The end-stop case is split in two. In the first, the period is ramped until vc rests on the bottom of the window with ph8 early by the midpoint of the narrow and wide early edges, and lock must drop after eight samples with win_in low, neither sooner nor much later. In the second, vc rests on its stop with ph8 inside the narrow window, and a step of the period puts ph8 beyond the wide window, where lock must drop on the count of four win_out samples. Both cases started from a period 2% inside band 3's slow reach.

## Run

bench/logic.sh (Verilated cuatro_ctrl around the C++ model, and the Icarus reset test) on the tables and figures in tests/cases. The tt and ss figures are those of bench/model.sh in the last CI run, still with the 12 ps dead zone of the s-high mode at tt (20 ps at ss).

## Figures

failures = 10, unreachable_flagged = 1, x_outputs = 0, lock_cycles = 84.

The band write now locks in band 0 at 597.8 ps and relocks in band 3 after the write. Both end-stop cases drop lock as required (36 reference cycles after ph8 left the narrow window, 22 after it left the wide window). Two checks failed on lock time: from a 3418 ps period the release from vsearch (985 ps at tt) takes 84 reference cycles to lock, over the limit of 64. Eight checks failed on end points, all at +12.4 ps (cold start at 600, 900 and 1200 MHz, the reset in the search, and the four 2% steps). With whole pulses the pump's mismatch (Idn about 1.5% above Iup at tt) walks ph8 to the edge of the 12 ps dead zone, and then 0.4 ps past it.
