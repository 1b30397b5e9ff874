.subckt dl_cell inp inn outp outn vbn vbp t1 t2 t3 run lvl vdd vss

* run gate
Nrunbn runb run vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static level only
Nrunbp runb run vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static level only
Nhead head runb vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: drop under 10 mV at full current
Nfoot foot run vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drop under 10 mV at full current

* outp half, driven by inn
Nstpp xp vbp head vdd pmos_lvt l=40n nfin=6 $ 6 fins at 2l: mirror of dl_bias times three, low flicker
Nswpp outp inn xp vdd pmos_lvt l=20n nfin=3 $ 3 fins: fast switch, delay set by starving
Nswnp outp inn yp vss nmos_lvt l=20n nfin=3 $ 3 fins: fast switch, delay set by starving
Nstnp yp vbn foot vss nmos_lvt l=40n nfin=3 $ 3 fins at 2l: mirror of dl_bias times three, low flicker

* outn half, driven by inp
Nstpn xn vbp head vdd pmos_lvt l=40n nfin=6 $ 6 fins at 2l: mirror of dl_bias times three, low flicker
Nswpn outn inp xn vdd pmos_lvt l=20n nfin=3 $ 3 fins: fast switch, delay set by starving
Nswnn outn inp yn vss nmos_lvt l=20n nfin=3 $ 3 fins: fast switch, delay set by starving
Nstnn yn vbn foot vss nmos_lvt l=40n nfin=3 $ 3 fins at 2l: mirror of dl_bias times three, low flicker

* keeper
Nkpp outp outn vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nknp outp outn vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nkpn outn outp vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much
Nknn outn outp vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: holds the pair without slowing it much

* level forced while run is low
Ntgn outp runb lvl vss nmos_lvt l=20n nfin=1 $ 1 fin: the keeper completes the swing
Ntgp outp run lvl vdd pmos_lvt l=20n nfin=1 $ 1 fin: the keeper completes the swing

* band capacitors, on while their bit is high
Nc1p t1 outp t1 vdd pmos_lvt l=280n nfin=4 $ 4 fins at 280n: 0.30 of the band-0 load
Nc2p t2 outp t2 vdd pmos_lvt l=365n nfin=4 $ 4 fins at 365n: 0.39 of the band-0 load
Nc3p t3 outp t3 vdd pmos_lvt l=480n nfin=4 $ 4 fins at 480n: 0.51 of the band-0 load
Nc1n t1 outn t1 vdd pmos_lvt l=280n nfin=4 $ 4 fins at 280n: 0.30 of the band-0 load
Nc2n t2 outn t2 vdd pmos_lvt l=365n nfin=4 $ 4 fins at 365n: 0.39 of the band-0 load
Nc3n t3 outn t3 vdd pmos_lvt l=480n nfin=4 $ 4 fins at 480n: 0.51 of the band-0 load

Cw_runb runb vss {0.15f*wire*cscale}
Cw_head head vss {0.15f*wire*cscale}
Cw_foot foot vss {0.15f*wire*cscale}
Cw_xp xp vss {0.15f*wire*cscale}
Cw_yp yp vss {0.15f*wire*cscale}
Cw_xn xn vss {0.15f*wire*cscale}
Cw_yn yn vss {0.15f*wire*cscale}
Cw_outp outp vss {0.15f*wire*cscale}
Cw_outn outn vss {0.15f*wire*cscale}
.ends
