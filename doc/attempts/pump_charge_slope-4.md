# Charge per ps of error within 10% of Icp, attempt 4

## Change

The first cause of attempt 1 rebuilt on this revision's blocks. cp_ref's servo leaves a ripple at fref on the diode that masters every bias copy, and with the copies reading the diode directly the pulse current of the delayed mode sat 20 to 40% under the held current at tt and ff. The diode (Nd, with Nc2 and Cir) now sits on its own net, and two RC sections of 10 kohm and 50 fF lead from it to iref, the only net that the bias copies in cp_bias_src and cp_bias_snk read. No DC current flows through the resistors, so Iref/(Cref·Vref·fref) stays between 0.965 and 1.015 and no trim device was added. Nothing else in the pump changed.

## Run

Pump bench (`signoff sim signoff/cuatro.toml pump --corner X`, schematic) at tt, ss and ff, then build/bin/model_bench on each corner's pump table and figures with the dline table and retime figures of that corner's model bench on the unfiltered pump (doc/attempts/gain-2.md).

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| charge ratio, delayed mode, up / down (before) | 1.014 / 1.066 (0.733 / 0.807) | 1.031 / 1.255 (0.994 / 1.138) | 0.955 / 1.011 (0.596 / 0.820) |
| charge ratio, masking mode, up / down (before) | 1.054 / 1.127 (0.804 / 0.893) | 1.090 / 1.214 (0.996 / 1.122) | 0.993 / 1.104 (0.796 / 0.989) |
| worst single error, delayed mode | 46.96% at −4 ps | 114.12% at −4 ps | 39.99% at −4 ps |
| worst single error, masking mode | 58.63% at 12 ps | 67.08% at 16 ps | 42.64% at 10 ps |
| Icp | 19.63 µA | 21.35 µA | 17.77 µA |
| Iref/(Cref·Vref·fref) at 1200 and 600 MHz | 0.986, 0.995 | 0.983, 1.015 | 0.987, 0.965 |
| cycles for cp_ref to settle | 10 | 9 | 9 |
| g_min, g_max (model bench) | 0.3112, 0.4384 | 0.2855, 0.4655 | 0.2866, 0.4554 |

The delayed mode's slopes come within 10% at tt and ff, and at ss the DN slope rose to 1.255, because ss was already near 1 before the ripple was removed. The worst single errors stay far off at −4 ps at every corner. The ss charge table gives the reason: the first 2 ps of DN lead remove 0.097 fC where the held current would remove 0.043 fC, about 2.5 ps of UP lost whenever DN leads, which is the cp_steer cause of attempt 1 (a node of dnb loading gupb) and is not repaired here. The filter is kept, since it puts g within its limits at every corner (doc/attempts/gain-4.md). The pump bench CPU was 416, 406 and 411 s.
