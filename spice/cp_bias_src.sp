.subckt cp_bias_src vc vref iref vbp_cp vdd vss
* iref copies
Nm d iref vss vss nmos_lvt l=40n nfin=8 $ iref out of the replica
Nt tn iref vss vss nmos_lvt l=40n nfin=16 $ twice iref for the error amplifier

* replica of the source and its switch
Npr sr vbp_cp vdd vdd pmos_lvt l=40n nfin=20 $ the core source is 1.1 times this
Nprs d vss sr vdd pmos_slvt l=20n nfin=4 $ as the core switch

* error amplifier, higher of vc and vref on the vc side
Na pa d tn vss nmos_slvt l=20n nfin=8 $ 8 fins: tail headroom at vref, output range near vdd
Nb pb vc tn vss nmos_slvt l=20n nfin=8 $ follows vc near vdd
Nc pb vref tn vss nmos_slvt l=20n nfin=8 $ clamps at vref, where the source needs no help
Npa pa pa vdd vdd pmos_slvt l=40n nfin=8 $ slvt diode keeps the pair out of triode near vdd, 40n for less offset in the copies
Npb pb pb vdd vdd pmos_slvt l=40n nfin=8 $ matches npa

* output stage, so vbp_cp reaches down to about 0.1 v at the top of the window
Npu vbp_cp pa vdd vdd pmos_slvt l=40n nfin=8 $ copies the replica side
Npm m pb vdd vdd pmos_slvt l=40n nfin=8 $ copies the vc side
Nmd m m vss vss nmos_lvt l=40n nfin=4 $ 4 fins set m near vbp_cp, so both copies see one vds: d within 3 mv of vc at ss (8 fins: 6 mv)
Nmo vbp_cp m vss vss nmos_lvt l=40n nfin=4 $ matches nmd, pulls vbp_cp down to about 0.1 v

* dominant pole with a zero
Rz vbp_cp vbz {3k*rscale} $ 3k with cb: a step of vc settles within a cycle at every corner
Cb vbz vdd {40f*cscale} $ 40f: 200f left a 2 ns tail at the top of the window at ss
Cd d vss {20f*cscale} $ 20f: holds the replica drain against switch kicks

Cw_tn tn vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_sr sr vss {0.15f*wire*cscale}
Cw_pa pa vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_m m vss {0.15f*wire*cscale}
Cw_vbz vbz vss {0.15f*wire*cscale}
Cw_vbp_cp vbp_cp vss {0.15f*wire*cscale}
.ends
