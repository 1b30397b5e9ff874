.subckt cp_core gup gdn vbp_cp vbn_cp vc vdd vss
* switch drivers
* the off switches take gup and gdn directly, so a short pulse still crosses the pair
Nu1 gupb gup vss vss nmos_lvt l=20n nfin=3 $ 3 fins: drives one 4-fin switch gate
Npu1 gupb gup vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives one 4-fin switch gate
Nd1 gdnb gdn vss vss nmos_lvt l=20n nfin=3 $ 3 fins: drives one 4-fin switch gate
Npd1 gdnb gdn vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives one 4-fin switch gate

* source steered between vc and the buffer
Npsrc sp vbp_cp vdd vdd pmos_lvt l=40n nfin=22 $ 1.1 times the replica, with cref setting the loop gain. 40n: half the drain pull of 20n
Npon sp gupb vc vdd pmos_slvt l=20n nfin=4 $ 4 fins as the replica switch, little charge thrown onto vc
Npoff sp gup vbuf vdd pmos_slvt l=20n nfin=4 $ matches npon

* sink steered between vc and the buffer
Nsnk sn vbn_cp vss vss nmos_lvt l=40n nfin=22 $ 1.1 times the replica, as npsrc
Non sn gdnb vc vss nmos_slvt l=20n nfin=4 $ 4 fins as the replica switch, little charge thrown onto vc
Noff sn gdn vbuf vss nmos_slvt l=20n nfin=4 $ matches non

* unity-gain buffer, both input pairs for the full window
Nbt tn vbn_cp vss vss nmos_lvt l=20n nfin=4 $ about a fifth of iref
Nba la vc tn vss nmos_slvt l=20n nfin=4 $ upper part of the window
Nbb vbuf vbuf tn vss nmos_slvt l=20n nfin=4 $ matches nba
Npla la la vdd vdd pmos_lvt l=20n nfin=4 $ mirror load
Nplb vbuf la vdd vdd pmos_lvt l=20n nfin=4 $ mirror load
Npbt tp vbp_cp vdd vdd pmos_lvt l=20n nfin=4 $ about a fifth of iref
Npba lb vc tp vdd pmos_slvt l=20n nfin=4 $ lower part of the window
Npbb vbuf vbuf tp vdd pmos_slvt l=20n nfin=4 $ matches npba
Nla lb lb vss vss nmos_lvt l=20n nfin=4 $ mirror load
Nlb vbuf lb vss vss nmos_lvt l=20n nfin=4 $ mirror load
Cbuf vbuf vss {300f*cscale} $ 300f: the held drain rides through a pulse

Cw_gupb gupb vss {0.15f*wire*cscale}
Cw_gdnb gdnb vss {0.15f*wire*cscale}
Cw_sp sp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_vc vc vss {0.15f*wire*cscale}
Cw_vbuf vbuf vss {0.15f*wire*cscale}
Cw_tn tn vss {0.15f*wire*cscale}
Cw_tp tp vss {0.15f*wire*cscale}
Cw_la la vss {0.15f*wire*cscale}
Cw_lb lb vss {0.15f*wire*cscale}
.ends
