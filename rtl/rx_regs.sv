// ------------------------------------------------------------------------------
// rx_regs.sv    receive register block
// ------------------------------------------------------------------------------

module rx_regs #(
  parameter int LANES = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic [7:0]             reg_addr,
  input  logic [31:0]            reg_wdata,
  input  logic                   reg_we,
  output logic [31:0]            reg_rdata,

  output logic                   start,
  output logic                   skip_cal,
  output logic                   skip_sweep,
  output logic                   mission,
  output logic [LANES-1:0]       lane_enable,
  output logic [LANES-1:0][6:0]  force_code,
  output logic [LANES-1:0][4:0]  force_trim0,
  output logic [LANES-1:0][4:0]  force_trim1,

  input  logic [LANES-1:0]       locked,
  input  logic                   align_done,
  input  logic                   align_fail,
  input  logic [LANES-1:0]       cal_fail0,
  input  logic [LANES-1:0]       cal_fail1,
  input  logic [LANES-1:0]       failed,
  input  logic [LANES-1:0]       retrain_request,
  input  logic [LANES-1:0]       fifo_overflow,
  input  logic [LANES-1:0]       fifo_underflow,
  input  logic [LANES-1:0][31:0] lane_words
);

  // ----------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------

  localparam logic [7:0] CONTROL  = 8'h00;
  localparam logic [7:0] ENABLE   = 8'h01;
  localparam logic [7:0] LOCK     = 8'h02;
  localparam logic [7:0] FAILURES = 8'h03;
  localparam logic [7:0] RETRAIN  = 8'h04;
  localparam logic [7:0] SLIPS    = 8'h05;

  // Pages 0x1 to 0x4 (STATUS, EYE, ERRORS, OVERRIDE) hold one word per lane,
  // and rx_lane registers the word of the page being read.
  localparam logic [3:0] OVERRIDE = 4'h4;

  logic [3:0] lane;
  assign lane = reg_addr[3:0];

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------

  // Training starts by itself one cycle after reset with every lane enabled.
  logic boot;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      boot        <= 1'b1;
      start       <= 1'b0;
      skip_cal    <= 1'b0;
      skip_sweep  <= 1'b0;
      mission     <= 1'b0;
      lane_enable <= '1;
      force_code  <= '0;
      force_trim0 <= '0;
      force_trim1 <= '0;
    end else begin
      boot  <= 1'b0;
      start <= boot;
      if (reg_we) begin
        if (reg_addr == CONTROL) begin
          start      <= reg_wdata[0];
          skip_cal   <= reg_wdata[1];
          skip_sweep <= reg_wdata[2];
          mission    <= reg_wdata[3];
        end
        if (reg_addr == ENABLE) lane_enable <= reg_wdata[LANES-1:0];
        if (reg_addr[7:4] == OVERRIDE) begin
          force_code[lane]  <= reg_wdata[6:0];
          force_trim0[lane] <= reg_wdata[11:7];
          force_trim1[lane] <= reg_wdata[16:12];
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------

  // A read takes two cycles. The first registers the page 0 word here and
  // each lane's word for its page inside rx_lane, together with the lane and
  // page, so the address need only be valid in the cycle it is presented.
  // The second selects among the registered words.
  logic [3:0]  read_lane, read_page;
  logic [31:0] common_word;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_lane   <= '0;
      read_page   <= '0;
      common_word <= '0;
    end else begin
      read_lane <= lane;
      read_page <= reg_addr[7:4];
      case (reg_addr)
        CONTROL:  common_word <= {28'd0, mission, skip_sweep, skip_cal, 1'b0};
        ENABLE:   common_word <= 32'(lane_enable);
        LOCK:     common_word <= {14'd0, align_fail, align_done, locked};
        FAILURES: common_word <= {failed, cal_fail0 | cal_fail1};
        RETRAIN:  common_word <= 32'(retrain_request);
        SLIPS:    common_word <= {fifo_underflow, fifo_overflow};
        default:  common_word <= '0;
      endcase
    end
  end

  // An address left undriven after reset gives an unknown page, which must
  // read as zero like every unmapped page.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (read_page)
        4'h0:                   reg_rdata <= common_word;
        4'h1, 4'h2, 4'h3, 4'h4: reg_rdata <= lane_words[read_lane];
        default:                reg_rdata <= '0;
      endcase
    end
  end

endmodule
