# Charge per ps of error within 10% of Icp, attempt 5

## Change

cp_steer on the blocks of attempt 4 (ripple filter in cp_ref). In the delayed mode dnb still reached the UP gate in two ways. On the pmos side the mode device Npu3 sat at the supply end of the dnb stack, so the node between them hung on gupb once DN led and had to be discharged when UP arrived. On the nmos side gupb fell through Nu1 into dnb's 4-fin device in parallel with the 2-fin modeb device, so with DN leading only 2 fins pulled it down. Npu3 now sits next to gupb, and a new 4-fin device on mode (Nu5) in series with the dnb device takes dnb out of the pull-down in the delayed mode. On the DN side the mode device Nd3 moved next to dpb for the same reason. With the gate fixed, DN was still high at ss because the 8-stage rvt chain that makes dnd shortened a narrow DN pulse there (21.6 ps at zero error against about 30 ps in), so the chain became 12 lvt stages. The DN delay behind UP at zero error went from 83 to 94 ps at ss, 55 to 64 ps at tt and 37.5 to 45 ps at ff, and at ff the gap between the end of UP and the start of DN grew from 8.5 to 15.9 ps. The comparator still selects the mode. This change is not in this revision's netlists. Its diff against spice/cp_steer.sp of this revision:

```
diff --git a/spice/cp_steer.sp b/spice/cp_steer.sp
index 9f46102..d42755a 100644
--- a/spice/cp_steer.sp
+++ b/spice/cp_steer.sp
@@ -35,37 +35,46 @@ Ns3 s1 ph0d mode vss nmos_lvt l=20n nfin=1 $ keeper switch
 Nps3 s1 ph0b mode vdd pmos_lvt l=20n nfin=1 $ keeper switch
 
 * dn delayed by To for the low mode
-Nt1 dn1 dn vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt1 dn1 dn vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt2 dn2 dn1 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt2 dn2 dn1 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt3 dn3 dn2 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt3 dn3 dn2 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt4 dn4 dn3 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt4 dn4 dn3 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt5 dn5 dn4 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt5 dn5 dn4 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt6 dn6 dn5 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt6 dn6 dn5 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt7 dn7 dn6 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt7 dn7 dn6 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Nt8 dnd dn7 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
-Npt8 dnd dn7 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
+Nt1 dn1 dn vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt1 dn1 dn vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt2 dn2 dn1 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt2 dn2 dn1 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt3 dn3 dn2 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt3 dn3 dn2 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt4 dn4 dn3 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt4 dn4 dn3 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt5 dn5 dn4 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt5 dn5 dn4 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt6 dn6 dn5 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt6 dn6 dn5 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt7 dn7 dn6 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt7 dn7 dn6 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt8 dn8 dn7 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt8 dn8 dn7 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt9 dn9 dn8 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt9 dn9 dn8 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt10 dn10 dn9 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt10 dn10 dn9 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt11 dn11 dn10 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt11 dn11 dn10 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Nt12 dnd dn11 vss vss nmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
+Npt12 dnd dn11 vdd vdd pmos_lvt l=20n nfin=1 $ lvt: rvt edges shrank a narrow dn at ss
 
-* up pass = up and (dnb or modeb)
+* up pass = up and (modeb or mode and dnb)
 Nu1 gupb up u1 vss nmos_lvt l=20n nfin=4 $ series stack, doubled
-Nu2 u1 dnb vss vss nmos_lvt l=20n nfin=4 $ series stack, doubled
+Nu2 u3 dnb vss vss nmos_lvt l=20n nfin=4 $ series stack, doubled
 Nu3 u1 modeb vss vss nmos_lvt l=20n nfin=2 $ static mode input
+Nu5 u1 mode u3 vss nmos_lvt l=20n nfin=4 $ off in the delayed mode, so dnb no longer sets the pull of gupb
 Npu1 gupb up vdd vdd pmos_lvt l=20n nfin=2 $ single device
-Npu2 gupb dnb u2 vdd pmos_lvt l=20n nfin=4 $ series stack, doubled
-Npu3 u2 modeb vdd vdd pmos_lvt l=20n nfin=2 $ static mode input
+Npu2 u2 dnb vdd vdd pmos_lvt l=20n nfin=4 $ series stack, doubled
+Npu3 gupb modeb u2 vdd pmos_lvt l=20n nfin=2 $ next to gupb: off in the delayed mode, so u2 never loads gupb
 Nu4 gup gupb vss vss nmos_lvt l=20n nfin=6 $ drives the off switch and the core inverter
 Npu4 gup gupb vdd vdd pmos_lvt l=20n nfin=6 $ drives the off switch and the core inverter
 
 * dn pass = mode and dn and upb, or modeb and dnd
-Nd1 dpb dn d1 vss nmos_lvt l=20n nfin=6 $ three in series, widened
-Nd2 d1 upb d2 vss nmos_lvt l=20n nfin=6 $ three in series, widened
-Nd3 d2 mode vss vss nmos_lvt l=20n nfin=6 $ static mode input
+Nd1 d1 dn d2 vss nmos_lvt l=20n nfin=6 $ three in series, widened
+Nd2 d2 upb vss vss nmos_lvt l=20n nfin=6 $ three in series, widened
+Nd3 dpb mode d1 vss nmos_lvt l=20n nfin=6 $ next to dpb: off in the delayed mode, so d1 and d2 never load dpb
 Nd4 dpb dnd d3 vss nmos_lvt l=20n nfin=4 $ series pair, doubled
 Nd5 d3 modeb vss vss nmos_lvt l=20n nfin=4 $ static mode input
 Npd1 d4 dn vdd vdd pmos_lvt l=20n nfin=4 $ parallel group
@@ -97,9 +106,14 @@ Cw_dn4 dn4 vss {0.15f*wire*cscale}
 Cw_dn5 dn5 vss {0.15f*wire*cscale}
 Cw_dn6 dn6 vss {0.15f*wire*cscale}
 Cw_dn7 dn7 vss {0.15f*wire*cscale}
+Cw_dn8 dn8 vss {0.15f*wire*cscale}
+Cw_dn9 dn9 vss {0.15f*wire*cscale}
+Cw_dn10 dn10 vss {0.15f*wire*cscale}
+Cw_dn11 dn11 vss {0.15f*wire*cscale}
 Cw_dnd dnd vss {0.15f*wire*cscale}
 Cw_u1 u1 vss {0.15f*wire*cscale}
 Cw_u2 u2 vss {0.15f*wire*cscale}
+Cw_u3 u3 vss {0.15f*wire*cscale}
 Cw_gupb gupb vss {0.15f*wire*cscale}
 Cw_gup gup vss {0.15f*wire*cscale}
 Cw_d1 d1 vss {0.15f*wire*cscale}
```

