# Loop gain within 0.25 to 0.6, attempt 4

## Change

The ripple filter between cp_ref's diode and the bias copies (doc/attempts/pump_charge_slope-4.md), with Cref back at 41.7 fF. It brings the delayed mode's charge per ps of error to within 5% of 1 at tt and ff, which removes most of the spread that set g in attempt 2.

## Run

The pump bench runs of that attempt at tt, ss and ff, then build/bin/model_bench on each corner's pump table and figures with the dline table and retime figures of attempt 2's model bench at the same corner (the line, retime and their tables do not change with the pump).

## Figures

| Corner | g_min (up, down) | g_max (up, down) | cold start, relock |
|---|---|---|---|
| tt | 0.3112 (0.3112, 0.3300) | 0.4384 (0.4110, 0.4384) | 48, 7 cycles |
| ss | 0.2855 (0.2855, 0.3509) | 0.4655 (0.3841, 0.4655) | 44, 7 cycles |
| ff | 0.2866 (0.2866, 0.3122) | 0.4554 (0.4140, 0.4554) | 48, 7 cycles |

Both rows are met at every corner, 0.0355 above 0.25 and 0.1345 under 0.6. The span 0.2855 to 0.4655 has its arithmetic middle at 0.376. No case of the model bench locked in the masking mode. The model bench inside the sign-off reruns all of this, and its figures stand in the datasheet.
