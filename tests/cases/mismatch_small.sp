* two stages of a small cell under one top, a continued header and comments
.subckt cell a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ first device of each copy
Np y a vdd vdd pmos_lvt l=20n nfin=4
Cw y vss 0.15f
.ends

.subckt top in out
+ vdd vss
Nfirst in in vss vss nmos_rvt l=20n nfin=1 $ drawn before the copies
x1 in mid vdd vss cell
x2 mid out vdd vss cell
.ends
