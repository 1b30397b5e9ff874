.subckt cp_cmp vc vref s vdd vss
* input pair, tail biased from vref
Nt tail vref vss vss nmos_lvt l=40n nfin=2 $ a few ua at vgs = vdd/2
Na na vc tail vss nmos_slvt l=20n nfin=2 $ slvt: headroom at vdd/2 common mode
Nb nb vref tail vss nmos_slvt l=20n nfin=2 $ matches na

* loads with cross-coupled pair for hysteresis
Npda na na vdd vdd pmos_lvt l=20n nfin=2 $ diode load
Npdb nb nb vdd vdd pmos_lvt l=20n nfin=2 $ diode load
Npxa na nb vdd vdd pmos_lvt l=20n nfin=4 $ 4 to 2 on the diode sets the hysteresis
Npxb nb na vdd vdd pmos_lvt l=20n nfin=4 $ 4 to 2 on the diode sets the hysteresis

* output stage
Npma ma na vdd vdd pmos_lvt l=20n nfin=2 $ copies na branch
Nma ma ma vss vss nmos_lvt l=20n nfin=2 $ mirror diode
Npmb o nb vdd vdd pmos_lvt l=20n nfin=2 $ copies nb branch
Nmb o ma vss vss nmos_lvt l=20n nfin=2 $ mirror output

Nia ob o vss vss nmos_lvt l=20n nfin=1 $ squares the output
Npia ob o vdd vdd pmos_lvt l=20n nfin=1 $ squares the output
Nib s ob vss vss nmos_lvt l=20n nfin=1 $ drives the steering flop
Npib s ob vdd vdd pmos_lvt l=20n nfin=1 $ drives the steering flop

Cw_tail tail vss {0.15f*wire*cscale}
Cw_na na vss {0.15f*wire*cscale}
Cw_nb nb vss {0.15f*wire*cscale}
Cw_ma ma vss {0.15f*wire*cscale}
Cw_o o vss {0.15f*wire*cscale}
Cw_ob ob vss {0.15f*wire*cscale}
Cw_s s vss {0.15f*wire*cscale}
.ends
