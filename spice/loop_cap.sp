.subckt loop_cap vc vss
Cloop vc vss {0.25p*cscale}
.ends
