.subckt amp in out vdd vss
Nt tail vbias vss vss nmos_lvt l=20n nfin=2 $ tail gate with no driver
Na out in tail vss nmos_slvt l=20n nfin=2
Npl out out vdd vdd pmos_lvt l=20n nfin=2
Cf vbias vss {1f*cscale}
Cw_tail tail vss {0.15f*wire*cscale}
.ends
