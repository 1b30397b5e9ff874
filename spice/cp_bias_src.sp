.subckt cp_bias_src vc vref iref vbp_cp vdd vss
* iref copies
Nm d iref vss vss nmos_lvt l=40n nfin=8 $ iref out of the replica
Nt tn iref vss vss nmos_lvt l=40n nfin=16 $ twice iref for the error amplifier

* replica of the source and its switch
Npr sr vbp_cp vdd vdd pmos_lvt l=20n nfin=10 $ one eighth of the core source
Nprs d vss sr vdd pmos_slvt l=20n nfin=2 $ one eighth of the core switch

* error amplifier, higher of vc and vref on the output side
Na da d tn vss nmos_slvt l=20n nfin=8 $ 8 fins: tail headroom at vref, output range near vdd
Nb vbp_cp vc tn vss nmos_slvt l=20n nfin=8 $ follows vc near vdd
Nc vbp_cp vref tn vss nmos_slvt l=20n nfin=8 $ clamps at vref, where the source needs no help
Npla da da vdd vdd pmos_slvt l=20n nfin=4 $ slvt load keeps the pair out of triode near vdd
Nplb vbp_cp da vdd vdd pmos_slvt l=20n nfin=4 $ matches npla

* dominant pole with a zero
Rz vbp_cp vbz {10k*rscale} $ 10k with cb: dominant pole of the bias loop
Cb vbz vdd {200f*cscale} $ 200f with rz: dominant pole of the bias loop
Cd d vss {20f*cscale} $ 20f: holds the replica drain against switch kicks

Cw_tn tn vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_sr sr vss {0.15f*wire*cscale}
Cw_da da vss {0.15f*wire*cscale}
Cw_vbz vbz vss {0.15f*wire*cscale}
Cw_vbp_cp vbp_cp vss {0.15f*wire*cscale}
.ends
