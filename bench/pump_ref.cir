* cp_ref with vref_gen, 36 cycles at 1200 MHz and then 24 at 600 MHz
* An ideal copy of the iref diode, its drain held at the diode's own voltage, carries exactly the
* current that the diode takes.
.param period=833.333p
.param ramp=15p
.param fast=36
.param slow=24
.param tstop={(fast+2*slow)*period}

vddp vddp 0 {vdd}
vddb vddb 0 {vdd}

* inverted reference: fast pulses, then slow ones below a level that the first source leaves at vdd
vrefd_fast s_refd r1 pulse({vdd} 0 1p {ramp} {ramp} {period/2-ramp} {period} {fast})
vrefd_slow r1 0 pulse(0 {-vdd} {fast*period+1p} {ramp} {ramp} {period-ramp} {2*period} {slow})
xirefd 0 vddb s_refd refd INVx2_ASAP7_75t_R
ven en 0 {vdd}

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
quit
.endc
.end
