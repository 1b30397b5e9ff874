.subckt cp_bias_src vc iref vbp_cp vdd vss
* iref copies
Nm d iref vss vss nmos_lvt l=40n nfin=8 $ iref out of the replica
Nt tn iref vss vss nmos_lvt l=40n nfin=16 $ twice iref for the error pair

* replica of the source and its switch
Npr sr vbp_cp vdd vdd pmos_lvt l=20n nfin=5 $ one eighth of the core source
Nprs d vss sr vdd pmos_slvt l=20n nfin=2 $ one eighth of the core switch

* error pair, higher of vc and vref on the output side
Na vdd d tn vss nmos_slvt l=20n nfin=4 $ slvt: works with inputs near vdd
Nb vbp_cp vc tn vss nmos_slvt l=20n nfin=4 $ follows vc above vref
Nc vbp_cp vref tn vss nmos_slvt l=20n nfin=4 $ takes over below vref, where the source needs no help
Npl vbp_cp vbp_cp vdd vdd pmos_lvt l=20n nfin=5 $ diode matches the replica, low impedance output

Cd d vss {50f*cscale}
Cb vbp_cp vdd {50f*cscale}

Cw_tn tn vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_sr sr vss {0.15f*wire*cscale}
Cw_vbp_cp vbp_cp vss {0.15f*wire*cscale}
.ends
