* cp_ref with vref_gen from enable at one reference frequency
* The wrapper sets period and cycles. An ideal copy of the iref diode, its drain held at the diode's
* own voltage, carries exactly the current that the diode takes.
.param ramp=15p
.param tstop={cycles*period}

vddp vddp 0 {vdd}
vddb vddb 0 {vdd}

* inverted reference, the same source as the pump decks, so that a state written at a whole cycle
* presets them at the phase where they start
vrefd s_refd 0 pulse({vdd} 0 0 {ramp} {ramp} {period/2-ramp} {period})
xirefd 0 vddb s_refd refd bench_INVx2

* enable 50 ps in, from an empty reference
ven s_en 0 pwl(0 {vdd} 50p {vdd} {50p+ramp} 0)
xien 0 vddb s_en en bench_INVx2

xvref en vref vsearch vddp 0 vref_gen
xref refd vref en iref vddp 0 cp_ref
ecopy copyd 0 iref 0 1
vcopy copyd copys 0
Ncopy copys iref 0 0 nmos_lvt l=40n nfin=8

.options method=trap rshunt=1e9
.tran 0.5p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
let cref = @c.xref.cref[capacitance]
echo "cref = $&cref"
wrdata wave.txt i(vcopy) v(vref)
* settling and the cycle means, then the servo and filter state for the pump decks' .ic
wrdata state.txt v(xref.x) v(xref.vg) v(xref.vgz) v(xref.da) v(xref.sa) v(xref.sb) v(xref.foot)
+ v(xref.top) v(xref.p1d) v(xref.p2d) v(xref.diode) v(xref.filter) v(iref)
quit
.endc
.end
