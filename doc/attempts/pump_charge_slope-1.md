# Charge per ps of error within 10% of Icp, attempt 1

## Change

Four causes were found in the pump and each was changed in scratch copies of the blocks (kept on branch range-wip, not in this revision's netlists). The cp_ref servo gate carried about 50 mV of ripple at fref, which reached iref as 21 mV at 1200 MHz and put the pulse current about 20% under the held current, so a two-section RC filter (10 kohm and 50 fF, twice) went between cp_ref's diode and its output, with a one-fin trim device re-centring Iref. In cp_steer a node of dnb loaded gupb, so UP lost 2.4 ps whenever DN led; the mode device now sits next to the output of both pass gates. The To chain became ten lvt stages (eight of one fin, then two and four fins), which brought the zero-error switch pulses within 1 ps of each other. cp_core's switch pairs left the source and sink drains floating for about 6 ps at each pulse start, which kicked vbn_cp by 13 mV; new drivers keep one switch of each pair conducting at every moment. A half-fin trim on cp_bias_snk's replica took 2.4% off Idn at ff.

## Run

Hand-run sweep decks built from the pump bench's sweep deck, one error a cycle with a zero-error cycle after each, each corner's own reset pulse, Vc held at 0.50 V and 0.45 V (delayed mode) and 0.20 V (masking mode), schematic, at tt and ff on the final blocks and at ss on the blocks before the last cp_ref and sink trims.

## Figures

Delayed mode at 0.50 V, (Q(e) − Q(0))/(e·Icp) from −40 to +40 ps: 1.006 to 1.039 at tt, 0.992 to 1.034 at ss, 0.942 to 1.033 at ff, so within 10% at every corner (before the change 0.75 to 1.16 at tt). Overlap cost at −192 ps 0.0% at tt and +0.2% at ff. Zero-error switch pulses 33.45 / 33.03 ps at tt, 47.34 / 46.54 ps at ss, 24.53 / 24.35 ps at ff. The masking mode at 0.20 V got worse: its dead zone grew by 2 ps at every corner (12, 16 and 10 ps) and its UP charge per ps reached 1.34 to 1.49 of Icp between 12 and 20 ps, because the new core's 7 ps turn-off tail adds charge to the only pulse of a masking cycle. The ff held-current window was not rerun after the sink trim, and cp_ref now settles in 10, 9 and 9 cycles at tt, ss and ff by the bench's rule, against 5, 9 and 5. The limit is missed in the masking mode, and the blocks were not put through the pump bench.
