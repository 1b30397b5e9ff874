.subckt cp_bias_snk vc iref vbn_cp vdd vss
* iref copy turned into a pmos bias
Nm pb iref vss vss nmos_lvt l=40n nfin=8 $ copy of the reference diode
Npd pb pb vdd vdd pmos_lvt l=40n nfin=8 $ pmos diode
Npm d pb vdd vdd pmos_lvt l=40n nfin=8 $ iref into the replica
Npt tp pb vdd vdd pmos_lvt l=40n nfin=16 $ twice iref for the error amplifier

* replica of the sink and its switch
Nrs d vdd sr vss nmos_slvt l=20n nfin=4 $ as the core switch
Nr sr vbn_cp vss vss nmos_lvt l=40n nfin=20 $ the core sink is 1.1 times this

* error amplifier, lower of vc and iref on the vc side
Npa na d tp vdd pmos_slvt l=20n nfin=24 $ weak inversion leaves the tail its headroom
Npb nb vc tp vdd pmos_slvt l=20n nfin=24 $ follows vc near ground
Npc nb iref tp vdd pmos_slvt l=20n nfin=24 $ clamps at the iref level, low enough to keep the tail alive
Nla na na vss vss nmos_slvt l=40n nfin=8 $ slvt diode keeps the pair out of triode near ground, 40n for less offset in the copies
Nlb nb nb vss vss nmos_slvt l=40n nfin=8 $ matches nla

* output stage, so vbn_cp reaches up to about vdd - 0.1 v at the bottom of the window
Nmo vbn_cp na vss vss nmos_slvt l=40n nfin=8 $ copies the replica side
Nmm m nb vss vss nmos_slvt l=40n nfin=8 $ copies the vc side
Npmd m m vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins set m near vbn_cp, so both copies see one vds: d within 5 mv of vc at ss (8 fins: 7 mv the other way)
Npmo vbn_cp m vdd vdd pmos_lvt l=40n nfin=4 $ matches npmd, pulls vbn_cp up toward vdd - 0.1 v

* dominant pole with a zero
Rz vbn_cp vbz {3k*rscale} $ 3k with cb: a step of vc settles within a cycle at every corner
Cb vbz vss {40f*cscale} $ 40f: matches cp_bias_src
Cd d vss {20f*cscale} $ 20f: holds the replica drain against switch kicks

Cw_pb pb vss {0.15f*wire*cscale}
Cw_tp tp vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_sr sr vss {0.15f*wire*cscale}
Cw_na na vss {0.15f*wire*cscale}
Cw_nb nb vss {0.15f*wire*cscale}
Cw_m m vss {0.15f*wire*cscale}
Cw_vbz vbz vss {0.15f*wire*cscale}
Cw_vbn_cp vbn_cp vss {0.15f*wire*cscale}
.ends
