# Retime bench within 100 s of CPU a corner, attempt 1

## Change

The retime deck of the sweep bench was run with its maximum step raised from 1 to 2 ps. The deck was the pattern part of the window deck (eight reference cycles at 1200 MHz, no sweep points), with the kit inverters written as bare devices at the kit size and their input pins' extracted capacitance beside them.

## Run

Hand-run deck at tt, schematic, 7.4 ns simulated, once at each step, on the shared machine.

## Figures

CPU 66 s at 1 ps and 38 s at 2 ps. The 2 ps run moved start_r after ph0 from 49.236 to 49.353 ps (0.117 ps) and lvl_r after ph0 from 50.802 to 50.938 ps (0.136 ps), and the sample changes by up to 0.2 ps. Both exceed the 0.1 ps within which a 2 ps step may serve, so every retime deck keeps the 1 ps step. The same 1 ps run put start_r 0.07 ps earlier than the deck with the extracted kit cells (49.31 ps), and showed that the kit cells cost about 10% of this deck's CPU, far less than in the loop deck, because retime's own 360 or so devices make up most of it.
