.subckt dl_cell inp inn outp outn vbn vbp t1 t2 t3 run lvl vdd vss

* run gate
Nrunbn runb run vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static level only
Nrunbp runb run vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static level only
Nhead head runb vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: scaled with the starving devices, small drop at full current
Nfoot foot run vss vss nmos_lvt l=20n nfin=11 $ 11 fins: scaled with the starving devices, small drop at full current

* outp half, driven by inn. Each starving device is written as 1-fin parts, since every instance
* takes its own threshold offset whatever its size.
Nstpp1 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp2 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp3 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp4 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp5 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp6 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp7 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpp8 xp vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nswpp outp inn xp vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nswnp outp inn yp vss nmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nstnp1 yp vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density
Nstnp2 yp vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density
Nstnp3 yp vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density
Nstnp4 yp vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density

* outn half, driven by inp
Nstpn1 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn2 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn3 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn4 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn5 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn6 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn7 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nstpn8 xn vbp head vdd pmos_lvt l=40n nfin=1 $ one of eight 1-fin parts at 2l: own offsets average, and 8 fins run at twice dl_bias's density
Nswpn outn inp xn vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nswnn outn inp yn vss nmos_lvt l=20n nfin=8 $ 8 fins: matches the starving device, so the top of the band is not held by the switch
Nstnn1 yn vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density
Nstnn2 yn vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density
Nstnn3 yn vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density
Nstnn4 yn vbn foot vss nmos_lvt l=40n nfin=1 $ one of four 1-fin parts at 2l: own offsets average, and 4 fins run at twice dl_bias's density

* keeper
Nkpp outp outn vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nknp outp outn vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nkpn outn outp vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nknn outn outp vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much

* level forced while run is low
Ntgn outp runb lvl vss nmos_lvt l=20n nfin=1 $ 1 fin: the keeper completes the swing
Ntgp outp run lvl vdd pmos_lvt l=20n nfin=1 $ 1 fin: the keeper completes the swing

* band capacitors: a switch onto an ideal capacitor, parked at vdd while the bit is low. The
* capacitors follow cscale, where the kit's gate capacitors ran the other way (4.8 fF at tt, 3.9 fF
* at ss and 6.3 fF at ff for the first), so they are sized for the three corners' lock points
* together rather than for equal steps at tt.
Nsw1p outp t1 c1p vss nmos_lvt l=20n nfin=4 $ 4 fins: switch well under the stage resistance, scaled with its capacitor
Npark1p c1p t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle node
C1p c1p vss {3.5f*cscale} $ 3.5f: band 1 about 1.4 times band 0 at vsearch at tt, small enough that band 0 holds 1200 MHz at ss above the lock floor
Nsw2p outp t2 c2p vss nmos_lvt l=20n nfin=6 $ 6 fins: switch well under the stage resistance, scaled with its capacitor
Npark2p c2p t2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle node
C2p c2p vss {5.6f*cscale} $ 5.6f: band 2 about 1.55 times band 1 at vsearch at tt
Nsw3p outp t3 c3p vss nmos_lvt l=20n nfin=8 $ 8 fins: switch well under the stage resistance, scaled with its capacitor
Npark3p c3p t3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle node
C3p c3p vss {10.8f*cscale} $ 10.8f: band 3 about 1.7 times band 2 at vsearch at tt, slow enough that ff reaches 600 MHz above the lock floor
Nsw1n outn t1 c1n vss nmos_lvt l=20n nfin=4 $ 4 fins: switch well under the stage resistance, scaled with its capacitor
Npark1n c1n t1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle node
C1n c1n vss {3.5f*cscale} $ 3.5f: band 1 about 1.4 times band 0 at vsearch at tt, small enough that band 0 holds 1200 MHz at ss above the lock floor
Nsw2n outn t2 c2n vss nmos_lvt l=20n nfin=6 $ 6 fins: switch well under the stage resistance, scaled with its capacitor
Npark2n c2n t2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle node
C2n c2n vss {5.6f*cscale} $ 5.6f: band 2 about 1.55 times band 1 at vsearch at tt
Nsw3n outn t3 c3n vss nmos_lvt l=20n nfin=8 $ 8 fins: switch well under the stage resistance, scaled with its capacitor
Npark3n c3n t3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only holds the idle node
C3n c3n vss {10.8f*cscale} $ 10.8f: band 3 about 1.7 times band 2 at vsearch at tt, slow enough that ff reaches 600 MHz above the lock floor

Cw_runb runb vss {0.15f*wire*cscale}
Cw_head head vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
Cw_xp xp vss {0.15f*wire*cscale}
Cw_yp yp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_yn yn vss {0.15f*wire*cscale}
Cw_outp outp vss {0.15f*wire*cscale}
Cw_outn outn vss {0.15f*wire*cscale}
Cw_c1p c1p vss {0.15f*wire*cscale}
Cw_c2p c2p vss {0.15f*wire*cscale}
Cw_c3p c3p vss {0.15f*wire*cscale}
Cw_c1n c1n vss {0.15f*wire*cscale}
Cw_c2n c2n vss {0.15f*wire*cscale}
Cw_c3n c3n vss {0.15f*wire*cscale}
.ends
