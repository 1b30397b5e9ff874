.subckt div4 refd rst_n clk_div vdd vss

* first halving, clocked by refd
Naa1 as1 an3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: refills an1 within half a 1200 MHz period at ss
Naa2 an1 refd as1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: in series with naa1, same drive
Naa3 an1 an3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: only discharges an1 while an3 is high
Nab1 an2 refd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge within half of 1200 MHz at ss
Nab2 an2 an1 as2 vss nmos_lvt l=20n nfin=2 $ 2 fins: two-high stack evaluates an2 in half a period
Nab3 as2 refd vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clock foot of the same stack
Nac1 an3 an2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives an3 and the next stage clock
Nac2 an3 an2 as3 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack with the reset foot
Nac3 as3 refd ar3 vss nmos_lvt l=20n nfin=2 $ 2 fins: clock device of that stack
Nac4 ar3 rst_n vss vss nmos_lvt l=20n nfin=2 $ 2 fins: reset foot, off only in reset
Nac5 an3 rst_n vdd vdd pmos_lvt l=20n nfin=1 $ holds the output high in reset

* clock of the second halving
Nqa1 qa an3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: clocks the second stage at 600 MHz
Nqa2 qa an3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: the falling edge is not timed

* second halving
Nba1 bs1 bn3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: second stage runs at half the rate
Nba2 bn1 qa bs1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: as nba1
Nba3 bn1 bn3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: discharges bn1 while bn3 is high
Nbb1 bn2 qa vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge at 600 MHz
Nbb2 bn2 bn1 bs2 vss nmos_lvt l=20n nfin=1 $ 1 fin: evaluate stack at 600 MHz
Nbb3 bs2 qa vss vss nmos_lvt l=20n nfin=1 $ 1 fin: clock foot of that stack
Nbc1 bn3 bn2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives bn3 and the output inverter
Nbc2 bn3 bn2 bs3 vss nmos_lvt l=20n nfin=1 $ 1 fin: three-high stack with the reset foot
Nbc3 bs3 qa br3 vss nmos_lvt l=20n nfin=1 $ 1 fin: clock device of that stack
Nbc4 br3 rst_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: reset foot, off only in reset
Nbc5 bn3 rst_n vdd vdd pmos_lvt l=20n nfin=1 $ holds the output high in reset

* output
Nout1 clk_div bn3 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: 4 fF of flop clocks
Nout2 clk_div bn3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the 3-fin pull-up for even duty

Cw_as1 as1 vss {0.15f*wire*cscale}
Cw_an1 an1 vss {0.15f*wire*cscale}
Cw_an2 an2 vss {0.15f*wire*cscale}
Cw_as2 as2 vss {0.15f*wire*cscale}
Cw_an3 an3 vss {0.15f*wire*cscale}
Cw_as3 as3 vss {0.15f*wire*cscale}
Cw_ar3 ar3 vss {0.15f*wire*cscale}
Cw_qa qa vss {0.15f*wire*cscale}
Cw_bs1 bs1 vss {0.15f*wire*cscale}
Cw_bn1 bn1 vss {0.15f*wire*cscale}
Cw_bn2 bn2 vss {0.15f*wire*cscale}
Cw_bs2 bs2 vss {0.15f*wire*cscale}
Cw_bn3 bn3 vss {0.15f*wire*cscale}
Cw_bs3 bs3 vss {0.15f*wire*cscale}
Cw_br3 br3 vss {0.15f*wire*cscale}
Cw_clk_div clk_div vss {0.15f*wire*cscale}
.ends
