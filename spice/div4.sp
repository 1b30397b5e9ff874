.subckt div4 refd rst_n clk_div vdd vss

* first halving, clocked by refd
Naa1 as1 an3 vdd vdd pmos_lvt l=20n nfin=2
Naa2 an1 refd as1 vdd pmos_lvt l=20n nfin=2
Naa3 an1 an3 vss vss nmos_lvt l=20n nfin=1
Nab1 an2 refd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge within half of 1200 MHz at ss
Nab2 an2 an1 as2 vss nmos_lvt l=20n nfin=2
Nab3 as2 refd vss vss nmos_lvt l=20n nfin=2
Nac1 an3 an2 vdd vdd pmos_lvt l=20n nfin=2
Nac2 an3 an2 as3 vss nmos_lvt l=20n nfin=2
Nac3 as3 refd ar3 vss nmos_lvt l=20n nfin=2
Nac4 ar3 rst_n vss vss nmos_lvt l=20n nfin=2
Nac5 an3 rst_n vdd vdd pmos_lvt l=20n nfin=1 $ holds the output high in reset

* clock of the second halving
Nqa1 qa an3 vdd vdd pmos_lvt l=20n nfin=2
Nqa2 qa an3 vss vss nmos_lvt l=20n nfin=1

* second halving
Nba1 bs1 bn3 vdd vdd pmos_lvt l=20n nfin=1
Nba2 bn1 qa bs1 vdd pmos_lvt l=20n nfin=1
Nba3 bn1 bn3 vss vss nmos_lvt l=20n nfin=1
Nbb1 bn2 qa vdd vdd pmos_lvt l=20n nfin=1
Nbb2 bn2 bn1 bs2 vss nmos_lvt l=20n nfin=1
Nbb3 bs2 qa vss vss nmos_lvt l=20n nfin=1
Nbc1 bn3 bn2 vdd vdd pmos_lvt l=20n nfin=1
Nbc2 bn3 bn2 bs3 vss nmos_lvt l=20n nfin=1
Nbc3 bs3 qa br3 vss nmos_lvt l=20n nfin=1
Nbc4 br3 rst_n vss vss nmos_lvt l=20n nfin=1
Nbc5 bn3 rst_n vdd vdd pmos_lvt l=20n nfin=1 $ holds the output high in reset

* output
Nout1 clk_div bn3 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: 4 fF of flop clocks
Nout2 clk_div bn3 vss vss nmos_lvt l=20n nfin=2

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
