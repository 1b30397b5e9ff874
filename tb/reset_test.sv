module reset_test;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int RESET_CYCLES   = 6;
  localparam int RUN_CYCLES     = 64;
  localparam int OUTPUT_BITS    = 17;
  localparam int EXPECTED_EDGES = RESET_CYCLES + RUN_CYCLES;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sign = 1'b0;
  logic       win_in = 1'b0;
  logic       win_out = 1'b0;
  logic       harm = 1'b0;
  logic       reg_sel = 1'b0;
  logic       reg_wr = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'h00;

  logic       start;
  logic       hold;
  logic       run;
  logic       lvl;
  logic [2:0] therm;
  logic       lock;
  logic       cal_fail;
  logic [7:0] reg_rdata;

  cuatro_ctrl dut (.*);

  // 250 MHz logic clock
  always #2 clk = ~clk;

  logic checking = 1'b0;
  int   unknown_bits = 0;
  int   checked_edges = 0;

  function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] bits);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(bits[i]))
        count++;
    return count;
  endfunction

  // sample at each edge and again once it has settled
  always @(posedge clk) begin
    if (checking) begin
      unknown_bits += count_unknown({start, hold, run, lvl, therm, lock, cal_fail, reg_rdata});
      #0.5;
      unknown_bits += count_unknown({start, hold, run, lvl, therm, lock, cal_fail, reg_rdata});
      checked_edges++;
    end
  end

  // walk the read port over every address
  always @(negedge clk) begin
    reg_sel  <= 1'b1;
    reg_addr <= reg_addr + 4'd1;
  end

  // assert reset before the first clock edge, so nothing is resolved by an edge first
  initial begin
    #0.5;
    rst_n = 1'b0;
    #0.1;
    unknown_bits += count_unknown({start, hold, run, lvl, therm, lock, cal_fail, reg_rdata});
    checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    #1;

    // a check that did not run counts as unknown
    if (checked_edges < EXPECTED_EDGES)
      unknown_bits += (EXPECTED_EDGES - checked_edges) * OUTPUT_BITS;
    $display("x_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
