.subckt top in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01
.ends
