.subckt vref_gen en vref vsearch vdd vss
* 17.5k string: vsearch at 0.76 vdd, vref at vdd/2
Rtop vdd vsearch {4.20k*rscale} $ 0.24 of the string above vsearch: the search starts high in the band, and the loop slows the line from there
Rmid vsearch vref {4.55k*rscale} $ 0.26 of the string between vsearch and vref
Rbot vref foot {8.58k*rscale} $ half the string with the foot switch
Nfoot foot en vss vss nmos_lvt l=20n nfin=32 $ 32 fins: about 170 ohm, taken off rbot

* kickback filter
Cvref vref vss {100f*cscale} $ 100f: keeps comparator kickback off vref

Cw_vsearch vsearch vss {0.15f*wire*cscale}
Cw_vref vref vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
.ends
