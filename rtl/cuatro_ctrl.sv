module cuatro_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sign,
  input  logic       win_in,
  input  logic       win_out,
  input  logic       harm,
  output logic       start,
  output logic       hold,
  output logic       run,
  output logic       lvl,
  output logic [2:0] therm,
  output logic       lock,
  output logic       cal_fail,
  input  logic       reg_sel,
  input  logic       reg_wr,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata
);

  logic       reset_n;
  logic       sign_q;
  logic       win_in_q;
  logic       win_out_q;
  logic       harm_q;
  logic       enable;
  logic       auto_relock;
  logic       band_force;
  logic [1:0] forced_band;
  logic       band_request;
  logic [3:0] assert_samples;
  logic [3:0] drop_samples;
  logic [1:0] band;
  logic       searching;
  logic       track_next;
  logic       dropped;

  // reset: asynchronous assert, synchronous release
  cuatro_sync #(.WIDTH(1)) reset_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (reset_n)
  );

  // retime samples, one flop each
  // They come from the reference: each changes at most once a reference cycle, a flop delay after
  // the falling edge of ph0, and holds for a period. The retime bench times that change against
  // clk_div's rising edge at every corner at 600 and 1200 MHz: less the kit flop's setup and hold,
  // at least 216 ps are left before the edge and 456 ps after it, so a second flop would only add
  // a logic cycle of latency. Within retime each sample already had half a period to settle
  // between its sampler and the static flop that drives it out.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      {sign_q, win_in_q, win_out_q, harm_q} <= '0;
    else
      {sign_q, win_in_q, win_out_q, harm_q} <= {sign, win_in, win_out, harm};
  end

  cuatro_regs regs (
    .clk            (clk),
    .rst_n          (reset_n),
    .reg_sel        (reg_sel),
    .reg_wr         (reg_wr),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .searching      (searching),
    .band           (band),
    .lock_dropped   (dropped),
    .enable         (enable),
    .auto_relock    (auto_relock),
    .band_force     (band_force),
    .forced_band    (forced_band),
    .band_request   (band_request),
    .assert_samples (assert_samples),
    .drop_samples   (drop_samples)
  );

  cuatro_seq seq (
    .clk          (clk),
    .rst_n        (reset_n),
    .enable       (enable),
    .band_force   (band_force),
    .forced_band  (forced_band),
    .band_request (band_request),
    .relock       (dropped && auto_relock),
    .sign         (sign_q),
    .hold         (hold),
    .start        (start),
    .run          (run),
    .lvl          (lvl),
    .therm        (therm),
    .band         (band),
    .searching    (searching),
    .track_next   (track_next)
  );

  cuatro_lock lock_detect (
    .clk            (clk),
    .rst_n          (reset_n),
    .active         (track_next),
    .searching      (searching),
    .win_in         (win_in_q),
    .win_out        (win_out_q),
    .harm           (harm_q),
    .assert_samples (assert_samples),
    .drop_samples   (drop_samples),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .dropped        (dropped)
  );

endmodule
