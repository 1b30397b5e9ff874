.subckt cell a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=4
.subckt top in out vdd vss
x1 in out vdd vss cell
.ends
