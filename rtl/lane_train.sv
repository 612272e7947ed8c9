// ------------------------------------------------------------------------------
// lane_train.sv    per-lane training sequencer
// ------------------------------------------------------------------------------

module lane_train (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        enable,
  input  logic        skip_cal,
  input  logic        skip_sweep,
  input  logic        mission,
  input  logic [6:0]  force_code,
  input  logic [4:0]  force_trim0,
  input  logic [4:0]  force_trim1,

  input  logic        word_valid,
  input  logic [15:0] raw_word,
  input  logic        checked,
  input  logic [4:0]  errors,
  input  logic        marker_hit,
  input  logic [3:0]  marker_offset,

  input  logic        lane_valid,
  input  logic [15:0] lane_word,
  input  logic        slot_marker,
  input  logic        align_done,
  input  logic        align_fail,

  output logic [6:0]  code,
  output logic [4:0]  trim0,
  output logic [4:0]  trim1,
  output logic        cal,
  output logic        des_rstb,
  output logic        fifo_reset,
  output logic [3:0]  slip,
  output logic        framed,
  output logic        locked,
  output logic        failed,
  output logic [4:0]  state_code,
  output logic [4:0]  timeout_state,
  output logic        timeout,
  output logic        cal_fail0,
  output logic        cal_fail1,
  output logic [6:0]  eye_low,
  output logic [6:0]  eye_high,
  output logic [15:0] lock_errors,
  output logic [15:0] marker_errors,
  output logic        retrain_request
);

  // ----------------------------------------------------------------------------
  // Settings, core cycles of 8 ns
  // ----------------------------------------------------------------------------

  localparam int CODE_WRITE    = 2;      // des8 in reset before the code changes
  localparam int CODE_SETTLE   = 8;      // release after the delay line settles
  localparam int RELEASE_WAIT  = 2;
  localparam int FLUSH_CYCLES  = 2;
  localparam int WINDOW_WORDS  = 66;     // a marker start passes the checked word once
  localparam int MIN_EYE_CODES = 4;
  localparam int SWEEP_PASSES  = 2;
  localparam int MARKER_PERIOD = 64;
  localparam int FRAME_TRIES   = 4;
  localparam int LOCK_WORDS    = 128;

  localparam int FILL_LIMIT    = 64;
  localparam int WINDOW_LIMIT  = WINDOW_WORDS + 64;
  localparam int CAL_LIMIT     = 16383;
  localparam int FRAME_LIMIT   = 4 * MARKER_PERIOD;
  localparam int ALIGN_LIMIT   = 65535;
  localparam int LOCK_LIMIT    = 4 * LOCK_WORDS;

  typedef enum logic [4:0] {
    IDLE         = 5'd0,
    CODE_HOLD    = 5'd1,
    CODE_RELEASE = 5'd2,
    FIFO_FLUSH   = 5'd3,
    FIFO_FILL    = 5'd4,
    CAL_RUN      = 5'd5,
    SWEEP_COUNT  = 5'd6,
    SWEEP_JUDGE  = 5'd7,
    FRAME_SEARCH = 5'd8,
    FRAME_VERIFY = 5'd9,
    ALIGN_WAIT   = 5'd10,
    LOCK_SEED    = 5'd11,
    LOCK_CHECK   = 5'd12,
    LOCKED       = 5'd13,
    FAIL         = 5'd31
  } state_t;

  state_t      state, previous, after_fill;
  logic [15:0] timer;
  logic [6:0]  target;
  logic [6:0]  word_count;
  logic [11:0] error_sum;
  logic [2:0]  marker_sum;
  logic [1:0]  pass_count;
  logic [2:0]  tries;
  logic        in_run, run_bounded, previous_fail;
  logic [6:0]  run_low;
  logic        forced_trims;
  logic [7:0]  good_words;
  logic [6:0]  reference;
  logic        cal_start, cal_done, cal_abort;
  logic [4:0]  cal_trim0, cal_trim1;

  assign state_code = state;
  assign trim0      = forced_trims ? force_trim0 : cal_trim0;
  assign trim1      = forced_trims ? force_trim1 : cal_trim1;
  assign failed     = state == FAIL;

  // ----------------------------------------------------------------------------
  // Offset calibration
  // ----------------------------------------------------------------------------

  // A restart clears a search in progress through its reset, so CAL never
  // stays high into the next training.
  slicer_cal offset_search (
    .clk        (clk),
    .rst_n      (rst_n && !cal_abort),
    .start      (cal_start),
    .word_valid (word_valid),
    .word       (raw_word),
    .cal        (cal),
    .trim0      (cal_trim0),
    .trim1      (cal_trim1),
    .done       (cal_done),
    .fail0      (cal_fail0),
    .fail1      (cal_fail1)
  );

  // ----------------------------------------------------------------------------
  // Time-outs
  // ----------------------------------------------------------------------------

  logic [15:0] limit;
  always_comb begin
    case (state)
      FIFO_FILL:    limit = 16'(FILL_LIMIT);
      CAL_RUN:      limit = 16'(CAL_LIMIT);
      SWEEP_COUNT:  limit = 16'(WINDOW_LIMIT);
      FRAME_SEARCH: limit = 16'(FRAME_LIMIT);
      FRAME_VERIFY: limit = 16'(FRAME_LIMIT);
      ALIGN_WAIT:   limit = 16'(ALIGN_LIMIT);
      LOCK_SEED:    limit = 16'(LOCK_LIMIT);
      LOCK_CHECK:   limit = 16'(LOCK_LIMIT);
      default:      limit = 16'hFFFF;
    endcase
  end

  // The timer reads zero on the first cycle of every state, except between
  // LOCK_SEED and LOCK_CHECK. Every error reseeds the reference, so the lock
  // phase is timed as a whole, or a lane with steady errors would never leave it.
  logic        lock_phase, was_lock_phase;
  logic [15:0] elapsed;

  assign lock_phase     = state == LOCK_SEED || state == LOCK_CHECK;
  assign was_lock_phase = previous == LOCK_SEED || previous == LOCK_CHECK;
  assign elapsed        = state != previous && !(lock_phase && was_lock_phase) ? 16'd0 : timer;

  logic timed_out;
  assign timed_out = elapsed == limit && state != IDLE && state != LOCKED && state != FAIL;

  // ----------------------------------------------------------------------------
  // Lock reference
  // ----------------------------------------------------------------------------

  logic [15:0] expected;
  logic [6:0]  reference_next;

  prbs7_word lock_reference (
    .state (reference),
    .word  (expected),
    .next  (reference_next)
  );

  // last seven bits of a received word, most recent in bit 0
  function automatic logic [6:0] seed_of(input logic [15:0] word);
    for (int i = 0; i < 7; i++) seed_of[i] = word[15 - i];
  endfunction

  logic word_good;
  assign word_good = slot_marker ? lane_word == 16'h00FF : lane_word == expected;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      previous        <= IDLE;
      after_fill      <= IDLE;
      timer           <= '0;
      target          <= '0;
      code            <= '0;
      des_rstb        <= 1'b0;
      fifo_reset      <= 1'b1;
      slip            <= '0;
      framed          <= 1'b0;
      locked          <= 1'b0;
      timeout         <= 1'b0;
      timeout_state   <= '0;
      eye_low         <= '0;
      eye_high        <= '0;
      lock_errors     <= '0;
      marker_errors   <= '0;
      retrain_request <= 1'b0;
      word_count      <= '0;
      error_sum       <= '0;
      marker_sum      <= '0;
      pass_count      <= '0;
      tries           <= '0;
      in_run          <= 1'b0;
      run_bounded     <= 1'b0;
      previous_fail   <= 1'b0;
      run_low         <= '0;
      forced_trims    <= 1'b0;
      good_words      <= '0;
      reference       <= 7'h7F;
      cal_start       <= 1'b0;
      cal_abort       <= 1'b0;
    end else begin
      cal_abort <= start && cal;
      previous  <= state;
      timer     <= elapsed + 1'b1;
      cal_start <= 1'b0;

      if (start) begin
        // restart, with des8 held until the first code is written
        state           <= state_t'(enable ? CODE_HOLD : IDLE);
        after_fill      <= state_t'(!skip_cal ? CAL_RUN : !skip_sweep ? SWEEP_COUNT : FRAME_SEARCH);
        target          <= skip_sweep ? force_code : 7'd0;
        des_rstb        <= 1'b0;
        fifo_reset      <= 1'b1;
        forced_trims    <= skip_cal;
        framed          <= 1'b0;
        locked          <= 1'b0;
        timeout         <= 1'b0;
        timeout_state   <= '0;
        eye_low         <= '0;
        eye_high        <= '0;
        lock_errors     <= '0;
        marker_errors   <= '0;
        retrain_request <= 1'b0;
        pass_count      <= '0;
        in_run          <= 1'b0;
        previous_fail   <= 1'b0;
        tries           <= '0;
      end else if (timed_out) begin
        state         <= FAIL;
        timeout       <= 1'b1;
        timeout_state <= state;
      end else begin
        case (state)
          IDLE, FAIL: ;

          // --------------------------------------------------------------------
          // Code write with des8 in reset, then a fresh FIFO
          // --------------------------------------------------------------------

          CODE_HOLD: begin
            des_rstb   <= 1'b0;
            fifo_reset <= 1'b1;
            if (elapsed == 16'(CODE_WRITE)) code <= target;
            if (elapsed == 16'(CODE_SETTLE)) state <= CODE_RELEASE;
          end

          CODE_RELEASE: begin
            des_rstb <= 1'b1;
            if (elapsed == 16'(RELEASE_WAIT)) state <= FIFO_FLUSH;
          end

          FIFO_FLUSH: begin
            if (elapsed == 16'(FLUSH_CYCLES)) begin
              fifo_reset <= 1'b0;
              state      <= FIFO_FILL;
            end
          end

          FIFO_FILL: begin
            word_count <= '0;
            error_sum  <= '0;
            marker_sum <= '0;
            if (checked) state <= after_fill;
          end

          // --------------------------------------------------------------------
          // Offset calibration
          // --------------------------------------------------------------------

          CAL_RUN: begin
            if (elapsed == 16'd0) cal_start <= 1'b1;
            if (elapsed > 16'd2 && cal_done) begin
              // the trims hold, and the code write flushes the CAL decisions
              state      <= CODE_HOLD;
              after_fill <= state_t'(skip_sweep ? FRAME_SEARCH : SWEEP_COUNT);
            end
          end

          // --------------------------------------------------------------------
          // Delay sweep
          // --------------------------------------------------------------------

          SWEEP_COUNT: begin
            if (word_valid && checked) begin
              word_count <= word_count + 1'b1;
              error_sum  <= error_sum > 12'hFE0 ? 12'hFFF : error_sum + 12'(errors);
              if (marker_hit && marker_sum != 3'h7) marker_sum <= marker_sum + 1'b1;
              if (word_count == 7'(WINDOW_WORDS - 1)) state <= SWEEP_JUDGE;
            end
          end

          SWEEP_JUDGE: begin
            // A code passes only when its markers arrived, so a silent line
            // never counts as an open eye. An eye must be closed on both sides.
            if (error_sum == '0 && marker_sum != '0) begin
              if (!in_run) begin
                in_run      <= 1'b1;
                run_low     <= code;
                run_bounded <= previous_fail;
              end
            end else begin
              in_run <= 1'b0;
            end
            previous_fail <= error_sum != '0;

            if (error_sum != '0 && in_run && run_bounded && code - run_low >= 7'(MIN_EYE_CODES)) begin
              eye_low    <= run_low;
              eye_high   <= code - 1'b1;
              target     <= 7'((8'(run_low) + 8'(code) - 8'd1) >> 1);
              after_fill <= FRAME_SEARCH;
              state      <= CODE_HOLD;
            end else if (code == 7'd127) begin
              if (pass_count == 2'(SWEEP_PASSES - 1)) begin
                state <= FAIL;
              end else begin
                pass_count    <= pass_count + 1'b1;
                target        <= '0;
                in_run        <= 1'b0;
                previous_fail <= 1'b0;
                state         <= CODE_HOLD;
              end
            end else begin
              target <= code + 1'b1;
              state  <= CODE_HOLD;
            end
          end

          // --------------------------------------------------------------------
          // Framing
          // --------------------------------------------------------------------

          FRAME_SEARCH: begin
            word_count <= '0;
            if (word_valid && checked && marker_hit) begin
              slip  <= marker_offset;
              state <= FRAME_VERIFY;
            end
          end

          FRAME_VERIFY: begin
            if (word_valid && checked) begin
              word_count <= word_count + 1'b1;
              if (marker_hit) begin
                if (word_count == 7'(MARKER_PERIOD - 1) && marker_offset == slip) begin
                  framed <= 1'b1;
                  state  <= ALIGN_WAIT;
                end else if (tries == 3'(FRAME_TRIES - 1)) begin
                  timeout_state <= state;
                  state         <= FAIL;
                end else begin
                  tries <= tries + 1'b1;
                  state <= FRAME_SEARCH;
                end
              end
            end
          end

          // --------------------------------------------------------------------
          // Lane alignment and lock
          // --------------------------------------------------------------------

          ALIGN_WAIT: begin
            if (align_fail)      state <= FAIL;
            else if (align_done) state <= LOCK_SEED;
          end

          LOCK_SEED: begin
            good_words <= '0;
            if (lane_valid && !slot_marker) begin
              reference <= seed_of(lane_word);
              state     <= LOCK_CHECK;
            end
          end

          LOCK_CHECK, LOCKED: begin
            if (lane_valid && !(mission && state == LOCKED)) begin
              if (!slot_marker) reference <= reference_next;
              if (word_good) begin
                if (state == LOCK_CHECK) good_words <= good_words + 1'b1;
                if (good_words == 8'(LOCK_WORDS - 1)) begin
                  state  <= LOCKED;
                  locked <= 1'b1;
                end
              end else begin
                if (lock_errors != 16'hFFFF) lock_errors <= lock_errors + 1'b1;
                if (state == LOCK_CHECK) state <= LOCK_SEED;
                else                     reference <= seed_of(lane_word);
              end
            end

            // mission words are not known, so only the marker slots are checked
            if (lane_valid && mission && state == LOCKED) begin
              if (slot_marker && lane_word != 16'h00FF) begin
                if (marker_errors != 16'hFFFF) marker_errors <= marker_errors + 1'b1;
                retrain_request <= 1'b1;
              end
            end
          end

          default: state <= FAIL;
        endcase
      end
    end
  end

endmodule
