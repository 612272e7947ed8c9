`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// slicer_cal.sv    offset trim search for one slicer pair
// ------------------------------------------------------------------------------

// des8 puts D1 (slicer 1, rising edge of CKSB) on its even word bits and D0
// (slicer 0, rising edge of CKS) on its odd word bits. Pairing two des8 words
// keeps that parity, so word[1], word[3] .. word[15] are slicer 0.

// The settling wait also flushes des8, the FIFO and the pairing stage, so
// every vote is taken on decisions made at the new trim code.
module slicer_cal #(
  parameter int SETTLE_CYCLES  = 64,     // 1 to 1024
  parameter int VOTE_WORDS     = 4,      // 1 to 7
  parameter int VOTE_DECISIONS = 8,      // earliest decisions of each slicer counted in a word, 1 to 8
  parameter int TIMEOUT_CYCLES = 1024    // 1 to 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        word_valid,
  input  logic [15:0] word,
  output logic        cal,
  output logic [4:0]  trim0,
  output logic [4:0]  trim1,
  output logic        done,
  output logic        fail0,
  output logic        fail1
);

  // ----------------------------------------------------------------------------
  // Search settings
  // ----------------------------------------------------------------------------

  localparam int VOTE_HALF = VOTE_WORDS * VOTE_DECISIONS / 2;

  typedef enum logic [1:0] {IDLE, SETTLE, VOTE, DECIDE} state_t;

  state_t     state;
  logic [2:0] step;           // 4: sign, 3..0: magnitude bit under trial
  logic [9:0] timer;
  logic [2:0] words;
  logic [5:0] ones0, ones1;

  // ----------------------------------------------------------------------------
  // Decision count
  // ----------------------------------------------------------------------------

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    count_ones = '0;
    for (int i = 0; i < VOTE_DECISIONS; i++) count_ones += 4'(bits[i]);
  endfunction

  logic [7:0] slicer0_bits, slicer1_bits;
  assign slicer0_bits = {word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]};
  assign slicer1_bits = {word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};

  // A majority of ones means the threshold sits below zero and must rise.
  logic raise0, raise1;
  assign raise0 = ones0 > 6'(VOTE_HALF);
  assign raise1 = ones1 > 6'(VOTE_HALF);

  // ----------------------------------------------------------------------------
  // Successive approximation
  // ----------------------------------------------------------------------------

  // The sign is decided first at trim code zero. Each magnitude bit is then
  // set on trial and kept while the threshold still needs to move the same way.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step  <= '0;
      timer <= '0;
      words <= '0;
      ones0 <= '0;
      ones1 <= '0;
      cal   <= 1'b0;
      trim0 <= '0;
      trim1 <= '0;
      done  <= 1'b0;
      fail0 <= 1'b0;
      fail1 <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start) begin
          state <= SETTLE;
          step  <= 3'd4;
          timer <= '0;
          cal   <= 1'b1;
          trim0 <= '0;
          trim1 <= '0;
          done  <= 1'b0;
          fail0 <= 1'b0;
          fail1 <= 1'b0;
        end

        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == 10'(SETTLE_CYCLES - 1)) begin
            state <= VOTE;
            timer <= '0;
            words <= '0;
            ones0 <= '0;
            ones1 <= '0;
          end
        end

        VOTE: begin
          timer <= timer + 1'b1;
          if (word_valid) begin
            ones0 <= ones0 + 6'(count_ones(slicer0_bits));
            ones1 <= ones1 + 6'(count_ones(slicer1_bits));
            words <= words + 1'b1;
            if (words == 3'(VOTE_WORDS - 1)) state <= DECIDE;
          end else if (timer == 10'(TIMEOUT_CYCLES - 1)) begin
            // no decisions arrive, so neither trim can be trusted
            state <= IDLE;
            cal   <= 1'b0;
            done  <= 1'b1;
            fail0 <= 1'b1;
            fail1 <= 1'b1;
          end
        end

        DECIDE: begin
          if (step == 3'd4) begin
            trim0[4] <= raise0;
            trim1[4] <= raise1;
          end else if (raise0 != trim0[4]) begin
            trim0[step[1:0]] <= 1'b0;
          end
          if (step != 3'd4 && raise1 != trim1[4]) trim1[step[1:0]] <= 1'b0;

          if (step == 3'd0) begin
            state <= IDLE;
            cal   <= 1'b0;
            done  <= 1'b1;
            // a kept trial at full scale means the offset lies beyond the range
            fail0 <= trim0[3:0] == 4'hF && raise0 == trim0[4];
            fail1 <= trim1[3:0] == 4'hF && raise1 == trim1[4];
          end else begin
            step  <= step - 1'b1;
            trim0[step == 3'd4 ? 2'd3 : step[1:0] - 1'b1] <= 1'b1;
            trim1[step == 3'd4 ? 2'd3 : step[1:0] - 1'b1] <= 1'b1;
            state <= SETTLE;
            timer <= '0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
