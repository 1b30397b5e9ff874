* cuatro-delay closed loop at 1200 MHz released by cuatro_ctrl, then a phase step of 5% of T on the
* reference and a 2% frequency step
* the wrapper gives .param bandhi and bandlo (the band's two bits)
.param period=833.333p
.param phase_step={0.05*period}
.param fast_period={period/1.02}

* Three trains share one source: the first until edge 48, the second 5% of T later from edge 48 on,
* and the third at the higher frequency from the second's edge 64 on. Lock is asserted about 24
* periods after the release at about 15 ns, before the first step. Each switch falls 100 ps
* before an edge, while all three are low, so no edge is cut.
vref_first ref_first 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
vref_shifted ref_shifted 0 pulse(0 {vdd} {phase_step} 15p 15p {period/2-15p} {period})
vref_fast ref_fast 0 pulse(0 {vdd} {64*period+phase_step} 15p 15p {fast_period/2-15p} {fast_period})
bsrc_ref src_ref 0 v = time < {48*period-100p} ? v(ref_first) : (time < {64*period+phase_step-100p} ? v(ref_shifted) : v(ref_fast))

.include loop_cosim.cir

* 18 periods after the frequency step
.tran 1p 68.1n 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata steps.txt v(ph0) v(ph8) v(vc) v(src_hold) v(src_lock) v(cal_fail)
quit
.endc
.end
