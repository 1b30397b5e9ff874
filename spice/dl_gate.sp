.subckt dl_gate run lvl hp hn fp fn vdd vss

* lvl inverted
Nlbp lvlb lvl vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one nor input
Nlbn lvlb lvl vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives one nor input

* outp's pull-up and outn's pull-down, on while running or armed
Nhp1 hps run vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up of the nor
Nhp2 hp lvl hps vdd pmos_lvt l=20n nfin=2 $ 2 fins: series partner of nhp1
Nhp3 hp run vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the 16-fin head gate at ground while running
Nhp4 hp lvl vss vss nmos_lvt l=20n nfin=1 $ 1 fin: second pull-down of the nor
Nfnp fn hp vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the 11-fin foot gate, changed only while ph0 is low
Nfnn fn hp vss vss nmos_lvt l=20n nfin=2 $ 2 fins: equal to nfnp

* outn's pull-up and outp's pull-down, off while armed
Nhn1 hns run vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up of the nor
Nhn2 hn lvlb hns vdd pmos_lvt l=20n nfin=2 $ 2 fins: series partner of nhn1
Nhn3 hn run vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the 16-fin head gate at ground while running
Nhn4 hn lvlb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: second pull-down of the nor
Nfpp fp hn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the 11-fin foot gate, changed only while ph0 is low
Nfpn fp hn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: equal to nfpp

Cw_lvlb lvlb vss {0.15f*wire*cscale}
Cw_hps hps vss {0.15f*wire*cscale}
Cw_hp hp vss {0.15f*wire*cscale}
Cw_fn fn vss {0.15f*wire*cscale}
Cw_hns hns vss {0.15f*wire*cscale}
Cw_hn hn vss {0.15f*wire*cscale}
Cw_fp fp vss {0.15f*wire*cscale}
.ends
