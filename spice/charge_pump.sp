.subckt charge_pump up upb dn dnb ph0 refd en freeze hold vc vdd vss
xvref en vref vsearch vdd vss vref_gen
xref refd vref en iref vdd vss cp_ref
xcmp vc vref s vdd vss cp_cmp
xsteer up upb dn dnb s freeze ph0 gup gdn vdd vss cp_steer
xsrc vc vref iref vbp_cp vdd vss cp_bias_src
xsnk vc iref vbn_cp vdd vss cp_bias_snk
xcore gup gdn vbp_cp vbn_cp vc vdd vss cp_core
xpreset vc vsearch hold vdd vss vc_preset
.ends
