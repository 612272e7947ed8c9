`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// harness.sv    both tops, sixteen lane models and register access
// ------------------------------------------------------------------------------

module harness;

  // ----------------------------------------------------------------------------
  // Clocks and resets
  // ----------------------------------------------------------------------------

  logic tx_clk = 1'b0, ck250 = 1'b0, rx_clk = 1'b0;
  logic tx_rst_n = 1'b0, rx_rst_n = 1'b0;

  // one low half of the TX core clock stretched by this much, once
  real tx_clk_stall_ns = 0.0;

  // Every clock is timed in UI of the line, 500 ps unless +ui_ps= is given.
  // Each process that needs the UI at time 0 reads it itself, so that none
  // depends on the order in which the initial blocks start.
  function automatic real line_ui_ns();
    real ui_ps;
    line_ui_ns = $value$plusargs("ui_ps=%f", ui_ps) ? ui_ps / 1000.0 : 0.5;
  endfunction

  real ui_ns;

  initial begin
    ui_ns = line_ui_ns();
    fork
      forever begin
        #(8.0 * ui_ns);
        if (tx_clk == 1'b0 && tx_clk_stall_ns > 0.0) begin
          #(tx_clk_stall_ns);
          tx_clk_stall_ns = 0.0;
        end
        tx_clk = ~tx_clk;
      end
      begin #(2.0 * ui_ns); forever #(4.0 * ui_ns) ck250 = ~ck250; end
      begin #(6.6 * ui_ns); forever #(8.0 * ui_ns) rx_clk = ~rx_clk; end
    join_none
  end

  // ----------------------------------------------------------------------------
  // Transmit side
  // ----------------------------------------------------------------------------

  logic [15:0][15:0] tx_data;
  logic              tx_ready;
  logic [15:0][7:0]  ser_word;
  logic [3:0]        tx_addr  = '0;
  logic [31:0]       tx_wdata = '0;
  logic              tx_we    = 1'b0;
  logic [31:0]       tx_rdata;

  lustrel_tx tx (
    .clk       (tx_clk),
    .rst_n     (tx_rst_n),
    .ck250     (ck250),
    .tx_data   (tx_data),
    .tx_ready  (tx_ready),
    .ser_word  (ser_word),
    .reg_addr  (tx_addr),
    .reg_wdata (tx_wdata),
    .reg_we    (tx_we),
    .reg_rdata (tx_rdata)
  );

  // counter data, lane number in the top four bits
  logic [11:0] counter = '0;
  always @(posedge tx_clk) if (tx_ready) counter <= counter + 1'b1;
  for (genvar i = 0; i < 16; i++) begin : payload
    assign tx_data[i] = {4'(i), counter};
  end

  // ----------------------------------------------------------------------------
  // Receive side
  // ----------------------------------------------------------------------------

  logic [15:0]       ckw;
  logic [15:0][7:0]  w;
  logic [15:0][6:0]  code;
  logic [15:0][4:0]  trim0, trim1;
  logic [15:0]       cal, des_rstb;
  logic [15:0][15:0] rx_data;
  logic [15:0]       rx_valid;
  logic [7:0]        rx_addr  = '0;
  logic [31:0]       rx_wdata = '0;
  logic              rx_we    = 1'b0;
  logic [31:0]       rx_rdata;

  lustrel_rx rx (
    .clk       (rx_clk),
    .rst_n     (rx_rst_n),
    .ckw       (ckw),
    .w         (w),
    .code      (code),
    .trim0     (trim0),
    .trim1     (trim1),
    .cal       (cal),
    .des_rstb  (des_rstb),
    .rx_data   (rx_data),
    .rx_valid  (rx_valid),
    .reg_addr  (rx_addr),
    .reg_wdata (rx_wdata),
    .reg_we    (rx_we),
    .reg_rdata (rx_rdata)
  );

  // ----------------------------------------------------------------------------
  // Lanes
  // ----------------------------------------------------------------------------

  int   skew_bits [16];
  int   divider_phase [16];
  real  ckw_phase_ns [16];
  int   error_every [16];
  real  drift_ps = 0.0;
  logic monitor  = 1'b0;

  int  outside_words [16], runts [16], centre_code [16], first_eye_low [16], first_eye_high [16];
  real centre_error_ps [16], residual0_mv [16], residual1_mv [16];
  real trim_step0_mv [16], trim_step1_mv [16];
  real table_drift_ps, table_drift_far_ps;

  int seed = 77;

  initial begin
    int draw;
    void'($value$plusargs("seed=%d", seed));
    draw = seed;
    for (int i = 0; i < 16; i++) begin
      skew_bits[i]     = $urandom(draw) % 40;
      divider_phase[i] = -1;
      ckw_phase_ns[i]  = line_ui_ns() * ($urandom(draw) % 8);
      error_every[i]   = 0;
    end
  end

  for (genvar i = 0; i < 16; i++) begin : lane
    int  outside, runt_count, centre, eye_low, eye_high;
    real error, residual0, residual1, step0, step1;

    lane_model #(.LANE(i)) model (
      .ck250           (ck250),
      .ser_word        (ser_word[i]),
      .code            (code[i]),
      .trim0           (trim0[i]),
      .trim1           (trim1[i]),
      .cal             (cal[i]),
      .des_rstb        (des_rstb[i]),
      .ckw             (ckw[i]),
      .w               (w[i]),
      .skew_bits       (skew_bits[i]),
      .divider_phase   (divider_phase[i]),
      .ckw_phase_ns    (ckw_phase_ns[i]),
      .error_every     (error_every[i]),
      .drift_ps        (drift_ps),
      .monitor         (monitor),
      .outside_words   (outside),
      .runts           (runt_count),
      .centre_code     (centre),
      .first_eye_low   (eye_low),
      .first_eye_high  (eye_high),
      .centre_error_ps (error),
      .residual0_mv    (residual0),
      .residual1_mv    (residual1),
      .trim_step0_mv   (step0),
      .trim_step1_mv   (step1)
    );

    always @* begin
      outside_words[i]   = outside;
      runts[i]           = runt_count;
      centre_code[i]     = centre;
      first_eye_low[i]   = eye_low;
      first_eye_high[i]  = eye_high;
      centre_error_ps[i] = error;
      residual0_mv[i]    = residual0;
      residual1_mv[i]    = residual1;
      trim_step0_mv[i]   = step0;
      trim_step1_mv[i]   = step1;
    end
  end

  initial begin
    #2;
    table_drift_ps     = lane[0].model.table_drift_ps;
    table_drift_far_ps = lane[0].model.table_drift_far_ps;
  end

  // ----------------------------------------------------------------------------
  // Register access
  // ----------------------------------------------------------------------------

  task automatic rx_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge rx_clk);
    rx_addr  = address;
    rx_wdata = data;
    rx_we    = 1'b1;
    @(negedge rx_clk);
    rx_we    = 1'b0;
  endtask

  // Read data comes two cycles after the address. The address is held for
  // one cycle only and then inverted, which names an unmapped page and
  // another lane, so a read that still looks at the live address in its
  // second cycle returns the wrong word.
  task automatic rx_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge rx_clk);
    rx_addr = address;
    @(negedge rx_clk);
    rx_addr = ~address;
    @(negedge rx_clk);
    data = rx_rdata;
  endtask

  // TX read data comes one cycle after the address
  task automatic tx_read(input logic [3:0] address, output logic [31:0] data);
    @(negedge tx_clk);
    tx_addr = address;
    @(negedge tx_clk);
    data = tx_rdata;
  endtask

  task automatic tx_write(input logic [3:0] address, input logic [31:0] data);
    @(negedge tx_clk);
    tx_addr  = address;
    tx_wdata = data;
    tx_we    = 1'b1;
    @(negedge tx_clk);
    tx_we    = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int checks = 0, failures = 0;

  task automatic check(input string name, input bit good, input string detail);
    checks++;
    if (!good) failures++;
    $display("check %s %s %s", good ? "pass" : "FAIL", name, detail);
  endtask

  // wait until every enabled lane is locked or failed
  task automatic wait_trained(input real limit_us, output bit finished);
    logic [31:0] enable, lock, failed;
    real         began;
    began = $realtime;
    finished = 1'b0;
    rx_read(8'h01, enable);
    while (!finished && $realtime - began < limit_us * 1000.0) begin
      #200.0;
      rx_read(8'h02, lock);
      rx_read(8'h03, failed);
      finished = ((lock[15:0] | failed[31:16]) & enable[15:0]) == enable[15:0];
    end
  endtask

  // lane registers, printed after a failed training
  task automatic report_lanes();
    logic [31:0] status, eye, errors;
    for (int i = 0; i < 16; i++) begin
      rx_read(8'h10 + 8'(i), status);
      rx_read(8'h20 + 8'(i), eye);
      rx_read(8'h30 + 8'(i), errors);
      $display("lane %2d state %2d code %3d slip %2d deskew %0d eye %3d..%3d timeout %0d in state %2d lock_errors %0d",
               i, status[4:0], status[11:5], status[25:22], status[28:26], eye[6:0], eye[14:8],
               status[31], eye[20:16], errors[15:0]);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Mission data check
  // ----------------------------------------------------------------------------

  // Every valid cycle must carry the next counter value on every enabled lane.
  logic        checking = 1'b0;
  logic [15:0] check_lanes = '1;
  int          words_checked = 0, word_errors = 0;
  logic [11:0] expected;
  bit          have_expected = 1'b0;

  always @(posedge rx_clk) begin
    if (!checking) begin
      have_expected = 1'b0;
    end else if (|(rx_valid & check_lanes)) begin
      if (!have_expected) begin
        expected      = 12'(rx_data[0]);
        have_expected = 1'b1;
        for (int i = 0; i < 16; i++) if (check_lanes[i] && rx_valid[i]) expected = 12'(rx_data[i]);
      end
      for (int i = 0; i < 16; i++) begin
        if (check_lanes[i]) begin
          words_checked++;
          if (!rx_valid[i] || rx_data[i] !== {4'(i), expected}) word_errors++;
        end
      end
      expected = expected + 1'b1;
    end
  end

  task automatic check_data(input string name, input int words);
    int before_checked, before_errors;
    before_checked = words_checked;
    before_errors  = word_errors;
    checking = 1'b1;
    repeat (words) @(posedge rx_clk);
    checking = 1'b0;
    check(name, word_errors == before_errors && words_checked - before_checked >= (words * 60 / 64) * $countones(check_lanes),
          $sformatf("words %0d errors %0d", words_checked - before_checked, word_errors - before_errors));
  endtask

  // ----------------------------------------------------------------------------
  // Training trace of lane 0
  // ----------------------------------------------------------------------------

  int    trace_file = 0;
  string trace_path;

  initial if ($value$plusargs("trace=%s", trace_path)) begin
    trace_file = $fopen(trace_path, "w");
    $fdisplay(trace_file, "# time_ns state code window_errors markers");
  end

  always @(rx.lane[0].path.sequencer.state or rx.lane[0].path.code)
    if (trace_file != 0 && rx_rst_n === 1'b1)
      $fdisplay(trace_file, "%0.1f %0d %0d %0d %0d", $realtime, rx.lane[0].path.sequencer.state,
                rx.lane[0].path.code, rx.lane[0].path.sequencer.error_sum,
                rx.lane[0].path.sequencer.marker_sum);

endmodule
