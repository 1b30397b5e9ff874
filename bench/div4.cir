* div4 from refd, 24 reference cycles
* The wrapper gives the reference period as .param period.

.param first=0.5n
.param ramp=15p
.param cycles=24
.param release={first+3.75*period}
.param tstop={first+(cycles+1)*period}
.func edge(k) {first+k*period}

Vdd vdd 0 {vdd}
Vdut vddd 0 {vdd}
Vss vss 0 0

* kit inverters drive the inputs, so each source is the inverse of its input
xir vss vdd refs refd INVx2_ASAP7_75t_R
xirst vss vdd rsts rst_n INVx2_ASAP7_75t_R
Vref refs 0 pulse({vdd} 0 {edge(0)-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles})
Vrst rsts 0 pwl(0 {vdd} {release-ramp/2} {vdd} {release+ramp/2} 0)

xdut refd rst_n clk_div vddd vss div4
Cload clk_div vss {4f*cscale}

.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p

.meas tran reached_end find v(refd) at={tstop-0.5p}
.meas tran held max v(clk_div) from=0 to={release}
.meas tran t1 when v(clk_div)={vdd/2} rise=2
.meas tran t2 when v(clk_div)={vdd/2} rise=4
.meas tran high when v(clk_div)={vdd/2} fall=2

* supply and swing over eight cycles once running
.meas tran isupply avg i(Vdut) from={edge(cycles-15)} to={edge(cycles-7)}
.meas tran low min v(clk_div) from={edge(cycles-15)} to={edge(cycles-7)}
.meas tran top max v(clk_div) from={edge(cycles-15)} to={edge(cycles-7)}
.end
