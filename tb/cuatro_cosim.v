`timescale 1ps/1ps

module cuatro_cosim (
  input  wire [8:0] in,
  output wire [8:0] out
);

  wire       clk = in[0];
  wire       rst_n = in[1];
  wire [1:0] band = in[7:6];
  wire       force_band = in[8];

  wire       start, hold, run, lvl, lock, cal_fail;
  wire [2:0] therm;
  wire [7:0] reg_rdata;

  // With force_band high, BAND and then CTRL (enable, auto_relock, band_force) are written on the
  // third and fourth clock edges after rst_n rises, the first two that the register block sees
  // out of its reset synchroniser. The write interrupts the first search race.
  reg  [2:0] count;
  wire       write_band = force_band && count == 3'd2;
  wire       write_ctrl = force_band && count == 3'd3;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 3'd0;
    else if (count != 3'd4)
      count <= count + 3'd1;

  cuatro_ctrl ctrl (
    .clk       (clk),
    .rst_n     (rst_n),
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
    .reg_sel   (write_band || write_ctrl),
    .reg_wr    (write_band || write_ctrl),
    .reg_addr  (write_band ? 4'd1 : 4'd0),
    .reg_wdata (write_band ? {6'd0, band} : 8'h07),
    .reg_rdata (reg_rdata)
  );

  assign out = {cal_fail, lock, therm, lvl, run, hold, start};

endmodule
