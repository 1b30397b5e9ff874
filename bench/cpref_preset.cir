* cp_ref alone at one reference frequency, settled for the loop deck's initial conditions
* the wrapper sets period, stop (a whole number of periods) and the band bits t1lvl, t2lvl and t3lvl
.include ../spice/vcdl.sp

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}

* reference as in the loop deck
vsrc_ref src_ref 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rdrv_ref src_ref ref 150
croute_ref ref 0 {1f*cscale}

* controls
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
vsrc_rst_n src_rst_n 0 {vdd}
rdrv_rst_n src_rst_n rst_n 1k
cw_rst_n rst_n 0 {0.15f*wire*cscale}
vsrc_hold src_hold 0 {vdd}
rdrv_hold src_hold hold 1k
cw_hold hold 0 {0.15f*wire*cscale}
vsrc_t1 src_t1 0 {t1lvl*vdd}
rdrv_t1 src_t1 t1 1k
cw_t1 t1 0 {0.15f*wire*cscale}
vsrc_t2 src_t2 0 {t2lvl*vdd}
rdrv_t2 src_t2 t2 1k
cw_t2 t2 0 {0.15f*wire*cscale}
vsrc_t3 src_t3 0 {t3lvl*vdd}
rdrv_t3 src_t3 t3 1k
cw_t3 t3 0 {0.15f*wire*cscale}

* reference buffer and its loads: the line's front cell, div4 and cp_ref
* The front cell's own outputs carry their wire alone, since they do not reach refd.
xrefbuf ref refp refn refd vdd 0 ref_buf
xbias vc vbn vbp vdd 0 dl_bias
xfront refp refn ph0 phn0 vbn vbp t1 t2 t3 0 0 vdd vdd vdd 0 dl_cell
cw_ph0 ph0 0 {0.15f*wire*cscale}
cw_phn0 phn0 0 {0.15f*wire*cscale}
xdiv refd rst_n clk_div vdd 0 div4
cload_div clk_div 0 {4f*cscale}

* cp_ref with its references, and the bias copies on iref as its next stage
* vc sits at vsearch through vc_preset, as during the loop deck's hold.
xvref en vref vsearch vdd 0 vref_gen
xref refd vref en iref vdd 0 cp_ref
xsrc vc vref iref vbp_cp vdd 0 cp_bias_src
xsnk vc iref vbn_cp vdd 0 cp_bias_snk
cw_vbp_cp vbp_cp 0 {0.15f*wire*cscale}
cw_vbn_cp vbn_cp 0 {0.15f*wire*cscale}
xpreset vc vsearch hold vdd 0 vc_preset
xcap vc 0 loop_cap

.options method=trap rshunt=1e9
.tran 1p {stop} 0 1p

* nodes a step before the end, where the loop deck starts, and their drift over four periods
.meas tran x_end find v(xref.x) at={stop-1p}
.meas tran vg_end find v(xref.vg) at={stop-1p}
.meas tran vgz_end find v(xref.vgz) at={stop-1p}
.meas tran diode_end find v(xref.diode) at={stop-1p}
.meas tran filter_end find v(xref.filter) at={stop-1p}
.meas tran iref_end find v(iref) at={stop-1p}
.meas tran vg_back find v(xref.vg) at={stop-4*period-1p}
.meas tran iref_back find v(iref) at={stop-4*period-1p}
.meas tran vsearch_end find v(vsearch) at={stop-1p}
.meas tran vc_end find v(vc) at={stop-1p}

.control
run
let end_time = time[length(time)-1]
echo "end_time = $&end_time"
quit
.endc
.end
