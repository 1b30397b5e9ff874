.subckt vref_gen en vref vsearch vdd vss
Rtop vdd vsearch {9k*rscale}
Rmid vsearch vref {8.5k*rscale}
Rbot vref foot {17.3k*rscale}
Nfoot foot en vss vss nmos_lvt l=20n nfin=16 $ 16 fins: about 200 ohm, taken off rbot

* kickback filter
Cvref vref vss {100f*cscale}

Cw_vsearch vsearch vss {0.15f*wire*cscale}
Cw_vref vref vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
.ends
