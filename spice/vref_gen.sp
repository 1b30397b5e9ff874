.subckt vref_gen en vref vsearch vdd vss
* 17.5k string: vsearch at 0.65 vdd, 5% above the fastest delay of a band; vref at vdd/2
Rtop vdd vsearch {6.12k*rscale} $ 0.35 of the string above vsearch
Rmid vsearch vref {2.63k*rscale} $ 0.15 of the string between vsearch and vref
Rbot vref foot {8.58k*rscale} $ half the string with the foot switch
Nfoot foot en vss vss nmos_lvt l=20n nfin=32 $ 32 fins: about 170 ohm, taken off rbot

* kickback filter
Cvref vref vss {100f*cscale} $ 100f: keeps comparator kickback off vref

Cw_vsearch vsearch vss {0.15f*wire*cscale}
Cw_vref vref vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
.ends
