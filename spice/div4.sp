.subckt div4 refd rst_n clk_div vdd vss
.ends
