.subckt cp_bias_snk vc iref vbn_cp vdd vss
* iref copy turned into a pmos bias
Nm pb iref vss vss nmos_lvt l=40n nfin=8 $ copy of the reference diode
Npd pb pb vdd vdd pmos_lvt l=40n nfin=8 $ pmos diode
Npm d pb vdd vdd pmos_lvt l=40n nfin=8 $ iref into the replica
Npt tp pb vdd vdd pmos_lvt l=40n nfin=16 $ twice iref for the error pair

* replica of the sink and its switch
Nrs d vdd sr vss nmos_slvt l=20n nfin=2 $ one eighth of the core switch
Nr sr vbn_cp vss vss nmos_lvt l=20n nfin=5 $ one eighth of the core sink

* error pair, lower of vc and vref on the output side
Npa vss d tp vdd pmos_slvt l=20n nfin=4 $ slvt: works with inputs near ground
Npb vbn_cp vc tp vdd pmos_slvt l=20n nfin=4 $ follows vc below vref
Npc vbn_cp vref tp vdd pmos_slvt l=20n nfin=4 $ takes over above vref, where the sink needs no help
Nl vbn_cp vbn_cp vss vss nmos_lvt l=20n nfin=5 $ diode matches the replica, low impedance output

Cd d vss {50f*cscale}
Cb vbn_cp vss {50f*cscale}

Cw_pb pb vss {0.15f*wire*cscale}
Cw_tp tp vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_sr sr vss {0.15f*wire*cscale}
Cw_vbn_cp vbn_cp vss {0.15f*wire*cscale}
.ends
