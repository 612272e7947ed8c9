// ------------------------------------------------------------------------------
// prbs7_word.sv    sixteen PRBS7 bits per step, x^7 + x^6 + 1
// ------------------------------------------------------------------------------

// The state holds the last seven bits sent, the most recent in bit 0, and
// word[0] is the first bit of the next sixteen. Bit n of the stream is bit
// n-6 xor bit n-7, worked out in three slices of whole vectors.

module prbs7_word (
  input  logic [6:0]  state,
  output logic [15:0] word,
  output logic [6:0]  next
);

  logic [6:0] history;
  logic [5:0] first, second;
  logic [3:0] third;

  assign history = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
  assign first   = history[6:1] ^ history[5:0];
  assign second  = first ^ {first[4:0], history[6]};
  assign third   = second[3:0] ^ {second[2:0], first[5]};

  assign word = {third, second, first};
  assign next = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

endmodule
