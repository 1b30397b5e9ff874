`timescale 1ps/1ps

module cuatro_loop_cosim (
  input  wire [7:0] in,
  output wire [8:0] out
);

  wire       clk_div = in[0];
  wire       bench_clk = in[1];
  wire       handover = in[2];
  wire       rst_n = in[3];

  wire       start, hold, run, lvl, lock, cal_fail;
  wire [2:0] therm;
  wire [7:0] reg_rdata;

  // The reset synchroniser runs on two pulses of a bench clock in the first 150 ps. On clk_div
  // they would cost two logic cycles of transistor time, and they would move the sequencer's first
  // step out of QUIET, the launch of the first race, off clk_div's first edge. The clock then
  // passes to clk_div. The select is a latch that is open only while both clocks are low, so the
  // handover can neither cut a pulse nor add an edge.
  reg on_div;
  always_latch
    if (!bench_clk && !clk_div)
      on_div = handover;

  wire clk = on_div ? clk_div : bench_clk;

  // Every flop starts at 0 under Verilator, so neither rst_n nor the logic's own synchronised
  // reset shows an edge before the first clock, and hold and the band would sit at 0 until then.
  // The synchroniser therefore starts released and is reset in the first evaluation, at the start
  // of the run, by a reset that falls there and follows rst_n after.
  reg reset_n = 1'b1;
  initial begin
    ctrl.reset_sync.meta = 1'b1;
    ctrl.reset_sync.q = 1'b1;
    reset_n = 1'b0;
  end
  always @(posedge rst_n or negedge rst_n)
    reset_n = rst_n;

  // registers at their reset values, so the sequencer searches
  cuatro_ctrl ctrl (
    .clk       (clk),
    .rst_n     (reset_n),
    .sign      (in[4]),
    .win_in    (in[5]),
    .win_out   (in[6]),
    .harm      (in[7]),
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
