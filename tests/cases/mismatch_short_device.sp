.subckt top in out vdd vss
Nn out in vss nmos_lvt
.ends
