.subckt dl_bias vc vbn vbp vdd vss

* control current
Nin g1 vc vss vss nmos_rvt l=200n nfin=8 $ 8 fins at 200n rvt: a weaker input, so the lock points sit high in Vc, well above Vref, with the log-slope held
Nfix1 g1 vdd fl vss nmos_rvt l=200n nfin=3 $ 3 fins at 200n, two in series: floor that bounds the delay below the window
Nfix2 fl vdd vss vss nmos_rvt l=200n nfin=3 $ 3 fins at 200n, two in series: floor that bounds the delay below the window
Npin1 g1 vc pin vdd pmos_rvt l=200n nfin=1 $ 1 fin at 200n, two in series: takes a little off the floor at low vc
Npin2 pin vc vdd vdd pmos_rvt l=200n nfin=1 $ 1 fin at 200n, two in series: so the delay still falls there at ff, gone above 0.3 V

* mirrors
Npd g1 g1 vdd vdd pmos_lvt l=40n nfin=16 $ 16 fins: enough gm to settle g1 within a quarter period at ss
Npm vbn g1 vdd vdd pmos_lvt l=40n nfin=24 $ 24 fins: 1.5 times the control current into nnd
Nnd vbn vbn vss vss nmos_lvt l=40n nfin=8 $ 8 fins at 2l: one cell starving device, and current to settle vbn fast
Nrep vbp vbn vss vss nmos_lvt l=40n nfin=24 $ 24 fins at 2l: three times the nmos current, vbp drives 320 cell fins
Npdp vbp vbp vdd vdd pmos_lvt l=40n nfin=48 $ 48 fins at 2l: the current density of the 16-fin cell starving devices

* A little filtering against the stages' kicks through the starving gates. More slows the bias
* nets after a step of vc, and the correction would reach ph8 a cycle late.
Cdn vbn vss {2f*cscale} $ 2f: kick filter, small against the cell gates
Cdp vbp vdd {2f*cscale} $ 2f: kick filter, small against the cell gates

Cw_g1 g1 vss {0.15f*wire*cscale}
Cw_fl fl vss {0.15f*wire*cscale}
Cw_pin pin vss {0.15f*wire*cscale}
Cw_vbn vbn vss {0.15f*wire*cscale}
Cw_vbp vbp vss {0.15f*wire*cscale}
.ends
