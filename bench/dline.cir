* one band of the line: vc held at vsearch while the line fills, then swept down over the window
* The wrapper gives the band (band, t1lvl, t2lvl, t3lvl), vsearch and the sweep's timeline
* from bench/dline_sweep.awk. Band 0 fills at 1200 MHz, so the hold also gives the line's
* supply current there.
.include ../spice/vcdl.sp
.csparam band={band}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}

* reference with 15 ps edges, at the fill period through the hold and then at the sweep period
vsrc_ref src_ref ref_sweep pulse(0 {vdd} {start+1p} 15p 15p {fill_period/2-16p} {fill_period} {fill_pulses})
vsrc_sweep ref_sweep 0 pulse(0 {vdd} {sweep_start+1p} 15p 15p {period/2-16p} {period} {sweep_pulses})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* vc reaches the line through a source resistance onto the loop capacitor, as in the IP: driven
* straight from the source, band 2 stopped with a time step too small at tt, ss and ff
vsrc_vc src_vc 0 pwl(0 {vsearch} {hold_end} {vsearch} {top_time} {vtop} {ramp_end} {vbottom})
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

.include dline_line.cir

.save v(ph0) v(ph8) v(vc) i(vdd_line)
.options method=trap rshunt=1e9
.tran 1p {stop} 100p 1p

.meas tran line_current avg i(vdd_line) from={current_from} to={current_to}

.control
set wr_singlescale
set wr_vecnames
run
* the record goes on a 1 ps grid, which also drops the time point that ngspice can write twice
linearize
wrdata band{$&band}.dat v(ph0) v(ph8) v(vc) i(vdd_line)
quit
.endc
.end
