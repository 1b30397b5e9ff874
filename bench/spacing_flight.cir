* one rising edge through the whole line from rest with vc held, for the spacing bench's relock of
* a seed. The wrapper gives the band code and vc and includes the line. The run stops at ph8's
* edge, and the limit of 5 ns only ends a line that never passes it.
.csparam threshold={vdd/2}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}
vsrc_ref src_ref 0 pwl(0 0 20p 0 35p {vdd})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}
vsrc_vc src_vc 0 {vc}
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

.include dline_line.cir

.save v(ph0) v(ph8)
.options method=trap rshunt=1e9
.tran 1p 5n 0 1p

.control
stop when v(ph8) > $&threshold
run
meas tran start when v(ph0)=$&threshold rise=1
meas tran arrival when v(ph8)=$&threshold rise=1
let flight = arrival - start
echo "flight = $&flight"
quit
.endc
.end
