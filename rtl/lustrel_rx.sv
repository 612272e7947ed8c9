// ------------------------------------------------------------------------------
// lustrel_rx.sv    receive logic for sixteen lanes
// ------------------------------------------------------------------------------

module lustrel_rx (
  input  logic              clk,
  input  logic              rst_n,

  input  logic [15:0]       ckw,
  input  logic [15:0][7:0]  w,

  output logic [15:0][6:0]  code,
  output logic [15:0][4:0]  trim0,
  output logic [15:0][4:0]  trim1,
  output logic [15:0]       cal,
  output logic [15:0]       des_rstb,

  output logic [15:0][15:0] rx_data,
  output logic [15:0]       rx_valid,

  input  logic [7:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  input  logic              reg_we,
  output logic [31:0]       reg_rdata
);

  localparam int LANES = 16;

  logic                    core_rst_n;
  logic                    start, skip_cal, skip_sweep, mission;
  logic [LANES-1:0]        lane_enable;
  logic [LANES-1:0][6:0]   force_code;
  logic [LANES-1:0][4:0]   force_trim0, force_trim1;

  logic [LANES-1:0][2:0]   deskew;
  logic                    align_done, align_fail, slot_marker;
  logic [LANES-1:0]        marker_early, marker_late, lane_valid;
  logic [LANES-1:0][15:0]  lane_data;

  logic [LANES-1:0]        framed, locked, failed, cal_fail0, cal_fail1, retrain_request;
  logic [LANES-1:0]        fifo_overflow, fifo_underflow;
  logic [LANES-1:0][31:0]  lane_words;

  reset_sync core_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(core_rst_n));

  // ----------------------------------------------------------------------------
  // Lanes
  // ----------------------------------------------------------------------------

  for (genvar i = 0; i < LANES; i++) begin : lane
    rx_lane path (
      .clk             (clk),
      .rst_n           (core_rst_n),
      .ckw             (ckw[i]),
      .w               (w[i]),
      .start           (start),
      .enable          (lane_enable[i]),
      .skip_cal        (skip_cal),
      .skip_sweep      (skip_sweep),
      .mission         (mission),
      .force_code      (force_code[i]),
      .force_trim0     (force_trim0[i]),
      .force_trim1     (force_trim1[i]),
      .deskew          (deskew[i]),
      .slot_marker     (slot_marker),
      .align_done      (align_done),
      .align_fail      (align_fail),
      .marker_early    (marker_early[i]),
      .marker_late     (marker_late[i]),
      .code            (code[i]),
      .trim0           (trim0[i]),
      .trim1           (trim1[i]),
      .cal             (cal[i]),
      .des_rstb        (des_rstb[i]),
      .data            (lane_data[i]),
      .data_valid      (lane_valid[i]),
      .framed          (framed[i]),
      .locked          (locked[i]),
      .failed          (failed[i]),
      .cal_fail0       (cal_fail0[i]),
      .cal_fail1       (cal_fail1[i]),
      .retrain_request (retrain_request[i]),
      .fifo_overflow   (fifo_overflow[i]),
      .fifo_underflow  (fifo_underflow[i]),
      .page            (reg_addr[7:4]),
      .read_word       (lane_words[i])
    );

    // mission words leave only from locked lanes and never in the marker slot
    assign rx_valid[i] = lane_valid[i] && locked[i] && !slot_marker;
    assign rx_data[i]  = rx_valid[i] ? lane_data[i] : 16'd0;
  end

  // ----------------------------------------------------------------------------
  // Alignment and registers
  // ----------------------------------------------------------------------------

  rx_align #(.LANES(LANES)) aligner (
    .clk          (clk),
    .rst_n        (core_rst_n),
    .start        (start),
    .active       (lane_enable & ~failed),
    .framed       (framed),
    .marker_early (marker_early),
    .marker_late  (marker_late),
    .deskew       (deskew),
    .align_done   (align_done),
    .align_fail   (align_fail),
    .slot_marker  (slot_marker)
  );

  rx_regs #(.LANES(LANES)) registers (
    .clk             (clk),
    .rst_n           (core_rst_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .start           (start),
    .skip_cal        (skip_cal),
    .skip_sweep      (skip_sweep),
    .mission         (mission),
    .lane_enable     (lane_enable),
    .force_code      (force_code),
    .force_trim0     (force_trim0),
    .force_trim1     (force_trim1),
    .locked          (locked),
    .align_done      (align_done),
    .align_fail      (align_fail),
    .cal_fail0       (cal_fail0),
    .cal_fail1       (cal_fail1),
    .failed          (failed),
    .retrain_request (retrain_request),
    .fifo_overflow   (fifo_overflow),
    .fifo_underflow  (fifo_underflow),
    .lane_words      (lane_words)
  );

endmodule
