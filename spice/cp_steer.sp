.subckt cp_steer up upb dn dnb s freeze ph0 gup gdn vdd vss
* mode flop, clocked on the falling edge of ph0, held while freeze is high
Nk1 ph0b ph0 vss vss nmos_lvt l=20n nfin=2 $ six clock gates, light on ph0
Npk1 ph0b ph0 vdd vdd pmos_lvt l=20n nfin=2 $ six clock gates, light on ph0
Nk2 ph0d ph0b vss vss nmos_lvt l=20n nfin=1 $ four clock gates
Npk2 ph0d ph0b vdd vdd pmos_lvt l=20n nfin=1 $ four clock gates
Nh1 frzb freeze vss vss nmos_lvt l=20n nfin=1 $ static select
Nph1 frzb freeze vdd vdd pmos_lvt l=20n nfin=1 $ static select

* hold mux
Nh2 dm frzb s vss nmos_lvt l=20n nfin=1 $ minimum switch: s is a slow level
Nph2 dm freeze s vdd pmos_lvt l=20n nfin=1 $ minimum switch: s is a slow level
Nh3 dm freeze mode vss nmos_lvt l=20n nfin=1 $ minimum switch: recirculates the held state
Nph3 dm frzb mode vdd pmos_lvt l=20n nfin=1 $ minimum switch: recirculates the held state

* master, open while ph0 is high
Nm1 m1 ph0d dm vss nmos_lvt l=20n nfin=1 $ minimum switch
Npm1 m1 ph0b dm vdd pmos_lvt l=20n nfin=1 $ minimum switch
Nm2 m2 m1 vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npm2 m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic
Nm3 m3 m2 vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npm3 m3 m2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic
Nm4 m1 ph0b m3 vss nmos_lvt l=20n nfin=1 $ keeper switch
Npm4 m1 ph0d m3 vdd pmos_lvt l=20n nfin=1 $ keeper switch

* slave, open while ph0 is low
* the output inverter that makes mode closes the slave loop, so no keeper inverter is added
Ns1 s1 ph0b m3 vss nmos_lvt l=20n nfin=1 $ minimum switch
Nps1 s1 ph0d m3 vdd pmos_lvt l=20n nfin=1 $ minimum switch
Ns2 modeb s1 vss vss nmos_lvt l=20n nfin=2 $ static output into twelve steering fins
Nps2 modeb s1 vdd vdd pmos_lvt l=20n nfin=2 $ static output into twelve steering fins
Nq1 mode modeb vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npq1 mode modeb vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic
Ns3 s1 ph0d mode vss nmos_lvt l=20n nfin=1 $ keeper switch
Nps3 s1 ph0b mode vdd pmos_lvt l=20n nfin=1 $ keeper switch

* dn delayed by To for the low mode
Nt1 dn1 dn vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt1 dn1 dn vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt2 dn2 dn1 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt2 dn2 dn1 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt3 dn3 dn2 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt3 dn3 dn2 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt4 dn4 dn3 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt4 dn4 dn3 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt5 dn5 dn4 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt5 dn5 dn4 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt6 dn6 dn5 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt6 dn6 dn5 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt7 dn7 dn6 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt7 dn7 dn6 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Nt8 dnd dn7 vss vss nmos_rvt l=20n nfin=1 $ rvt: slow on purpose
Npt8 dnd dn7 vdd vdd pmos_rvt l=20n nfin=1 $ rvt: slow on purpose

* up pass = up and (dnb or modeb)
Nu1 gupb up u1 vss nmos_lvt l=20n nfin=4 $ series stack, doubled
Nu2 u1 dnb vss vss nmos_lvt l=20n nfin=4 $ series stack, doubled
Nu3 u1 modeb vss vss nmos_lvt l=20n nfin=2 $ static mode input
Npu1 gupb up vdd vdd pmos_lvt l=20n nfin=2 $ single device
Npu2 gupb dnb u2 vdd pmos_lvt l=20n nfin=4 $ series stack, doubled
Npu3 u2 modeb vdd vdd pmos_lvt l=20n nfin=2 $ static mode input
Nu4 gup gupb vss vss nmos_lvt l=20n nfin=6 $ drives the off switch and the core inverter
Npu4 gup gupb vdd vdd pmos_lvt l=20n nfin=6 $ drives the off switch and the core inverter

* dn pass = mode and dn and upb, or modeb and dnd
Nd1 dpb dn d1 vss nmos_lvt l=20n nfin=6 $ three in series, widened
Nd2 d1 upb d2 vss nmos_lvt l=20n nfin=6 $ three in series, widened
Nd3 d2 mode vss vss nmos_lvt l=20n nfin=6 $ static mode input
Nd4 dpb dnd d3 vss nmos_lvt l=20n nfin=4 $ series pair, doubled
Nd5 d3 modeb vss vss nmos_lvt l=20n nfin=4 $ static mode input
Npd1 d4 dn vdd vdd pmos_lvt l=20n nfin=4 $ parallel group
Npd2 d4 upb vdd vdd pmos_lvt l=20n nfin=4 $ parallel group
Npd3 d4 mode vdd vdd pmos_lvt l=20n nfin=4 $ parallel group
Npd4 dpb dnd d4 vdd pmos_lvt l=20n nfin=4 $ parallel group
Npd5 dpb modeb d4 vdd pmos_lvt l=20n nfin=4 $ parallel group

* two inverters keep the complex gate lightly loaded
Nd6 dp dpb vss vss nmos_lvt l=20n nfin=3 $ fanout near 3
Npd6 dp dpb vdd vdd pmos_lvt l=20n nfin=3 $ fanout near 3
Nd7 gdn dp vss vss nmos_lvt l=20n nfin=6 $ drives the off switch and the core inverter
Npd7 gdn dp vdd vdd pmos_lvt l=20n nfin=6 $ drives the off switch and the core inverter

Cw_ph0b ph0b vss {0.15f*wire*cscale}
Cw_ph0d ph0d vss {0.15f*wire*cscale}
Cw_frzb frzb vss {0.15f*wire*cscale}
Cw_dm dm vss {0.15f*wire*cscale}
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_m2 m2 vss {0.15f*wire*cscale}
Cw_m3 m3 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_mode mode vss {0.15f*wire*cscale}
Cw_modeb modeb vss {0.15f*wire*cscale}
Cw_dn1 dn1 vss {0.15f*wire*cscale}
Cw_dn2 dn2 vss {0.15f*wire*cscale}
Cw_dn3 dn3 vss {0.15f*wire*cscale}
Cw_dn4 dn4 vss {0.15f*wire*cscale}
Cw_dn5 dn5 vss {0.15f*wire*cscale}
Cw_dn6 dn6 vss {0.15f*wire*cscale}
Cw_dn7 dn7 vss {0.15f*wire*cscale}
Cw_dnd dnd vss {0.15f*wire*cscale}
Cw_u1 u1 vss {0.15f*wire*cscale}
Cw_u2 u2 vss {0.15f*wire*cscale}
Cw_gupb gupb vss {0.15f*wire*cscale}
Cw_gup gup vss {0.15f*wire*cscale}
Cw_d1 d1 vss {0.15f*wire*cscale}
Cw_d2 d2 vss {0.15f*wire*cscale}
Cw_d3 d3 vss {0.15f*wire*cscale}
Cw_d4 d4 vss {0.15f*wire*cscale}
Cw_dpb dpb vss {0.15f*wire*cscale}
Cw_dp dp vss {0.15f*wire*cscale}
Cw_gdn gdn vss {0.15f*wire*cscale}
.ends
