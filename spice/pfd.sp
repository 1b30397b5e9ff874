.subckt pfd ref fb start up upb dn dnb vdd vss

* ref half
Nua1 uas ref vdd vdd pmos_lvt l=20n nfin=2 $ arm only while ref is low
Nua2 ua rst uas vdd pmos_lvt l=20n nfin=2 $ 2 fins: in series with nua1, same drive
Nua3 ua rst vss vss nmos_slvt l=20n nfin=3 $ slvt: short reset path at ss
Nub1 ub ref vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge while ref is low
Nub2 ub ua vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: fast end of the pulse
Nub3 ub ref ubs vss nmos_lvt l=20n nfin=4 $ ref on top: last input to arrive
Nub4 ubs ua vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches nub3 in the evaluate stack
Nuo1 up ub vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: full swing within the reset delay
Nuo2 up ub vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches the output pull-up
Nut1 upb vdd ub vss nmos_lvt l=20n nfin=2 $ pass gate matches the inverter delay
Nut2 upb vss ub vdd pmos_lvt l=20n nfin=1 $ 1 fin: with the 2-fin nmos keeps upb within 1 ps of up

* fb half
Nda1 das fb vdd vdd pmos_lvt l=20n nfin=2 $ arm only while fb is low
Nda2 da rst das vdd pmos_lvt l=20n nfin=2 $ 2 fins: in series with nda1, same drive
Nda3 da rst vss vss nmos_slvt l=20n nfin=3 $ slvt: short reset path at ss
Ndb1 db fb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge while fb is low
Ndb2 db da vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: fast end of the pulse
Ndb3 db fb dbs vss nmos_lvt l=20n nfin=4 $ fb on top: last input to arrive
Ndb4 dbs da vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches ndb3 in the evaluate stack
Ndo1 dn db vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: full swing within the reset delay
Ndo2 dn db vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches the output pull-up
Ndt1 dnb vdd db vss nmos_lvt l=20n nfin=2 $ pass gate matches the inverter delay
Ndt2 dnb vss db vdd pmos_lvt l=20n nfin=1 $ 1 fin: with the 2-fin nmos keeps dnb within 1 ps of dn

* both high
Nra1 both up vdd vdd pmos_lvt l=20n nfin=1 $ minimum: the NAND only drives the reset inverter
Nra2 both dn vdd vdd pmos_lvt l=20n nfin=1 $ minimum: the NAND only drives the reset inverter
Nra3 both up ras vss nmos_lvt l=20n nfin=1 $ two swapped stacks load up and dn alike
Nra4 ras dn vss vss nmos_lvt l=20n nfin=1 $ minimum: second device of the first stack
Nra5 both dn rbs vss nmos_lvt l=20n nfin=1 $ minimum: the swapped stack
Nra6 rbs up vss vss nmos_lvt l=20n nfin=1 $ minimum: second device of the swapped stack

* reset, also held by start low
Nrs1 rst both vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives four clear gates
Nrs2 rst start vdd vdd pmos_lvt l=20n nfin=1 $ minimum: holds reset while start is low
Nrs3 rst both rss vss nmos_lvt l=20n nfin=2 $ 2 fins: release edge of the reset
Nrs4 rss start vss vss nmos_lvt l=20n nfin=2 $ 2 fins: in series with nrs3

Cw_uas uas vss {0.15f*wire*cscale}
Cw_ua ua vss {0.15f*wire*cscale}
Cw_ub ub vss {0.15f*wire*cscale}
Cw_ubs ubs vss {0.15f*wire*cscale}
Cw_up up vss {0.15f*wire*cscale}
Cw_upb upb vss {0.15f*wire*cscale}
Cw_das das vss {0.15f*wire*cscale}
Cw_da da vss {0.15f*wire*cscale}
Cw_db db vss {0.15f*wire*cscale}
Cw_dbs dbs vss {0.15f*wire*cscale}
Cw_dn dn vss {0.15f*wire*cscale}
Cw_dnb dnb vss {0.15f*wire*cscale}
Cw_both both vss {0.15f*wire*cscale}
Cw_ras ras vss {0.15f*wire*cscale}
Cw_rbs rbs vss {0.15f*wire*cscale}
Cw_rst rst vss {0.15f*wire*cscale}
Cw_rss rss vss {0.15f*wire*cscale}
.ends
