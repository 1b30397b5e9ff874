* one rising edge through the front of the line with vc held, the chain at rest before it. The
* flight from ph0 to ph2 is a quarter of the line's. The wrapper gives the band code and vc. The
* run stops at ph2's edge, and the limit of 10 ns only ends a chain that never passes it.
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

.include line_chain.cir

.save v(ph0) v(ph2)
.options method=trap rshunt=1e9
.tran 1p 10n 0 1p

.control
stop when v(ph2) > $&threshold
run
meas tran start when v(ph0)=$&threshold rise=1
meas tran arrival when v(ph2)=$&threshold rise=1
let quarter = arrival - start
echo "quarter = $&quarter"
quit
.endc
.end
