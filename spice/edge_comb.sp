.subckt edge_comb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd vss

* term nands, launching phase next to the output
Nt0na a0 ph0 s0 vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt0nb s0 phn1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt0pa a0 ph0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt0pb a0 phn1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees

Nt1na a1 ph2 s1 vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt1nb s1 phn3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt1pa a1 ph2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt1pb a1 phn3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees

Nt2na a2 ph4 s2 vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt2nb s2 phn5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt2pa a2 ph4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt2pb a2 phn5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees

Nt3na a3 ph6 s3 vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt3nb s3 phn7 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt3pa a3 ph6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees
Nt3pb a3 phn7 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load every tap sees

* dummy loads on the unused taps
Ndph1n dph1 ph1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph1p dph1 ph1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph3n dph3 ph3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph3p dph3 ph3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph5n dph5 ph5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph5p dph5 ph5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph7n dph7 ph7 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndph7p dph7 ph7 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn0n dphn0 phn0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn0p dphn0 phn0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn2n dphn2 phn2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn2p dphn2 phn2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn4n dphn4 phn4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn4p dphn4 phn4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn6n dphn6 phn6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input
Ndphn6p dphn6 phn6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same gate as a term input

* four-input nand as four rotated stacks
* every term input sits once in each stack position, so the four pulse ends see the same
* precharged internal nodes and the falling edges of x4i stay evenly spaced.
Nq00 x4i a0 q01 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq01 q01 a1 q02 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq02 q02 a2 q03 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq03 q03 a3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq10 x4i a1 q11 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq11 q11 a2 q12 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq12 q12 a3 q13 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq13 q13 a0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq20 x4i a2 q21 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq21 q21 a3 q22 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq22 q22 a0 q23 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq23 q23 a1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq30 x4i a3 q31 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq31 q31 a0 q32 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq32 q32 a1 q33 vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nq33 q33 a2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: four stacks share the pull-down
Nop0 x4i a0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pulse start into out_buf
Nop1 x4i a1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pulse start into out_buf
Nop2 x4i a2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pulse start into out_buf
Nop3 x4i a3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pulse start into out_buf

Cw_a0 a0 vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_s0 s0 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_q01 q01 vss {0.15f*wire*cscale}
Cw_q02 q02 vss {0.15f*wire*cscale}
Cw_q03 q03 vss {0.15f*wire*cscale}
Cw_q11 q11 vss {0.15f*wire*cscale}
Cw_q12 q12 vss {0.15f*wire*cscale}
Cw_q13 q13 vss {0.15f*wire*cscale}
Cw_q21 q21 vss {0.15f*wire*cscale}
Cw_q22 q22 vss {0.15f*wire*cscale}
Cw_q23 q23 vss {0.15f*wire*cscale}
Cw_q31 q31 vss {0.15f*wire*cscale}
Cw_q32 q32 vss {0.15f*wire*cscale}
Cw_q33 q33 vss {0.15f*wire*cscale}
Cw_dph1 dph1 vss {0.15f*wire*cscale}
Cw_dph3 dph3 vss {0.15f*wire*cscale}
Cw_dph5 dph5 vss {0.15f*wire*cscale}
Cw_dph7 dph7 vss {0.15f*wire*cscale}
Cw_dphn0 dphn0 vss {0.15f*wire*cscale}
Cw_dphn2 dphn2 vss {0.15f*wire*cscale}
Cw_dphn4 dphn4 vss {0.15f*wire*cscale}
Cw_dphn6 dphn6 vss {0.15f*wire*cscale}
Cw_x4i x4i vss {0.15f*wire*cscale}
.ends
