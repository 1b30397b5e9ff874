.subckt out_buf in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on x4i
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on x4i
Nn2 out mid vss vss nmos_lvt l=20n nfin=8 $ 8 fins: fan-out of four into the kit inverter and 5 fF
Np2 out mid vdd vdd pmos_lvt l=20n nfin=9 $ 9 fins: rising edge catches up with the falling one

Cw_mid mid vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends
