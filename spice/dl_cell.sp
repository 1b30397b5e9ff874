.subckt dl_cell inp inn outp outn vbn vbp t1 t2 t3 hp hn fp fn vdd vss

* heads and foots, one a half
* Each half has its own, so that stage 1 can pass a single edge during the search (dl_gate). Only
* one half pulls up or down at an edge, so each keeps the full fin count.
Nheadp headp hp vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: scaled with the starving devices, small drop at full current
Nfootp footp fp vss vss nmos_lvt l=20n nfin=11 $ 11 fins: scaled with the starving devices, small drop at full current
Nheadn headn hn vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: the same as nheadp
Nfootn footn fn vss vss nmos_lvt l=20n nfin=11 $ 11 fins: the same as nfootp

* outp half, driven by inn
Nstpp xp vbp headp vdd pmos_lvt l=40n nfin=16 $ 16 fins at 2l: band 0 under 790 ps at ss with vc at vsearch
Nswpp outp inn xp vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nswnp outp inn yp vss nmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nstnp yp vbn footp vss nmos_lvt l=40n nfin=8 $ 8 fins at 2l: band 0 under 790 ps at ss with vc at vsearch

* outn half, driven by inp
Nstpn xn vbp headn vdd pmos_lvt l=40n nfin=16 $ 16 fins at 2l: band 0 under 790 ps at ss with vc at vsearch
Nswpn outn inp xn vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nswnn outn inp yn vss nmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nstnn yn vbn footn vss nmos_lvt l=40n nfin=8 $ 8 fins at 2l: band 0 under 790 ps at ss with vc at vsearch

* keeper
Nkpp outp outn vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nknp outp outn vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nkpn outn outp vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nknn outn outp vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much

* band capacitors: a switch onto the gates of a long dummy inverter, parked at vdd while the bit is low.
* Placed for the spread of tt, ss and ff together: steps near 1.5 at vsearch, so that every
* frequency from 600 to 1200 MHz finds a band whose lock point lies above vsearch's cover of Vref.
Nsw1p outp t1 c1p vss nmos_lvt l=20n nfin=4 $ 4 fins: switch well under the stage resistance, scaled with its capacitor
Npark1p c1p t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle gate node
Ncn1p d1p c1p vss vss nmos_lvt l=200n nfin=9 $ 9 fins at 200n: first band step near 1.5 with its pair
Ncp1p d1p c1p vdd vdd pmos_lvt l=200n nfin=9 $ 9 fins at 200n: first band step near 1.5 with its pair
Nsw2p outp t2 c2p vss nmos_lvt l=20n nfin=6 $ 6 fins: switch well under the stage resistance, scaled with its capacitor
Npark2p c2p t2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle gate node
Ncn2p d2p c2p vss vss nmos_lvt l=200n nfin=10 $ 10 fins at 200n: second band step near 1.5 with its pair
Ncp2p d2p c2p vdd vdd pmos_lvt l=200n nfin=10 $ 10 fins at 200n: second band step near 1.5 with its pair
Nsw3p outp t3 c3p vss nmos_lvt l=20n nfin=8 $ 8 fins: switch well under the stage resistance, scaled with its capacitor
Npark3p c3p t3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle gate node
Ncn3p d3p c3p vss vss nmos_lvt l=200n nfin=13 $ 13 fins at 200n: third band step near 1.5 with its pair
Ncp3p d3p c3p vdd vdd pmos_lvt l=200n nfin=13 $ 13 fins at 200n: third band step near 1.5 with its pair
Nsw1n outn t1 c1n vss nmos_lvt l=20n nfin=4 $ 4 fins: switch well under the stage resistance, scaled with its capacitor
Npark1n c1n t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle gate node
Ncn1n d1n c1n vss vss nmos_lvt l=200n nfin=9 $ 9 fins at 200n: first band step near 1.5 with its pair
Ncp1n d1n c1n vdd vdd pmos_lvt l=200n nfin=9 $ 9 fins at 200n: first band step near 1.5 with its pair
Nsw2n outn t2 c2n vss nmos_lvt l=20n nfin=6 $ 6 fins: switch well under the stage resistance, scaled with its capacitor
Npark2n c2n t2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle gate node
Ncn2n d2n c2n vss vss nmos_lvt l=200n nfin=10 $ 10 fins at 200n: second band step near 1.5 with its pair
Ncp2n d2n c2n vdd vdd pmos_lvt l=200n nfin=10 $ 10 fins at 200n: second band step near 1.5 with its pair
Nsw3n outn t3 c3n vss nmos_lvt l=20n nfin=8 $ 8 fins: switch well under the stage resistance, scaled with its capacitor
Npark3n c3n t3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle gate node
Ncn3n d3n c3n vss vss nmos_lvt l=200n nfin=13 $ 13 fins at 200n: third band step near 1.5 with its pair
Ncp3n d3n c3n vdd vdd pmos_lvt l=200n nfin=13 $ 13 fins at 200n: third band step near 1.5 with its pair

Cw_headp headp vss {0.15f*wire*cscale}
Cw_footp footp vss {0.15f*wire*cscale}
Cw_headn headn vss {0.15f*wire*cscale}
Cw_footn footn vss {0.15f*wire*cscale}
Cw_xp xp vss {0.15f*wire*cscale}
Cw_yp yp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_yn yn vss {0.15f*wire*cscale}
Cw_outp outp vss {0.15f*wire*cscale}
Cw_outn outn vss {0.15f*wire*cscale}
Cw_c1p c1p vss {0.15f*wire*cscale}
Cw_d1p d1p vss {0.15f*wire*cscale}
Cw_c2p c2p vss {0.15f*wire*cscale}
Cw_d2p d2p vss {0.15f*wire*cscale}
Cw_c3p c3p vss {0.15f*wire*cscale}
Cw_d3p d3p vss {0.15f*wire*cscale}
Cw_c1n c1n vss {0.15f*wire*cscale}
Cw_d1n d1n vss {0.15f*wire*cscale}
Cw_c2n c2n vss {0.15f*wire*cscale}
Cw_d2n d2n vss {0.15f*wire*cscale}
Cw_c3n c3n vss {0.15f*wire*cscale}
Cw_d3n d3n vss {0.15f*wire*cscale}
.ends
