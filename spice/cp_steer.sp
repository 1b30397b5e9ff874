.subckt cp_steer up upb dn dnb s freeze ph0 gup gdn vdd vss
* mode flop, clocked on the falling edge of ph0, held while freeze is high
xclk vss vdd ph0 ph0b INVx2_ASAP7_75t_R
xflop vss vdd ph0b freeze s mode modeb SDFHx1_ASAP7_75t_R
Nq1 mode modeb vss vss nmos_lvt l=20n nfin=1 $ minimum logic
Npq1 mode modeb vdd vdd pmos_lvt l=20n nfin=1 $ minimum logic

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
