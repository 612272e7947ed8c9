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
  input  logic [LANES-1:0][4:0]  state_code,
  input  logic [LANES-1:0][4:0]  timeout_state,
  input  logic [LANES-1:0]       timeout,
  input  logic [LANES-1:0][6:0]  code,
  input  logic [LANES-1:0][4:0]  trim0,
  input  logic [LANES-1:0][4:0]  trim1,
  input  logic [LANES-1:0][3:0]  slip,
  input  logic [LANES-1:0][2:0]  deskew,
  input  logic [LANES-1:0][6:0]  eye_low,
  input  logic [LANES-1:0][6:0]  eye_high,
  input  logic [LANES-1:0][15:0] lock_errors,
  input  logic [LANES-1:0][15:0] marker_errors
);

  // ----------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------

  localparam logic [7:0] CONTROL  = 8'h00;
  localparam logic [7:0] ENABLE   = 8'h01;
  localparam logic [7:0] LOCK     = 8'h02;
  localparam logic [7:0] FAILURES = 8'h03;
  localparam logic [7:0] RETRAIN  = 8'h04;
  localparam logic [3:0] STATUS   = 4'h1;
  localparam logic [3:0] EYE      = 4'h2;
  localparam logic [3:0] ERRORS   = 4'h3;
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      reg_rdata <= '0;
      case (reg_addr[7:4])
        4'h0: case (reg_addr)
          CONTROL:  reg_rdata <= {28'd0, mission, skip_sweep, skip_cal, 1'b0};
          ENABLE:   reg_rdata <= 32'(lane_enable);
          LOCK:     reg_rdata <= {14'd0, align_fail, align_done, locked};
          FAILURES: reg_rdata <= {failed, cal_fail0 | cal_fail1};
          RETRAIN:  reg_rdata <= 32'(retrain_request);
          default:  ;
        endcase
        STATUS:   reg_rdata <= {timeout[lane], cal_fail1[lane], cal_fail0[lane], deskew[lane],
                                slip[lane], trim1[lane], trim0[lane], code[lane], state_code[lane]};
        EYE:      reg_rdata <= {11'd0, timeout_state[lane], 1'b0, eye_high[lane], 1'b0, eye_low[lane]};
        ERRORS:   reg_rdata <= {marker_errors[lane], lock_errors[lane]};
        OVERRIDE: reg_rdata <= {15'd0, force_trim1[lane], force_trim0[lane], force_code[lane]};
        default:  ;
      endcase
    end
  end

endmodule
