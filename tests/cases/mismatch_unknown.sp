.subckt top in out vdd vss
Nfirst in in vss vss nmos_rvt l=20n nfin=1
x1 in out vdd vss celll
.ends
.subckt cell a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends
