.subckt vc_preset vc vsearch hold vdd vss
Nnhold holdb hold vss vss nmos_lvt l=20n nfin=1 $ static gate, minimum
Nphold holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static gate, minimum

* transmission gate
Nntg vc hold vsearch vss nmos_rvt l=20n nfin=4 $ rvt: low leakage onto vc while off
Nptg vc holdb vsearch vdd pmos_rvt l=20n nfin=8 $ 8 fins: carries the pull near vsearch

Cw_holdb holdb vss {0.15f*wire*cscale}
Cw_vc vc vss {0.15f*wire*cscale}
.ends
