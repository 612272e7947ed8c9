// ------------------------------------------------------------------------------
// rx_lane.sv    one receive lane from des8 word to aligned word
// ------------------------------------------------------------------------------

module rx_lane (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        ckw,
  input  logic [7:0]  w,

  input  logic        start,
  input  logic        enable,
  input  logic        skip_cal,
  input  logic        skip_sweep,
  input  logic        mission,
  input  logic [6:0]  force_code,
  input  logic [4:0]  force_trim0,
  input  logic [4:0]  force_trim1,

  input  logic [2:0]  deskew,
  input  logic        slot_marker,
  input  logic        align_done,
  input  logic        align_fail,
  output logic        marker_early,   // marker in the framed word, before deskew
  output logic        marker_late,    // marker in the deskewed word

  output logic [6:0]  code,
  output logic [4:0]  trim0,
  output logic [4:0]  trim1,
  output logic        cal,
  output logic        des_rstb,

  output logic [15:0] data,
  output logic        data_valid,

  output logic        framed,
  output logic        locked,
  output logic        failed,
  output logic        cal_fail0,
  output logic        cal_fail1,
  output logic        retrain_request,
  output logic        fifo_overflow,
  output logic        fifo_underflow,

  input  logic [3:0]  page,
  output logic [31:0] read_word
);

  logic        fifo_reset;
  logic        timeout;
  logic [4:0]  state_code, timeout_state;
  logic [3:0]  slip;
  logic [6:0]  eye_low, eye_high;
  logic [15:0] lock_errors, marker_errors;

  // ----------------------------------------------------------------------------
  // CKW domain
  // ----------------------------------------------------------------------------

  logic        ckw_rst_n, core_fifo_rst_n;
  logic        pair_valid;
  logic [15:0] pair_word;

  reset_sync ckw_reset  (.clk(ckw), .rst_n(rst_n && !fifo_reset), .rst_n_sync(ckw_rst_n));
  reset_sync core_reset (.clk(clk), .rst_n(rst_n && !fifo_reset), .rst_n_sync(core_fifo_rst_n));

  rx_pair pairing (
    .ckw   (ckw),
    .rst_n (ckw_rst_n),
    .w     (w),
    .wen   (pair_valid),
    .wdata (pair_word)
  );

  // ----------------------------------------------------------------------------
  // Clock crossing
  // ----------------------------------------------------------------------------

  logic        word_valid;
  logic [15:0] raw_word;
  logic        fifo_running, overflow, underflow;

  word_fifo #(.WIDTH(16), .ADDR_BITS(3)) crossing (
    .wclk      (ckw),
    .wrst_n    (ckw_rst_n),
    .wen       (pair_valid),
    .wdata     (pair_word),
    .overflow  (overflow),
    .rclk      (clk),
    .rrst_n    (core_fifo_rst_n),
    .ren       (1'b1),
    .rdata     (raw_word),
    .rvalid    (word_valid),
    .running   (fifo_running),
    .underflow (underflow)
  );

  // FIFO slips, held until START
  logic overflow_seen;

  flag_sync overflow_sync (.clk(clk), .rst_n(rst_n), .flag(overflow), .synced(overflow_seen));

  // The synchroniser still holds an overflow flag for two cycles after a code
  // write has reset the FIFO, so slips are taken only while the FIFO runs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fifo_overflow  <= 1'b0;
      fifo_underflow <= 1'b0;
    end else if (start) begin
      fifo_overflow  <= 1'b0;
      fifo_underflow <= 1'b0;
    end else if (!fifo_reset) begin
      if (overflow_seen) fifo_overflow  <= 1'b1;
      if (underflow)     fifo_underflow <= 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Check and marker search
  // ----------------------------------------------------------------------------

  logic        checked, marker_hit;
  logic [4:0]  errors;
  logic [3:0]  marker_offset;
  logic [31:0] window;

  prbs7_check pattern_check (
    .clk           (clk),
    .rst_n         (rst_n),
    .clear         (fifo_reset),
    .valid         (word_valid),
    .word          (raw_word),
    .checked       (checked),
    .errors        (errors),
    .marker_hit    (marker_hit),
    .marker_offset (marker_offset),
    .window        (window)
  );

  // ----------------------------------------------------------------------------
  // Bit slip and deskew
  // ----------------------------------------------------------------------------

  logic [15:0]        framed_word;
  logic               framed_valid;
  logic [7:0][15:0]   delay_line;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      framed_word  <= '0;
      framed_valid <= 1'b0;
      delay_line   <= '0;
      data_valid   <= 1'b0;
    end else begin
      framed_valid <= word_valid && checked;
      if (word_valid && checked) framed_word <= 16'(window >> slip);
      data_valid <= framed_valid;
      if (framed_valid) delay_line <= {delay_line[6:0], framed_word};
    end
  end

  assign data         = 16'(delay_line >> (16 * deskew));
  assign marker_early = framed_valid && framed_word == 16'h00FF;
  assign marker_late  = data_valid && data == 16'h00FF;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  lane_train sequencer (
    .clk             (clk),
    .rst_n           (rst_n),
    .start           (start),
    .enable          (enable),
    .skip_cal        (skip_cal),
    .skip_sweep      (skip_sweep),
    .mission         (mission),
    .force_code      (force_code),
    .force_trim0     (force_trim0),
    .force_trim1     (force_trim1),
    .word_valid      (word_valid),
    .raw_word        (raw_word),
    .checked         (checked),
    .errors          (errors),
    .marker_hit      (marker_hit),
    .marker_offset   (marker_offset),
    .lane_valid      (data_valid),
    .lane_word       (data),
    .slot_marker     (slot_marker),
    .align_done      (align_done),
    .align_fail      (align_fail),
    .code            (code),
    .trim0           (trim0),
    .trim1           (trim1),
    .cal             (cal),
    .des_rstb        (des_rstb),
    .fifo_reset      (fifo_reset),
    .slip            (slip),
    .framed          (framed),
    .locked          (locked),
    .failed          (failed),
    .state_code      (state_code),
    .timeout_state   (timeout_state),
    .timeout         (timeout),
    .cal_fail0       (cal_fail0),
    .cal_fail1       (cal_fail1),
    .eye_low         (eye_low),
    .eye_high        (eye_high),
    .lock_errors     (lock_errors),
    .marker_errors   (marker_errors),
    .retrain_request (retrain_request)
  );

  // ----------------------------------------------------------------------------
  // Register read
  // ----------------------------------------------------------------------------

  // The lane's word of the page being read (STATUS, EYE, ERRORS, OVERRIDE in
  // rx_regs' address map) is taken in the cycle the address is presented, and
  // rx_regs selects the lane one cycle later, so the selection among lanes
  // never waits on the live address. The pages are literals because the top
  // takes this module as a hardened block, whose view has no parameters.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_word <= '0;
    end else begin
      case (page)
        4'h1:    read_word <= {timeout, cal_fail1, cal_fail0, deskew, slip, trim1, trim0, code, state_code};
        4'h2:    read_word <= {11'd0, timeout_state, 1'b0, eye_high, 1'b0, eye_low};
        4'h3:    read_word <= {marker_errors, lock_errors};
        4'h4:    read_word <= {15'd0, force_trim1, force_trim0, force_code};
        default: read_word <= '0;
      endcase
    end
  end

endmodule
