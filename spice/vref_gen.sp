.subckt vref_gen en vref vsearch vdd vss
* 17.5k string: vsearch at 0.60 vdd, vref at vdd/2
Rtop vdd vsearch {7.00k*rscale} $ 0.40 of the string above vsearch: every band's delay there stays 40 ps clear of 833 ps
Rmid vsearch vref {1.75k*rscale} $ 0.10 of the string between vsearch and vref
Rbot vref foot {8.58k*rscale} $ half the string with the foot switch
Nfoot foot en vss vss nmos_lvt l=20n nfin=32 $ 32 fins: about 170 ohm, taken off rbot

* kickback filter
Cvref vref vss {100f*cscale} $ 100f: keeps comparator kickback off vref

Cw_vsearch vsearch vss {0.15f*wire*cscale}
Cw_vref vref vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
.ends
