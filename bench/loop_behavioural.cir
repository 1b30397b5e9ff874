behavioural first-order dll at 1200 mhz

.param vdd=0.7 cscale=1 tper={1/1.2g}
.param vsearch=0.52 vlock=0.327 trelease=5n
.param cstage=5f i0=17.3u slope=0.9
.param cloop=0.25p icp=130u
.csparam tper={tper}
.csparam cloop={cloop}
.csparam icp={icp}

* stage current rises as exp(slope*vc), so the delay falls with the same log-slope
.func istage(v) {i0*exp(slope*(v-vsearch))}

.subckt stage in out vc
bq 0 x i={istage(v(vc))*tanh((v(in)-v(x))/0.05)}
cx x 0 {cstage*cscale}
bt out 0 v={vdd/2*(1+tanh((v(x)-vdd/2)/0.03))}
.ends

* reference and start-up
vref ref 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
vsearch search 0 {vsearch}
vhold hold 0 pwl(0 {vdd} {trelease} {vdd} {trelease+15p} 0)
shold vc search hold 0 switch_hold
.model switch_hold sw(vt={vdd/2} vh=0 ron=100 roff=1e12)

* line
xfront ref ph0 vc stage
x1 ph0 ph1 vc stage
x2 ph1 ph2 vc stage
x3 ph2 ph3 vc stage
x4 ph3 ph4 vc stage
x5 ph4 ph5 vc stage
x6 ph5 ph6 vc stage
x7 ph6 ph7 vc stage
x8 ph7 ph8 vc stage

* pfd
aadc [ph0 ph8 hold] [ph0_d ph8_d hold_d] adc_edge
.model adc_edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahigh high_d pullup
.model pullup d_pullup(load=0)
aarm hold_d arm_d inverter
aph0b ph0_d ph0b_d inverter
astartb start_d startb_d inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
astart arm_d ph0b_d NULL NULL start_d NULL flop
aup high_d ph0_d NULL reset_d up_d NULL flop
adn high_d ph8_d NULL reset_d dn_d NULL flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aboth [up_d dn_d] both_d and_reset
.model and_reset d_and(rise_delay=30p fall_delay=30p)
areset [both_d startb_d] reset_d or_reset
.model or_reset d_or(rise_delay=1p fall_delay=1p)
adac [up_d dn_d start_d] [up dn start] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* pump and loop capacitor
bpump 0 vc i={icp*(v(up)-v(dn))/vdd}
cloop vc 0 {cloop*cscale}

* replica line for kdl, stepped across the lock point
vprobe probe 0 pwl(0 {vlock-10m} 25n {vlock-10m} 25.1n {vlock+10m})
xrfront ref rph0 probe stage
xr1 rph0 rph1 probe stage
xr2 rph1 rph2 probe stage
xr3 rph2 rph3 probe stage
xr4 rph3 rph4 probe stage
xr5 rph4 rph5 probe stage
xr6 rph5 rph6 probe stage
xr7 rph6 rph7 probe stage
xr8 rph7 rph8 probe stage

.options method=trap rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
tran 1p 50n 0 1p

* run must reach its end time
let tend = time[length(time)-1]
if tend < 49.999n
  echo "error: transient stopped at $&tend"
  quit 1
end

* a failed meas keeps its old value, so start every result at zero and check it after
let dslow = 0
let dfast = 0
let tstart = 0
let tlaunch = 0
let tfb = 0
let tcompare = 0
let vc_final = 0

* kdl from the replica
meas tran dslow trig v(rph0) val=0.35 rise=20 targ v(rph8) val=0.35 rise=20
meas tran dfast trig v(rph0) val=0.35 rise=50 targ v(rph8) val=0.35 rise=50

* start error, ph8 against the first ph0 edge it meets
meas tran tstart when v(start)=0.35 rise=1
let tfrom = tstart - 0.75*tper
meas tran tlaunch when v(ph0)=0.35 rise=1 from=$&tfrom
meas tran tfb when v(ph8)=0.35 rise=1 from=$&tlaunch
let tnext = tlaunch + 0.5*tper
meas tran tcompare when v(ph0)=0.35 rise=1 from=$&tnext

meas tran vc_final avg v(vc) from=45n to=50n

let missing = (dslow eq 0) + (dfast eq 0) + (tstart eq 0) + (tlaunch eq 0)
let missing = missing + (tfb eq 0) + (tcompare eq 0) + (vc_final eq 0)
if missing > 0
  echo "error: $&missing measurements failed"
  quit 1
end

let kdl = (dslow - dfast)/20m
let g = icp*kdl/cloop
let start_error = (tfb - tcompare)*1e12
let kdl_ps = kdl*1e12
let line_delay = (tfb - tlaunch)*1e12
let release_ns = tstart*1e9

echo "line_delay_ps = $&line_delay"
echo "kdl_ps_per_v = $&kdl_ps"
echo "g = $&g"
echo "release_ns = $&release_ns"
echo "start_error_ps = $&start_error"
echo "vc_final_v = $&vc_final"

wrdata loop_behavioural.txt v(ph0) v(ph8) v(vc)
rusage time
.endc

.end
