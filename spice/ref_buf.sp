.subckt ref_buf ref refp refn refd vdd vss

* true side, two inversions
Nptn1 rpb ref vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the kit inverter
Nptp1 rpb ref vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the pass gate delay
Nptn2 refp rpb vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives the dl_cell input pair
Nptp2 refp rpb vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same as the pull-down

* complement side, pass gate then one inversion
Npgn ref vdd rnb vss nmos_lvt l=28n nfin=2 $ 2 fins, 28 nm: falling edge as late as the first inverter
Npgp ref vss rnb vdd pmos_lvt l=20n nfin=1 $ 1 fin: rising edge, keeps ref light
Nntn2 refn rnb vss vss nmos_lvt l=20n nfin=4 $ 4 fins: mirror of the true output
Nntp2 refn rnb vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: mirror of the true output

* crossing keepers
Nkpn refp refn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: pulls the crossings together
Nkpp refp refn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak against the 4-fin drivers
Nknn refn refp vss vss nmos_lvt l=20n nfin=1 $ 1 fin: pulls the crossings together
Nknp refn refp vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak against the 4-fin drivers

* divider and pump reference
Ndn1 rdb ref vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeps the ref net light
Ndp1 rdb ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeps the ref net light
Ndn2 refd rdb vss vss nmos_lvt l=20n nfin=3 $ 3 fins: div4 and cp_ref clock inputs, about 2 fF
Ndp2 refd rdb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: same as the pull-down

Cw_rpb rpb vss {0.15f*wire*cscale}
Cw_rnb rnb vss {0.15f*wire*cscale}
Cw_rdb rdb vss {0.15f*wire*cscale}
Cw_refp refp vss {0.15f*wire*cscale}
Cw_refn refn vss {0.15f*wire*cscale}
Cw_refd refd vss {0.15f*wire*cscale}
.ends
