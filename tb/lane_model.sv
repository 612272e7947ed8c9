`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// lane_model.sv    behavioural channel, slicer pair and des8 of one lane
// ------------------------------------------------------------------------------

// The line keeps every bit that ser8 took from lustrel_tx. Slot j of the des8
// stream is decided by slicer 1 when j is even and by slicer 0 when j is odd,
// as in circuits/des8.sp, and the bit it takes moves by one for every UI of
// sampling phase.

module lane_model #(
  parameter int LANE = 0
) (
  input  logic       ck250,
  input  logic [7:0] ser_word,
  input  logic [6:0] code,
  input  logic [4:0] trim0,
  input  logic [4:0] trim1,
  input  logic       cal,
  input  logic       des_rstb,
  output logic       ckw,
  output logic [7:0] w,

  input  int         skew_bits,
  input  int         divider_phase,    // 0 .. 3, or -1 for a random start
  input  real        ckw_phase_ns,
  input  int         error_every,      // one bit flipped in every Nth word, 0 for none
  input  real        drift_ps,
  input  logic       monitor,
  output int         outside_words,
  output int         runts,
  output int         centre_code,
  output int         first_eye_low,
  output int         first_eye_high,
  output real        centre_error_ps,
  output real        residual0_mv,
  output real        residual1_mv,
  output real        trim_step0_mv,
  output real        trim_step1_mv
);

  localparam int  LINE_BITS = 4096;
  localparam int  LAG_BITS  = 96;

  // ----------------------------------------------------------------------------
  // Lane table
  // ----------------------------------------------------------------------------

  real phase0 [128], phase1 [128], threshold0 [32], threshold1 [32];
  real eye_start, eye_width, noise_mv, table_drift_ps, table_drift_far_ps;
  real ui_ps = 500.0;
  int          seed;

  initial begin
    string path, text;
    int    file, lane, index, rows;
    real   first, second, extra [6], clock_ui;

    seed = 1000 + 7919 * LANE;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=PATH given");
    if ($value$plusargs("seed=%d", index)) seed = seed + index;
    if (!$value$plusargs("ui_ps=%f", clock_ui)) clock_ui = 500.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open lane table %s", path);
    rows = 0;
    while (!$feof(file)) begin
      text = "";
      void'($fgets(text, file));
      if (text.len() == 0 || text[0] == "#") continue;
      if ($sscanf(text, "code %d %d %f %f", lane, index, first, second) == 4) begin
        if (lane == LANE) begin phase0[index] = first; phase1[index] = second; rows++; end
      end else if ($sscanf(text, "trim %d %d %f %f", lane, index, first, second) == 4) begin
        if (lane == LANE) begin threshold0[index] = first; threshold1[index] = second; rows++; end
      end else if ($sscanf(text, "ui_ps %f", first) == 1) begin
        ui_ps = first;
      end else if ($sscanf(text, "lane %d eye_start_ps %f eye_width_ps %f noise_mv %f drift_ps %f drift_far_ps %f",
                           lane, extra[0], extra[1], extra[2], extra[3], extra[4]) == 6) begin
        if (lane == LANE) begin
          eye_start          = extra[0];
          eye_width          = extra[1];
          noise_mv           = extra[2];
          table_drift_ps     = extra[3];
          table_drift_far_ps = extra[4];
          rows++;
        end
      end
    end
    $fclose(file);
    if (rows != 1 + 128 + 32) $fatal(1, "lane table %s holds %0d of 161 records for lane %0d", path, rows, LANE);
    if (ui_ps != clock_ui) $fatal(1, "lane table %s is for a %0.1f ps UI, the clocks run at %0.1f ps", path, ui_ps, clock_ui);
  end

  // ----------------------------------------------------------------------------
  // Eye geometry
  // ----------------------------------------------------------------------------

  function real fold(input real phase);
    fold = phase - ui_ps * $floor(phase / ui_ps);
  endfunction

  function bit open_at(input real phase);
    open_at = fold(phase - eye_start) < eye_width;
  endfunction

  // distance from the eye centre, folded into -UI/2 .. UI/2
  function real centre_distance(input real phase);
    centre_distance = fold(phase - eye_start - eye_width / 2.0 + ui_ps / 2.0) - ui_ps / 2.0;
  endfunction

  always @* begin
    centre_error_ps = (centre_distance(phase0[code] + drift_ps) + centre_distance(phase1[code] + drift_ps)) / 2.0;
  end

  // the trimmed threshold and the trim step at its magnitude
  function logic [4:0] neighbour(input logic [4:0] trim);
    neighbour = trim[3:0] == 4'hF ? {trim[4], 4'hE} : {trim[4], trim[3:0] + 4'h1};
  endfunction

  always @* begin
    residual0_mv  = threshold0[trim0];
    residual1_mv  = threshold1[trim1];
    trim_step0_mv = $abs(threshold0[neighbour(trim0)] - threshold0[trim0]);
    trim_step1_mv = $abs(threshold1[neighbour(trim1)] - threshold1[trim1]);
  end

  // The code nearest the centre serves the forced-code cases, and the lowest
  // eye closed on both sides is the one training must keep.
  initial begin
    real best, distance;
    bit  open, was_open;
    int  run_start;
    #1;
    best = 1.0e9;
    centre_code = 0;
    for (int c = 0; c < 128; c++) begin
      distance = $abs(centre_distance(phase0[c])) + $abs(centre_distance(phase1[c]));
      if (distance < best) begin best = distance; centre_code = c; end
    end
    first_eye_low  = -1;
    first_eye_high = -1;
    was_open  = 1'b1;
    run_start = -1;
    for (int c = 0; c < 128 && first_eye_high < 0; c++) begin
      open = open_at(phase0[c]) && open_at(phase1[c]);
      if (open && !was_open) run_start = c;
      if (!open && was_open && run_start > 0) begin
        first_eye_low  = run_start;
        first_eye_high = c - 1;
      end
      was_open = open;
    end
  end

  // ----------------------------------------------------------------------------
  // Line
  // ----------------------------------------------------------------------------

  logic [7:0] line [LINE_BITS / 8];
  int         sent = 0;

  // ser8 takes the word on the falling edge of CK250, bit 0 first
  always @(negedge ck250) begin
    line[(sent / 8) % (LINE_BITS / 8)] = ser_word;
    sent = sent + 8;
  end


  // ----------------------------------------------------------------------------
  // Slicers
  // ----------------------------------------------------------------------------

  // Inside the eye a slicer returns the line bit, outside it a random bit.
  // With CAL high it decides by the sign of its threshold plus noise.
  // sampling of the present code, worked out again when code or drift moves
  // Line bits change in the middle of the closed part of the eye.
  int  lead0, lead1;
  bit  open0, open1;
  real bit_start;

  assign bit_start = eye_start - (ui_ps - eye_width) / 2.0;

  always @(code or drift_ps or bit_start) begin
    open0 = open_at(phase0[code] + drift_ps);
    open1 = open_at(phase1[code] + drift_ps);
    lead0 = $rtoi($floor((phase0[code] + drift_ps - bit_start) / ui_ps)) - 1;
    lead1 = $rtoi($floor((phase1[code] + drift_ps - bit_start) / ui_ps)) - 2;
  end

  // With CAL high a slicer returns 1 with the probability that its noise
  // takes the input above its threshold. The probability is worked out once
  // per trim code, and each decision compares one random byte with it,
  // because arithmetic in this inner loop dominates the run time in Icarus.
  int ones0_in_256, ones1_in_256;

  function int ones_in_256(input real threshold_mv);
    real x;
    x = -threshold_mv / (noise_mv > 0.0 ? noise_mv : 1.0e-3);
    ones_in_256 = $rtoi(256.0 / (1.0 + $exp(-1.702 * x)) + 0.5);
  endfunction

  always @(trim0 or trim1 or noise_mv) begin
    ones0_in_256 = ones_in_256(threshold0[trim0]);
    ones1_in_256 = ones_in_256(threshold1[trim1]);
  end

  function logic [7:0] next_word(input int first_slot);
    logic [7:0]  even, odd;
    logic [15:0] pair;
    logic [31:0] draws;
    int          first;
    if (monitor && !cal && !(open0 && open1)) outside_words++;
    if (cal) begin
      draws = $random(seed);
      even  = {4'd0, draws[31:24] < ones1_in_256, draws[23:16] < ones1_in_256,
               draws[15:8] < ones1_in_256, draws[7:0] < ones1_in_256};
      draws = $random(seed);
      odd   = {4'd0, draws[31:24] < ones0_in_256, draws[23:16] < ones0_in_256,
               draws[15:8] < ones0_in_256, draws[7:0] < ones0_in_256};
      next_word = {odd[3], even[3], odd[2], even[2], odd[1], even[1], odd[0], even[0]};
    end else begin
      first = first_slot + lead1;
      pair  = {line[(first / 8 + 1) % (LINE_BITS / 8)], line[(first / 8) % (LINE_BITS / 8)]};
      even  = open1 ? 8'(pair >> (first % 8)) : 8'($random(seed));
      first = first_slot + lead0;
      pair  = {line[(first / 8 + 1) % (LINE_BITS / 8)], line[(first / 8) % (LINE_BITS / 8)]};
      odd   = open0 ? 8'(pair >> (first % 8)) : 8'($random(seed));
      next_word = (even & 8'h55) | (odd & 8'hAA);
    end
  endfunction

  // ----------------------------------------------------------------------------
  // des8
  // ----------------------------------------------------------------------------

  // The divider starts in one of four CKS cycles after release, which moves
  // the word boundary by two line bits. Odd offsets come from skew and code.
  int     pointer;
  real    applied_phase, advance;
  int     start_phase;
  int     word_number;

  initial begin
    ckw = 1'b0;
    w   = '0;
    outside_words = 0;
    runts         = 0;
  end

  // CKS cycles take two UI and CKW words eight. A later CKW phase stretches
  // one low half, and an earlier one shortens each low half by up to one UI
  // until it is taken up, so the word clock stalls or runs fast for a while.
  always begin
    ckw = 1'b0;
    wait (des_rstb === 1'b1);
    start_phase   = divider_phase >= 0 ? divider_phase : ($random(seed) & 3);
    pointer       = sent - LAG_BITS - skew_bits + 64 * LINE_BITS;
    pointer       = pointer - (pointer & 1) + 2 * start_phase;
    applied_phase = ckw_phase_ns;
    word_number   = 0;
    #(ui_ps / 500.0 * (start_phase + 1) + ckw_phase_ns);
    while (des_rstb === 1'b1) begin
      logic [7:0] word;
      ckw = 1'b1;
      #(ui_ps / 250.0);
      ckw  = 1'b0;
      word = next_word(pointer);
      pointer = pointer + 8;
      word_number++;
      if (error_every > 0 && word_number % error_every == 0) word[0] = ~word[0];
      w <= #(0.22 + 0.04 * ($random(seed) & 255) / 255.0) word;
      advance = applied_phase - ckw_phase_ns > ui_ps / 1000.0 ? ui_ps / 1000.0 : applied_phase - ckw_phase_ns;
      if (advance < 0.0) advance = 0.0;
      applied_phase = applied_phase - advance;
      #(ui_ps / 250.0 - advance);
      if (ckw_phase_ns > applied_phase) begin
        #(ckw_phase_ns - applied_phase);
        applied_phase = ckw_phase_ns;
      end
    end
  end

  always @(negedge des_rstb) w = '0;

  // A code written while des8 runs can leave a runt on CKS, modelled as one
  // extra CKS cycle in the divider.
  always @(code) if (des_rstb === 1'b1) begin
    pointer = pointer + 2;
    runts++;
  end

endmodule
