.subckt cmp inp inn out vdd vss
Nt tail
+ vtail vss vss nmos_lvt l=40n nfin=2
Na na inp tail vss nmos_slvt l=20n nfin=2
Nb out inn tail vss nmos_slvt l=20n nfin=2
Npa na na vdd vdd pmos_lvt l=20n nfin=2
Npb out na vdd vdd pmos_lvt l=20n nfin=2
.ends
