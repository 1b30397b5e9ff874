.subckt loop_cap vc vss
Cloop vc vss {0.25p*cscale} $ 0.25p: g near 0.39 with the pump current
.ends
