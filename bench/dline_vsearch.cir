* vsearch from vref_gen, at a plain operating point since this deck holds none of the line's latches

vdd_ip vdd 0 {vdd}
vdd_bench vbench 0 {vdd}
vsrc_en src_en 0 {vdd}
rdrv_en src_en en 1k
cw_en en 0 {0.15f*wire*cscale}
xvref en vref vsearch vdd 0 vref_gen

.control
op
print v(vsearch)
quit
.endc
.end
