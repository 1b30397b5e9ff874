* cuatro-delay closed loop at 1200 MHz, released from vsearch by cuatro_ctrl
* the wrapper gives .param bandhi and bandlo (the band's two bits)
.param period=833.333p

vsrc_ref src_ref 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})

.include loop_cosim.cir

* 68 periods, power over the last 16
.tran 1p 56.6667n 0 1p uic
.meas tran supply_a avg i(vdd_ip) from=43.3333n to=56.6667n

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ph0) v(ph8) v(vc) v(xdut.start_r) v(src_hold) v(src_lock) v(cal_fail)
quit
.endc
.end
