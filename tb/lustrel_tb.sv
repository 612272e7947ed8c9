`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// lustrel_tb.sv    self-checking cases of the Lustrel logic
// ------------------------------------------------------------------------------

module lustrel_tb;

  harness h ();

  localparam logic [7:0] CONTROL  = 8'h00;
  localparam logic [7:0] ENABLE   = 8'h01;
  localparam logic [7:0] LOCK     = 8'h02;
  localparam logic [7:0] FAILURES = 8'h03;
  localparam logic [7:0] RETRAIN  = 8'h04;
  localparam logic [7:0] SLIPS    = 8'h05;

  localparam logic [31:0] START      = 32'h1;
  localparam logic [31:0] SKIP_CAL   = 32'h2;
  localparam logic [31:0] SKIP_SWEEP = 32'h4;
  localparam logic [31:0] MISSION    = 32'h8;

  localparam int FRAME_SEARCH = 8;
  localparam int LOCK_SEED    = 11;
  localparam int LOCK_CHECK   = 12;
  localparam int FAIL         = 31;
  localparam int LOCK_LIMIT   = 512;

  // ----------------------------------------------------------------------------
  // Steps shared by the cases
  // ----------------------------------------------------------------------------

  task automatic power_up(input bit tx_running);
    h.tx_rst_n = 1'b0;
    h.rx_rst_n = 1'b0;
    #50.0;
    h.tx_rst_n = tx_running;
    h.rx_rst_n = 1'b1;
    #100.0;
  endtask

  task automatic force_centre_codes();
    for (int i = 0; i < 16; i++) h.rx_write(8'h40 + 8'(i), 32'(h.centre_code[i]));
  endtask

  task automatic train(input string name, input logic [31:0] control, input real limit_us);
    bit          finished;
    logic [31:0] lock, enable;
    h.rx_write(CONTROL, control | START);
    h.wait_trained(limit_us, finished);
    h.rx_read(LOCK, lock);
    h.rx_read(ENABLE, enable);
    h.check({name, "_lock"}, finished && (lock[15:0] & enable[15:0]) == enable[15:0] && lock[16],
            $sformatf("locked %04h of %04h at %0.1f us", lock[15:0], enable[15:0], $realtime / 1000.0));
    if ((lock[15:0] & enable[15:0]) != enable[15:0]) h.report_lanes();
  endtask

  // the wait covers the training words still on their way from the TX
  task automatic mission(input bit on, input logic [31:0] control);
    h.tx_write(4'h0, on ? 32'd1 : 32'd0);
    h.rx_write(CONTROL, on ? control | MISSION : control);
    #400.0;
  endtask

  task automatic check_centred(input string name, input real limit_ps);
    real worst;
    worst = 0.0;
    for (int i = 0; i < 16; i++) if ($abs(h.centre_error_ps[i]) > $abs(worst)) worst = h.centre_error_ps[i];
    h.check(name, $abs(worst) <= limit_ps, $sformatf("worst centre error %0.1f ps", worst));
  endtask

  task automatic check_trims(input string name);
    int bad;
    bad = 0;
    for (int i = 0; i < 16; i++) begin
      if ($abs(h.residual0_mv[i]) > h.trim_step0_mv[i]) bad++;
      if ($abs(h.residual1_mv[i]) > h.trim_step1_mv[i]) bad++;
    end
    h.check(name, bad == 0, $sformatf("slicers beyond one trim step %0d of 32", bad));
  endtask

  // ----------------------------------------------------------------------------
  // Reset
  // ----------------------------------------------------------------------------

  function automatic int unknowns(input logic [255:0] value, input int width);
    unknowns = 0;
    for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) unknowns++;
  endfunction

  function automatic int output_unknowns();
    output_unknowns = unknowns(256'(h.ser_word), 128) + unknowns(256'(h.tx_ready), 1)
                    + unknowns(256'(h.tx_rdata), 32)
                    + unknowns(256'(h.code), 112) + unknowns(256'(h.trim0), 80) + unknowns(256'(h.trim1), 80)
                    + unknowns(256'(h.cal), 16) + unknowns(256'(h.des_rstb), 16)
                    + unknowns(h.rx_data, 256) + unknowns(256'(h.rx_valid), 16)
                    + unknowns(256'(h.rx_rdata), 32);
  endfunction

  task automatic count_unknowns(output int count);
    count = 0;
    repeat (400) begin
      @(posedge h.ck250);
      #0.5;
      count += output_unknowns();
    end
  endtask

  // once with both register addresses at zero, once with them undriven
  task automatic reset_case();
    int driven, undriven;
    power_up(1'b1);
    count_unknowns(driven);
    h.check("reset_address_zero", driven == 0, $sformatf("unknown output bits %0d", driven));

    h.rx_addr = 'z;
    h.tx_addr = 'z;
    power_up(1'b1);
    count_unknowns(undriven);
    h.check("reset_address_undriven", undriven == 0, $sformatf("unknown output bits %0d", undriven));
    $display("reset_unknowns %0d", driven + undriven);
  endtask

  // ----------------------------------------------------------------------------
  // R1, every start offset on every lane
  // ----------------------------------------------------------------------------

  task automatic offsets_case();
    logic [31:0] failed, status;
    int          timeouts, draw;
    power_up(1'b1);
    #1000.0;
    force_centre_codes();
    draw = h.seed;
    for (int run = 0; run < 16; run++) begin
      // every lane meets every start offset and every CKW phase over 8 ns
      for (int i = 0; i < 16; i++) begin
        h.skew_bits[i]     = (i + run) % 16 + 16 * ($urandom(draw) % 2);
        h.divider_phase[i] = 0;
        h.ckw_phase_ns[i]  = 0.5 * ((i + 3 * run) % 16);
      end
      train($sformatf("offsets_%0d", run), SKIP_CAL | SKIP_SWEEP, 40.0);
      mission(1'b1, SKIP_CAL | SKIP_SWEEP);
      h.check_data($sformatf("offsets_%0d_data", run), 100);
      mission(1'b0, SKIP_CAL | SKIP_SWEEP);
    end

    // with no marker every lane must time out in the search
    h.tx_write(4'h0, 32'd2);
    h.rx_write(CONTROL, SKIP_CAL | SKIP_SWEEP | START);
    #6000.0;
    h.rx_read(FAILURES, failed);
    timeouts = 0;
    for (int i = 0; i < 16; i++) begin
      h.rx_read(8'h20 + 8'(i), status);
      if (failed[16 + i] && status[20:16] == 5'(FRAME_SEARCH)) timeouts++;
    end
    h.check("no_marker_timeout", timeouts == 16, $sformatf("lanes timed out in the search %0d of 16", timeouts));
  endtask

  // ----------------------------------------------------------------------------
  // R2, CKW phase against the core clock
  // ----------------------------------------------------------------------------

  task automatic phase_case();
    power_up(1'b1);
    #1000.0;
    force_centre_codes();
    train("phase", SKIP_CAL | SKIP_SWEEP, 40.0);
    mission(1'b1, SKIP_CAL | SKIP_SWEEP);
    fork
      h.check_data("phase_sweep_data", 16 * 40 + 80);
      for (int step = 0; step < 16; step++) begin
        repeat (40) @(posedge h.rx_clk);
        for (int i = 0; i < 16; i++) h.ckw_phase_ns[i] += 0.5;
      end
    join
  endtask

  // ----------------------------------------------------------------------------
  // Whole training from reset, TX released late, CKW phase stepped
  // ----------------------------------------------------------------------------

  // The TX stays in reset through the calibration and the first codes of the
  // sweep, so every lane must take an eye that opens after the release.
  task automatic typical_case();
    int          released_code [16];
    int          early;
    logic [31:0] eye, slips, tx_status;
    power_up(1'b0);
    fork
      begin
        #12000.0;
        for (int i = 0; i < 16; i++) released_code[i] = h.code[i];
        h.tx_rst_n = 1'b1;
      end
      for (int step = 0; step < 16; step++) begin
        #2000.0;
        for (int i = 0; i < 16; i++) h.ckw_phase_ns[i] += 0.5;
      end
    join
    train_check("typical", 1'b1);
    check_trims("typical_trim");
    check_centred("typical_centre", 16.0);
    early = 0;
    for (int i = 0; i < 16; i++) begin
      h.rx_read(8'h20 + 8'(i), eye);
      if (int'(eye[6:0]) <= released_code[i]) early++;
    end
    h.check("tx_reset_eye_after_release", early == 0,
            $sformatf("lanes keeping an eye that opened before the TX release %0d of 16", early));
    early = 0;
    for (int i = 0; i < 16; i++) early += h.runts[i];
    h.check("typical_codes_under_reset", early == 0, $sformatf("codes written with des8 running %0d", early));
    h.rx_read(SLIPS, slips);
    h.tx_read(4'h1, tx_status);
    h.check("typical_no_slip", slips == '0 && tx_status[1:0] == 2'b00,
            $sformatf("rx slips %08h, tx status %0d after training", slips, tx_status[1:0]));
    mission(1'b1, 0);
    h.check_data("typical_data", 200);
  endtask

  // training started by reset, judged from the registers
  task automatic train_check(input string name, input bit wait_first);
    bit          finished;
    logic [31:0] lock;
    if (wait_first) h.wait_trained(150.0, finished);
    h.rx_read(LOCK, lock);
    h.check({name, "_lock"}, lock[15:0] == 16'hFFFF && lock[16],
            $sformatf("locked %04h at %0.1f us", lock[15:0], $realtime / 1000.0));
    if (lock[15:0] != 16'hFFFF) h.report_lanes();
  endtask

  // ----------------------------------------------------------------------------
  // R7 and S4
  // ----------------------------------------------------------------------------

  task automatic fast_end_case();
    power_up(1'b1);
    train_check("fast_end", 1'b1);
    check_centred("fast_end_centre", 16.0);
  endtask

  task automatic late_eye_case();
    int          outside;
    logic [31:0] status;
    power_up(1'b1);
    train_check("late_eye", 1'b1);
    outside = 0;
    for (int i = 0; i < 16; i++) begin
      h.rx_read(8'h10 + 8'(i), status);
      if (status[11:5] < 7'(h.first_eye_low[i]) || status[11:5] > 7'(h.first_eye_high[i])) outside++;
    end
    h.check("late_eye_lowest", outside == 0, $sformatf("lanes off the lowest eye %0d of 16", outside));
  endtask

  // ----------------------------------------------------------------------------
  // S1, drift after lock
  // ----------------------------------------------------------------------------

  task automatic drift_case();
    int          outside;
    logic [31:0] retrain;
    power_up(1'b1);
    #1000.0;
    force_centre_codes();
    train("drift", SKIP_CAL | SKIP_SWEEP, 40.0);
    mission(1'b1, SKIP_CAL);

    // inside the retrain bound the sample must stay in the eye
    h.monitor = 1'b1;
    fork
      h.check_data("drift_near_data", 1500);
      while (h.drift_ps < h.table_drift_ps) begin
        #80.0;
        h.drift_ps += 1.0;
      end
    join
    outside = 0;
    for (int i = 0; i < 16; i++) outside += h.outside_words[i];
    h.monitor = 1'b0;
    h.rx_read(RETRAIN, retrain);
    h.check("drift_near_inside", outside == 0 && retrain[15:0] == 16'h0,
            $sformatf("drift %0.0f ps, words outside %0d, retrain %04h", h.drift_ps, outside, retrain[15:0]));

    // beyond it the marker check must ask for a retrain, which centres again
    while (h.drift_ps < h.table_drift_far_ps) begin
      #50.0;
      h.drift_ps += 2.0;
    end
    #2000.0;
    h.rx_read(RETRAIN, retrain);
    h.check("drift_far_request", retrain[15:0] != 16'h0,
            $sformatf("drift %0.0f ps, retrain %04h", h.drift_ps, retrain[15:0]));
    mission(1'b0, SKIP_CAL);
    train("drift_retrain", SKIP_CAL, 120.0);
    check_centred("drift_retrain_centre", 16.0);
    mission(1'b1, SKIP_CAL);
    h.check_data("drift_retrain_data", 200);
  endtask

  // ----------------------------------------------------------------------------
  // Calibration beyond the trim range
  // ----------------------------------------------------------------------------

  task automatic cal_fail_case();
    logic [31:0] failed;
    power_up(1'b1);
    #1000.0;
    force_centre_codes();
    train("cal_fail", SKIP_SWEEP, 40.0);
    h.rx_read(FAILURES, failed);
    h.check("cal_fail_flags", failed[15:0] == 16'h1008,
            $sformatf("calibration fail flags %04h, expected 1008", failed[15:0]));
  endtask

  // ----------------------------------------------------------------------------
  // FIFO slips seen in the registers
  // ----------------------------------------------------------------------------

  // Lane 2's word clock stalls for five words and lane 9's runs five words
  // ahead, then the TX core clock stalls for eight cycles. Lane 9 trains at
  // a CKW phase 40 ns late, so that its step back ends at its own phase.
  task automatic slip_case();
    logic [31:0] slips, tx_status;
    power_up(1'b1);
    #1000.0;
    force_centre_codes();
    h.ckw_phase_ns[9] += 40.0;
    train("slip", SKIP_CAL | SKIP_SWEEP, 40.0);
    mission(1'b1, SKIP_CAL | SKIP_SWEEP);
    h.check_data("slip_before_data", 100);
    h.rx_read(SLIPS, slips);
    h.tx_read(4'h1, tx_status);
    h.check("slip_none_before", slips == '0 && tx_status[1:0] == 2'b00,
            $sformatf("rx slips %08h, tx status %0d", slips, tx_status[1:0]));

    h.ckw_phase_ns[2] += 40.0;
    h.ckw_phase_ns[9] -= 40.0;
    #1000.0;
    h.rx_read(SLIPS, slips);
    h.check("slip_rx_lanes", slips == 32'h0004_0200,
            $sformatf("rx underflow %04h overflow %04h, expected 0004 and 0200", slips[31:16], slips[15:0]));

    mission(1'b0, SKIP_CAL | SKIP_SWEEP);
    train("slip_retrain", SKIP_CAL | SKIP_SWEEP, 40.0);
    h.rx_read(SLIPS, slips);
    h.check("slip_rx_cleared", slips == '0, $sformatf("rx slips after START %08h", slips));

    h.tx_clk_stall_ns = 64.0;
    #500.0;
    h.tx_read(4'h1, tx_status);
    h.check("slip_tx_underflow", tx_status[1:0] == 2'b10,
            $sformatf("tx underflow %0d overflow %0d", tx_status[1], tx_status[0]));
  endtask

  // The TX core clock moves 0.5 ns later against CK250 while the TX is in
  // reset, sixteen times over one period, and no start may slip the FIFO.
  task automatic tx_phase_case();
    logic [31:0] tx_status;
    int          slipped;
    power_up(1'b1);
    slipped = 0;
    for (int step = 0; step < 16; step++) begin
      h.tx_rst_n = 1'b0;
      h.tx_clk_stall_ns = 0.5;
      #50.0;
      h.tx_rst_n = 1'b1;
      #1000.0;
      h.tx_read(4'h1, tx_status);
      if (tx_status[1:0] != 2'b00) slipped++;
    end
    h.check("tx_phase_slips", slipped == 0, $sformatf("clk phases with a TX FIFO slip %0d of 16", slipped));
  endtask

  // ----------------------------------------------------------------------------
  // Lock phase with steady errors
  // ----------------------------------------------------------------------------

  real align_time = 0.0, fail_time = 0.0;
  always @(posedge h.rx.align_done) align_time = $realtime;
  always @(posedge h.rx.failed[6])  fail_time  = $realtime;

  // From alignment on, lane 6 flips one bit in every 96 des8 words, so it
  // never sees 128 clean words in a row and must time out in the lock phase.
  task automatic lock_fail_case();
    bit          finished;
    logic [31:0] lock, failed, status, eye, errors;
    real         cycles;
    power_up(1'b1);
    #1000.0;
    force_centre_codes();
    h.rx_write(CONTROL, SKIP_CAL | SKIP_SWEEP | START);
    fork
      @(posedge h.rx.align_done);
      #40000.0;
    join_any
    disable fork;
    h.error_every[6] = 96;
    h.wait_trained(40.0, finished);
    h.rx_read(LOCK, lock);
    h.rx_read(FAILURES, failed);
    h.rx_read(8'h16, status);
    h.rx_read(8'h26, eye);
    h.rx_read(8'h36, errors);
    h.check("lock_fail_others", finished && lock[15:0] == 16'hFFBF && lock[16],
            $sformatf("locked %04h, expected FFBF, at %0.1f us", lock[15:0], $realtime / 1000.0));
    h.check("lock_fail_flags", failed == 32'h0040_0000 && status[31] && status[4:0] == 5'(FAIL)
            && (eye[20:16] == 5'(LOCK_SEED) || eye[20:16] == 5'(LOCK_CHECK)) && errors[15:0] != '0,
            $sformatf("failures %08h, lane 6 state %0d time-out %0d in state %0d, lock errors %0d",
                      failed, status[4:0], status[31], eye[20:16], errors[15:0]));
    cycles = fail_time > align_time ? (fail_time - align_time) / 8.0 : -1.0;
    h.check("lock_fail_time", cycles >= LOCK_LIMIT && cycles <= LOCK_LIMIT + 2,
            $sformatf("failed %0.0f cycles after alignment, time-out %0d", cycles, LOCK_LIMIT));
    if (!finished || lock[15:0] != 16'hFFBF) h.report_lanes();
  endtask

  // ----------------------------------------------------------------------------
  // Case selection
  // ----------------------------------------------------------------------------

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=NAME given");
    if      (name == "reset")    reset_case();
    else if (name == "offsets")  offsets_case();
    else if (name == "phase")    phase_case();
    else if (name == "typical")  typical_case();
    else if (name == "fast_end") fast_end_case();
    else if (name == "late_eye") late_eye_case();
    else if (name == "drift")    drift_case();
    else if (name == "cal_fail") cal_fail_case();
    else if (name == "slip")      slip_case();
    else if (name == "tx_phase")  tx_phase_case();
    else if (name == "lock_fail") lock_fail_case();
    else $fatal(1, "unknown case %s", name);
    $display("verdict %s checks %0d failures %0d", name, h.checks, h.failures);
    $finish;
  end

endmodule
