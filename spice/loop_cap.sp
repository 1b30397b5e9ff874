.subckt loop_cap vc vss
Cloop vc vss {0.25p*cscale} $ 0.25p: vc_preset reaches vsearch within the hold, and cref scales the pump to it
.ends
