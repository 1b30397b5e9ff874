.subckt dl_bias vc vbn vbp vdd vss

* control current
Nin g1 vc src vss nmos_slvt l=40n nfin=2 $ 2 fins slvt: conducts from the bottom of the window
Ndeg src vdd vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: degeneration straightens the top
Nfix g1 vdd vss vss nmos_lvt l=130n nfin=1 $ 1 fin at 130n: floor current, line never stops, low enough for 600 MHz at ff
Npin g1 vc vdd vdd pmos_lvt l=120n nfin=1 $ 1 fin at 120n: subtracts at low vc to keep the log-slope up

* mirrors
Npd g1 g1 vdd vdd pmos_lvt l=40n nfin=24 $ 24 fins: keeps g1 high so nin stays saturated
Npm vbn g1 vdd vdd pmos_lvt l=40n nfin=24 $ 24 fins: the whole control current, puts 1200 MHz well inside band 1 at tt
Nnd vbn vbn vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: a third of each cell starving device
Nrep vbp vbn vss vss nmos_lvt l=40n nfin=1 $ 1 fin at 2l: copies the nmos current to the pmos side
Npdp vbp vbp vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins at 2l: a third of each cell starving device

* the stages kick both bias nets through their starving gates
Cdn vbn vss {20f*cscale} $ 20f: the stages kick vbn through their starving gates
Cdp vbp vdd {20f*cscale} $ 20f: the stages kick vbp through their starving gates

Cw_src src vss {0.15f*wire*cscale}
Cw_g1 g1 vss {0.15f*wire*cscale}
Cw_vbn vbn vss {0.15f*wire*cscale}
Cw_vbp vbp vss {0.15f*wire*cscale}
.ends
