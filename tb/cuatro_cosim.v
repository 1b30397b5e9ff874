`timescale 1ps/1ps

module cuatro_cosim (
  input  wire [5:0] in,
  output wire [8:0] out
);

  wire       start, hold, run, lvl, lock, cal_fail;
  wire [2:0] therm;
  wire [7:0] reg_rdata;

  cuatro_ctrl ctrl (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .sign      (in[2]),
    .win_in    (in[3]),
    .win_out   (in[4]),
    .harm      (in[5]),
    .start     (start),
    .hold      (hold),
    .run       (run),
    .lvl       (lvl),
    .therm     (therm),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .reg_sel   (1'b0),
    .reg_wr    (1'b0),
    .reg_addr  (4'd0),
    .reg_wdata (8'd0),
    .reg_rdata (reg_rdata)
  );

  assign out = {cal_fail, lock, therm, lvl, run, hold, start};

endmodule
