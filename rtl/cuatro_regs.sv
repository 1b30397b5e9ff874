module cuatro_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_sel,
  input  logic       reg_wr,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       searching,
  input  logic [1:0] band,
  input  logic       lock_dropped,
  output logic       enable,
  output logic       auto_relock,
  output logic       band_force,
  output logic [1:0] forced_band,
  output logic       band_request,
  output logic [3:0] assert_samples,
  output logic [3:0] drop_samples
);

  // addresses
  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_BAND     = 4'd1;
  localparam logic [3:0] ADDR_STATUS   = 4'd2;
  localparam logic [3:0] ADDR_LOCK_CFG = 4'd3;

  // CTRL
  localparam int CTRL_ENABLE      = 0;
  localparam int CTRL_AUTO_RELOCK = 1;
  localparam int CTRL_BAND_FORCE  = 2;

  // BAND
  localparam int BAND_LSB = 0;
  localparam int BAND_MSB = 1;

  // STATUS
  localparam int STATUS_LOCK      = 0;
  localparam int STATUS_CAL_FAIL  = 1;
  localparam int STATUS_LOST_LOCK = 2;
  localparam int STATUS_SEARCHING = 3;

  // LOCK_CFG
  localparam int LOCK_CFG_ASSERT_LSB = 0;
  localparam int LOCK_CFG_ASSERT_MSB = 3;
  localparam int LOCK_CFG_DROP_LSB   = 4;
  localparam int LOCK_CFG_DROP_MSB   = 7;

  // reset values
  localparam logic       ENABLE_RESET      = 1'b1;
  localparam logic       AUTO_RELOCK_RESET = 1'b1;
  localparam logic       BAND_FORCE_RESET  = 1'b0;
  localparam logic [1:0] BAND_RESET        = 2'd0;
  localparam logic [3:0] ASSERT_RESET      = 4'd2;
  localparam logic [3:0] DROP_RESET        = 4'd4;

  logic lost_lock;
  logic write;
  assign write = reg_sel && reg_wr;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= ENABLE_RESET;
      auto_relock    <= AUTO_RELOCK_RESET;
      band_force     <= BAND_FORCE_RESET;
      forced_band    <= BAND_RESET;
      band_request   <= 1'b0;
      assert_samples <= ASSERT_RESET;
      drop_samples   <= DROP_RESET;
    end else begin
      band_request <= 1'b0;
      if (write) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable      <= reg_wdata[CTRL_ENABLE];
            auto_relock <= reg_wdata[CTRL_AUTO_RELOCK];
            band_force  <= reg_wdata[CTRL_BAND_FORCE];
          end
          ADDR_BAND: begin
            forced_band  <= reg_wdata[BAND_MSB:BAND_LSB];
            band_request <= 1'b1;
          end
          ADDR_LOCK_CFG: begin
            assert_samples <= reg_wdata[LOCK_CFG_ASSERT_MSB:LOCK_CFG_ASSERT_LSB];
            drop_samples   <= reg_wdata[LOCK_CFG_DROP_MSB:LOCK_CFG_DROP_LSB];
          end
          default: ;
        endcase
      end
    end
  end

  // sticky loss, write 1 to clear, and a loss in the cycle of the clear wins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lost_lock <= 1'b0;
    else if (lock_dropped)
      lost_lock <= 1'b1;
    else if (write && reg_addr == ADDR_STATUS && reg_wdata[STATUS_LOST_LOCK])
      lost_lock <= 1'b0;
  end

  // reads
  always_comb begin
    reg_rdata = 8'h00;
    if (reg_sel) begin
      case (reg_addr)
        ADDR_CTRL: begin
          reg_rdata[CTRL_ENABLE]      = enable;
          reg_rdata[CTRL_AUTO_RELOCK] = auto_relock;
          reg_rdata[CTRL_BAND_FORCE]  = band_force;
        end
        ADDR_BAND:
          reg_rdata[BAND_MSB:BAND_LSB] = band;
        ADDR_STATUS: begin
          reg_rdata[STATUS_LOCK]      = lock;
          reg_rdata[STATUS_CAL_FAIL]  = cal_fail;
          reg_rdata[STATUS_LOST_LOCK] = lost_lock;
          reg_rdata[STATUS_SEARCHING] = searching;
        end
        ADDR_LOCK_CFG: begin
          reg_rdata[LOCK_CFG_ASSERT_MSB:LOCK_CFG_ASSERT_LSB] = assert_samples;
          reg_rdata[LOCK_CFG_DROP_MSB:LOCK_CFG_DROP_LSB]     = drop_samples;
        end
        default: ;
      endcase
    end
  end

endmodule
