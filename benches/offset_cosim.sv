`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// offset_cosim.sv    slicer_cal around the transistor slicer pair
// ------------------------------------------------------------------------------

// The slicer clocks run only while slicer_cal votes or the bench sweeps the
// input, and word_valid stays low while they are stopped. The core clock
// runs at 125 MHz with the slicers and at 4 GHz without them, so the settling
// wait costs no slicer decisions. The trim lines settle in a few hundred
// picoseconds through the kit buffers.
//
// A vote stops the slicers as soon as its word holds the decisions that
// slicer_cal counts, and a sweep as soon as the bench drops sweep, without
// waiting for the end of the core cycle. Each search step then runs the
// slicers for the warm-up decisions and the counted ones only.

module offset_cosim (
  input  logic rst_n,
  input  logic go,
  input  logic sweep,
  input  logic d0,
  input  logic d1,
  output logic cks,
  output logic cksb,
  output logic cal,
  output logic trim0_0, trim0_1, trim0_2, trim0_3, trim0_4,
  output logic trim1_0, trim1_1, trim1_2, trim1_3, trim1_4,
  output logic done,
  output logic fail0,
  output logic fail1,
  output logic word_valid
);

  // ----------------------------------------------------------------------------
  // Timing
  // ----------------------------------------------------------------------------

  localparam realtime CORE_PERIOD    = 8.0;    // 125 MHz while the slicers run
  localparam realtime IDLE_PERIOD    = 0.25;   // while they are stopped
  localparam realtime SLICE_PERIOD   = 1.0;    // 1 GHz, CKS and CKSB in antiphase
  localparam realtime SETTLE         = 0.01;   // lets the logic's outputs follow the clock edge

  // ----------------------------------------------------------------------------
  // Search settings
  // ----------------------------------------------------------------------------

  localparam int      SETTLE_CYCLES  = 2;      // 0.5 ns at the idle clock
  localparam int      VOTE_WORDS     = 1;
  localparam int      VOTE_DECISIONS = 3;

  // ----------------------------------------------------------------------------
  // Calibration logic
  // ----------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        start;
  logic [15:0] word = '0;
  logic [4:0]  trim0, trim1;

  // The transient carries no noise, so three decisions after the warm-up
  // stand in for the product's 32. Next to the threshold, where a decision
  // still depends on the one before, a vote can end one code away from the
  // product's, and the trimmed ramps measure the result either way.
  slicer_cal #(
    .SETTLE_CYCLES(SETTLE_CYCLES), .VOTE_WORDS(VOTE_WORDS), .VOTE_DECISIONS(VOTE_DECISIONS)
  ) calibration (
    .clk(clk), .rst_n(rst_n), .start(start), .word_valid(word_valid), .word(word),
    .cal(cal), .trim0(trim0), .trim1(trim1), .done(done), .fail0(fail0), .fail1(fail1)
  );

  assign {trim0_4, trim0_3, trim0_2, trim0_1, trim0_0} = trim0;
  assign {trim1_4, trim1_3, trim1_2, trim1_1, trim1_0} = trim1;

  // ----------------------------------------------------------------------------
  // Start pulse and slicer run request
  // ----------------------------------------------------------------------------

  logic        go_sync, go_seen, sweep_sync;
  logic [10:0] controls;
  int          quiet;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      go_sync    <= 1'b0;
      go_seen    <= 1'b0;
      sweep_sync <= 1'b0;
      controls   <= '0;
      quiet      <= 0;
    end else begin
      go_sync    <= go;
      go_seen    <= go_sync;
      sweep_sync <= sweep;
      controls   <= {cal, trim0, trim1};
      if ({cal, trim0, trim1} != controls) quiet <= 0;
      else if (quiet < SETTLE_CYCLES) quiet <= quiet + 1;
    end
  end

  assign start = go_sync & ~go_seen;

  // A new code stops the slicers in the cycle that it appears, and so does
  // the last word of a vote.
  logic run_request;
  int   words_sent = 0;

  assign run_request = sweep_sync |
                       (cal & quiet >= SETTLE_CYCLES & {cal, trim0, trim1} == controls & words_sent < VOTE_WORDS);

  // ----------------------------------------------------------------------------
  // Decision words
  // ----------------------------------------------------------------------------

  // Decisions go into the word in time order, slicer 1 first, so slicer 1
  // lands on the even bits and slicer 0 on the odd bits as des8 pairs them.
  // The first decision of each slicer after a restart was made before the
  // stop and is dropped.
  logic [15:0] assembly = '0;
  logic [15:0] finished = '0;
  logic        ready = 1'b0;
  logic        fired0 = 1'b0, fired1 = 1'b0;
  int          count = 0;

  // Next to the threshold the first decisions after a restart can still
  // follow the last code's, two of them at most at slow_cold on the drawn
  // pair. The product clocks its slicers through the settling wait, so two
  // decisions of each slicer are dropped here after each restart.
  localparam int WARM_DECISIONS = 4;
  int            warm = WARM_DECISIONS;

  task automatic take(input logic decision, input logic from_slicer1);
    if (warm > 0) begin
      warm = warm - 1;
    end else if (count != 0 || from_slicer1) begin
      assembly[count] = decision;
      count = count + 1;
      if (count == 2 * VOTE_DECISIONS) begin
        finished   = assembly;
        ready      = 1'b1;
        count      = 0;
        words_sent = words_sent + 1;
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Core and slicer clocks
  // ----------------------------------------------------------------------------

  initial begin
    cks        = 1'b0;
    cksb       = 1'b0;
    word_valid = 1'b0;
  end

  always begin
    clk = 1'b1;
    #(SETTLE);
    if (quiet == 0) words_sent = 0;
    if (run_request) begin
      for (int edge_index = 0; edge_index < 8; edge_index++) begin
        if (edge_index == 4) begin
          clk        = 1'b0;
          word       = finished;
          word_valid = ready;
          ready      = 1'b0;
        end
        if (fired0) take(d0, 1'b0);
        if (!sweep && words_sent >= VOTE_WORDS) break;
        cks    = 1'b1;
        cksb   = 1'b0;
        fired0 = 1'b1;
        #(SLICE_PERIOD / 2 - (edge_index == 0 ? SETTLE : 0.0));
        if (fired1) take(d1, 1'b1);
        cks    = 1'b0;
        cksb   = 1'b1;
        fired1 = 1'b1;
        #(SLICE_PERIOD / 2);
      end

      // vote ended before the core clock fell
      if (clk) begin
        #(IDLE_PERIOD / 2 - SETTLE);
        clk        = 1'b0;
        word       = finished;
        word_valid = ready;
        ready      = 1'b0;
        #(IDLE_PERIOD / 2);
      end
    end else begin
      cks    = 1'b0;
      cksb   = 1'b0;
      fired0 = 1'b0;
      fired1 = 1'b0;
      count  = 0;
      warm   = WARM_DECISIONS;
      #(IDLE_PERIOD / 2 - SETTLE);
      clk        = 1'b0;
      word       = finished;
      word_valid = ready;
      ready      = 1'b0;
      #(IDLE_PERIOD / 2);
    end
  end

endmodule
