* cp_cmp's trips from two dc sweeps of vc, up and down, with vref from vref_gen as in the IP. The
* wrapper may name one of cp_cmp's devices in the variable device, whose threshold (delvtrand) is
* then moved by the variable shift.
.csparam threshold={vdd/2}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
xvref en vref vsearch vdd 0 vref_gen
vsrc_vc src_vc 0 {vdd/2}
rdrv_vc src_vc vc 1k
xcmp vc vref s vdd 0 cp_cmp

* next stage: the steering flop's input, as a kit inverter's devices with its pin wiring
Nload_s_n load_s s 0 0 nmos_rvt l=20n nfin=3 $ INVx1
Nload_s_p load_s s vbench vbench pmos_rvt l=20n nfin=3 $ INVx1
Cload_s_pin s 0 0.130f
Cload_s_mil s load_s 0.080f

.options rshunt=1e9

.control
* s is high below the trip, so the lower trip is met falling and the upper one rising
op
let vref = v(vref)
echo "vref = $&vref"
let from = vref - 0.05
let to = vref + 0.05
set from = $&from
set to = $&to
if $?device
  alter n.xcmp.$device delvtrand = $shift
end
dc vsrc_vc $to $from -0.5m
meas dc low when v(s)=$&threshold rise=1
dc vsrc_vc $from $to 0.5m
meas dc high when v(s)=$&threshold fall=1
quit
.endc
.end
