# Pump bench within 250 s of CPU a corner, attempt 2

## Change

The bench was rebuilt around what each figure needs, with the bare drivers of attempt 1:

- cp_ref runs alone from enable at each frequency (36 cycles at 1200 MHz, 20 at 600 MHz). It gives cp_ref's settling and current, and the state of its servo and filter at the end of its last cycle presets the sweeps and the window by .ic, which took the 12 to 18 cycles of settling out of each pump deck.
- The sweeps hold Vc at its level from the operating point, so the bias generators start settled and three zero-error cycles lead the errors. A step of Vc in cycle 1 left a drift of the zero-error charge that decayed by about a fifth a cycle in the delayed mode.
- The 1200 MHz sweeps keep all 33 errors. The 600 MHz sweeps take 15 (0, ±4, ±8, ±12, ±16, ±20, ±28, ±40 ps) without the ±192 ps pair.
- The window deck settles 3 cycles instead of 14, and the preset deck is unchanged.

## Run

`signoff sim signoff/cuatro.toml pump --corner tt`, then ss and ff, one at a time, schematic, on the shared machine while other worktrees simulated (load average 4 to 5 on 8 cores).

## Figures

| Deck | Simulated | tt | ss | ff |
|---|---|---|---|---|
| cp_ref at 1200 MHz | 30.0 ns | 18.7 s | 16.3 s | 24.7 s |
| cp_ref at 600 MHz | 33.3 ns | 19.8 s | 17.9 s | 24.5 s |
| window, 1200 MHz | 39.2 ns | 119.9 s | 147.9 s | 171.2 s |
| masking sweep, 1200 MHz | 30.0 ns | 90.4 s | 128.7 s | 148.8 s |
| delayed sweep, 1200 MHz | 30.0 ns | 98.6 s | 127.2 s | 156.5 s |
| masking sweep, 600 MHz | 30.0 ns | 92.1 s | 106.1 s | 132.4 s |
| delayed sweep, 600 MHz | 30.0 ns | 89.1 s | 121.9 s | 127.1 s |
| preset, 1200 MHz | 13.3 ns | 42.0 s | 59.2 s | 64.5 s |
| cpu_s | | 570.6 s | 725.2 s | 849.7 s |

The previous bench, at 1200 MHz alone, took 613.0 s at tt on the same machine an hour earlier. The bench now gives both frequencies for about the CPU that one took, but it stays over 250 s: the pump decks cost about 3 s of CPU a simulated ns at a 1 ps step, and the figures kept at 1200 MHz need about 112 ns of them.