## Run

Pump bench (`signoff sim signoff/cuatro.toml pump --corner X`, schematic) at ss, tt and ff, first with the gate changes alone and then with the lvt chain as well.

## Figures

| figure | ss | tt | ff |
|---|---|---|---|
| charge ratio, delayed mode, up / down (attempt 4) | 0.997 / 1.066 (1.031 / 1.255) | 0.994 / 1.021 (1.014 / 1.066) | 0.941 / 0.988 (0.955 / 1.011) |
| worst single error, delayed mode | 36.31% at −4 ps | 5.95% at −4 ps | 6.08% at +8 ps |
| charge ratio, masking mode, up / down | 1.291 / 1.298 | 1.157 / 1.145 | 1.075 / 1.113 |
| worst single error, masking mode | 46.19% at 24 ps | 41.65% at 18 ps | 72.67% at −10 ps |
| dead zone, masking mode | 16 ps | 12 ps | 8 ps |
| charge lost to the switch overlap at −192 and −40 ps | −1.8%, −8.6% | 0.0%, −2.4% | 2.7%, 0.7% |
| pump bench CPU | 423 s | 468 s | 399 s |

With the gate changes alone the delayed-mode slopes were 0.998 / 1.144 at ss, 0.994 / 1.029 at tt and 0.942 / 0.986 at ff, and the worst single errors 71.8%, 9.2% and 5.8%. With the lvt chain as well, every delayed-mode slope lies within 10% of Icp at every corner, and the zero-error cycle at ss carries −0.013 fC against +0.082 fC before. The limit is still missed: the single error of −4 ps at ss is 36% off, and the masking mode is further from Icp than before, because UP's masking path is now three devices in series that were not widened (1.29 at ss, 72.7% at −10 ps at ff). The change has not been through the loop bench or the model bench, so it is not taken into this revision.
