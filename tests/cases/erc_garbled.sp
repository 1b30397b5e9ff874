.subckt amp in out vbias vdd vss
Nt tail vbias vss nmos_lvt l=20n nfin=2
Na out in tail vss nmos_slvt l=20n nfin=2
Npl out out vdd vdd pmos_lvt l=20n nfin=2
.ends
