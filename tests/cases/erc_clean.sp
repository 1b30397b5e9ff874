.subckt bias vbias vdd vss
Rb vdd vbias {10k*rscale} $ string top
Nd vbias vbias vss vss nmos_lvt l = 40n nfin=4
.ends bias

* vbias reaches gates only, and is a port on the continuation line
.subckt amp in out
+ vbias vdd vss
Nt tail vbias vss vss nmos_lvt l=20n nfin=2
Na out in tail vss nmos_slvt l=20n nfin=2
Npl out out vdd vdd pmos_lvt l=20n nfin=2
Cw_tail tail vss {0.15f*wire*cscale}
.ends

* vb meets only instance pins, and node 0 only a capacitor
.subckt top in out vdd vss
xbias vb vdd vss bias
xamp in out vb
+ vdd vss amp
Cin in 0 1f
.ends
