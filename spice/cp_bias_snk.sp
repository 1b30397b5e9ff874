.subckt cp_bias_snk vc iref vbn_cp vdd vss
* iref copy turned into a pmos bias
Nm pb iref vss vss nmos_lvt l=40n nfin=8 $ copy of the reference diode
Npd pb pb vdd vdd pmos_lvt l=40n nfin=8 $ pmos diode
Npm d pb vdd vdd pmos_lvt l=40n nfin=8 $ iref into the replica
Npt tp pb vdd vdd pmos_lvt l=40n nfin=16 $ twice iref for the error amplifier

* replica of the sink and its switch
Nrs d vdd sr vss nmos_slvt l=20n nfin=2 $ one eighth of the core switch
Nr sr vbn_cp vss vss nmos_lvt l=20n nfin=10 $ one eighth of the core sink

* error amplifier, lower of vc and iref on the output side
Npa da d tp vdd pmos_slvt l=20n nfin=24 $ weak inversion leaves the tail its headroom
Npb vbn_cp vc tp vdd pmos_slvt l=20n nfin=24 $ follows vc near ground
Npc vbn_cp iref tp vdd pmos_slvt l=20n nfin=24 $ clamps at the iref level, low enough to keep the tail alive
Nla da da vss vss nmos_slvt l=20n nfin=4 $ slvt load keeps the pair out of triode near ground
Nlb vbn_cp da vss vss nmos_slvt l=20n nfin=4 $ matches nla

* dominant pole with a zero
Rz vbn_cp vbz {10k*rscale} $ 10k with cb: dominant pole of the bias loop
Cb vbz vss {200f*cscale} $ 200f with rz: dominant pole of the bias loop
Cd d vss {20f*cscale} $ 20f: holds the replica drain against switch kicks

Cw_pb pb vss {0.15f*wire*cscale}
Cw_tp tp vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_sr sr vss {0.15f*wire*cscale}
Cw_da da vss {0.15f*wire*cscale}
Cw_vbz vbz vss {0.15f*wire*cscale}
Cw_vbn_cp vbn_cp vss {0.15f*wire*cscale}
.ends
