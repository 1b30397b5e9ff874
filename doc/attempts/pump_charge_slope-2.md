# Charge per ps of error within 10% of Icp, attempt 2

## Change

The blocks of attempt 1 went through the pump bench, with two further changes. In cp_steer the two pmos that end a masking-mode UP pulse (Npu2, Npu3) went from 4 to 8 fins, because with 4 fins they were weaker than the two parallel pmos that end DN's, so UP's masking pulse came out about 5 ps wider than DN's. The gup and gdn inverters went from 6 to 4 fins to lighten the pass-gate outputs. The pump bench's delayed-mode sweep now starts at cycle 18, as the masking sweep does, since cp_ref on these blocks still moved the zero-error charge by 0.0046 fC a cycle at cycle 12. These blocks are not in this revision's netlists.

## Run

Pump bench (`signoff sim signoff/cuatro.toml pump`), schematic, at tt, ss and ff, on the line and comparator cells being re-placed for the ladder (vsearch near 0.76 vdd).

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| charge_ratio_low_up / low_dn (delayed mode) | 0.998 / 1.003 | 1.005 / 1.017 | 0.949 / 0.976 |
| worst point, delayed mode | 1.03% at +4 ps | 7.89% at −4 ps | 6.13% at +4 ps |
| charge_ratio_high_up / high_dn (masking mode) | 1.088 / 1.138 | 1.239 / 1.336 | 1.000 / 1.107 |
| worst point, masking mode | 14.99% at −14 ps | 23.37% at −18 ps | 16.32% at −12 ps |
| overlap_cost_pct | 1.50 | 0.72 | 4.18 |
| deadzone_high_ps | 12 | 16 | 10 |
| zero-error switch pulses up / dn | 36.16 / 36.20 ps | 38.65 / 38.40 ps | 34.41 / 34.45 ps |
| ref_settle_cycles | 10 | 9 | 9 |
| CPU | 924 s | 861 s | 901 s |

The delayed mode holds 10% from 0 to ±40 ps at every corner, the zero-error pulses agree within 1 ps and the overlap costs under 5%. The masking mode misses at every corner. Just past its dead zone the pass gate gives runt pulses over about 4 ps of error, so the first charged point lands between 0.77 and 0.93 of Icp and the slope fitted over the range rises above 1 (1.34 for DN at ss). At ss about 4 ps of extra DN charge remains from −28 to −40 ps. The bias settling of the core was not measured by the bench; scratch probes in the delayed mode at tt and ss saw vbp_cp kicked by 1.8 and 1.7 mV by an UP pulse and back within 0.4 and 0.1 mV when the DN switch opened, and ff was not probed.
