.subckt cuatro_delay ref en rst_n start hold run lvl t1 t2 t3 freeze x4 clk_div sign win_in win_out harm
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vc vdd vss

* reference and line
xref ref refp refn refd vdd vss ref_buf
xline refp refn vc t1 t2 t3 run_r lvl_r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 pb0 pb3 pb8 vdd vss vcdl

* detector, pump and loop capacitor
xpfd pb0 pb8 start_r up upb dn dnb vdd vss pfd
xpump up upb dn dnb pb0 refd en freeze hold vc vdd vss charge_pump
xcap vc vss loop_cap

* samplers and divider
xret pb0 pb3 pb8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss retime
xdiv refd rst_n clk_div vdd vss div4

* x4 output
xcomb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 x4i vdd vss edge_comb
xout x4i x4 vdd vss out_buf
.ends
