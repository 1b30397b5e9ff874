* one rising edge through the front of the line with vc held. With lead = 0 the chain is at rest
* before it. With a lead, the reference starts high and falls that long before the edge, as in a
* running line at a period of twice that advance. In bands 1 to 3 a flight from rest runs 5 to 11%
* slower than in a running line, because the band capacitor behind the output that falls has crept
* to the rail through its switch. The flight from ph0 to ph2 is a quarter of the line's, and ref's
* rise to ph0's is the front cell's delay with ref_buf's. The wrapper gives the band code, vc and
* lead. The run stops at ph2's rising edge, and the limit of 10 ns only ends a chain that never
* passes it.
.csparam threshold={vdd/2}

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vdd_line vline 0 {vdd}
.param first={lead > 0 ? vdd : 0}
vsrc_ref src_ref 0 pwl(0 {first} 20p {first} 35p 0 {40p+lead} 0 {55p+lead} {vdd})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}
vsrc_vc src_vc 0 {vc}
rdrv_vc src_vc vc 1k
xcap vc 0 loop_cap

.include line_chain.cir

.save v(ref) v(ph0) v(ph2)
.options method=trap rshunt=1e9
.tran 1p {10n+lead} 0 1p

.control
stop when v(ph2) < $&threshold
run
delete all
stop when v(ph2) > $&threshold
resume
meas tran launch when v(ref)=$&threshold rise=1
meas tran start when v(ph0)=$&threshold rise=1
meas tran arrival when v(ph2)=$&threshold rise=1
let quarter = arrival - start
let front = start - launch
echo "quarter = $&quarter"
echo "front = $&front"
quit
.endc
.end
