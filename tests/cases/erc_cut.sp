.subckt bias vbias vdd vss
Rb vdd vbias {10k*rscale}
Nd vbias vbias vss vss nmos_lvt l=40n nfin=4
.ends bias

* the file stops inside the leaf, before its .ends
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
