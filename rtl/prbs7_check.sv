// ------------------------------------------------------------------------------
// prbs7_check.sv    self-synchronising PRBS7 check and marker search
// ------------------------------------------------------------------------------

// Works on unframed words. The word under check is the second newest, so the
// marker search can see sixteen bits past it. Bits within 22 bits after the
// start of a marker break the recurrence and are left out of the count,
// because the generator holds while the marker is sent.

module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        valid,
  input  logic [15:0] word,
  output logic        checked,        // errors and marker_hit are valid
  output logic [4:0]  errors,         // unmasked error bits of the word
  output logic        marker_hit,     // a marker starts in the word
  output logic [3:0]  marker_offset,  // its first bit
  output logic [31:0] window          // {newest, word under check}
);

  logic [15:0] newest, under_check, older, oldest;
  logic [2:0]  filled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {newest, under_check, older, oldest} <= '0;
      filled <= '0;
    end else if (clear) begin
      filled <= '0;
    end else if (valid) begin
      {newest, under_check, older, oldest} <= {word, newest, under_check, older};
      if (filled != 3'd4) filled <= filled + 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Marker positions
  // ----------------------------------------------------------------------------

  // Bit k of start is set where eight ones are followed by eight zeros.
  logic [63:0] bits, ones2, ones4, ones8, zeros2, zeros4, zeros8, start;

  always_comb begin
    bits   = {newest, under_check, older, oldest};
    ones2  = bits  & (bits  >> 1);
    ones4  = ones2 & (ones2 >> 2);
    ones8  = ones4 & (ones4 >> 4);
    zeros2 = ~bits & (~bits >> 1);
    zeros4 = zeros2 & (zeros2 >> 2);
    zeros8 = zeros4 & (zeros4 >> 4);
    start  = ones8 & (zeros8 >> 8);
  end

  // ----------------------------------------------------------------------------
  // Error bits
  // ----------------------------------------------------------------------------

  logic [15:0] error_bits;
  logic        masked;

  assign error_bits = bits[47:32] ^ bits[41:26] ^ bits[40:25];
  assign masked     = |start[47:10];

  // first marker start in the word, by isolating the lowest set bit
  logic [15:0] starts, lowest;
  assign starts        = start[47:32];
  assign lowest        = starts & (~starts + 16'd1);
  assign marker_offset = {|(lowest & 16'hFF00), |(lowest & 16'hF0F0), |(lowest & 16'hCCCC), |(lowest & 16'hAAAA)};

  assign checked    = filled == 3'd4;
  assign errors     = masked ? 5'd0 : 5'($countones(error_bits));
  assign marker_hit = |start[47:32];
  assign window     = {newest, under_check};

endmodule
