# Charge per ps of error within 10% of Icp, attempt 3

## Change

Sizing of the masking-mode path alone, on the blocks of attempt 2: a core driver whose on gate starts from the two-inverter copy and ends on the off gate; the pull-ups that end UP at 6 and 8 fins with that core; a faster turn-off tail chain (4 and 6 fins); cp_steer's dp inverter at 2 fins; wider masking stacks; and 12-fin mode devices.

## Run

Scratch sweep decks built from the pump bench's sweep deck, masking mode with Vc held at 0.20 V, schematic, at tt (the chosen sizing also at ss and ff), with Icp taken as 19.71, 21.49 and 18.12 uA.

## Figures

Every sizing traded the first point past the dead zone against the far points. The new core driver never opened the off switch for pulses under about 14 ps (UP 0.49 of Icp at 12 ps, DN 0.69 at −20 ps). A faster tail chain gave 0.773 at +14 ps and 0.734 at −14 ps. The 2-fin dp inverter gave DN 0.753 at −14 ps. Wider masking stacks brought the dead zone down to 8 and 10 ps but put 1.25 to 1.30 of Icp over 12 to 24 ps. 12-fin mode devices gave UP 1.143 at 20 ps and DN 1.126 at −20 ps. The sizing kept in attempt 2 gave UP 0.917 to 1.063 and DN 0.859 to 1.083 at tt, DN up to 1.103 at ss and UP 0.48 at 10 ps at ff.

## Analysis

The runt pulses just past the dead zone come from the pass gate's narrowing of pulses as short as the error, which sizing moves but does not remove. Holding 10% in the masking mode would need a stage that gives every passed pulse a regenerated minimum width, a new circuit in cp_steer that needs a design review first. The other course of the landing review's L16, every lock point in the delayed mode, is the one pursued: it leaves the masking mode serving only Vc under Vref, which the loop does not reach in operation.
