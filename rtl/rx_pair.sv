// ------------------------------------------------------------------------------
// rx_pair.sv    des8 byte pairing in the CKW domain
// ------------------------------------------------------------------------------

// des8 changes its word 220 to 260 ps after the falling edge of CKW, so the
// word is taken on the rising edge with half a period of margin. The first
// byte after reset is the earlier one and goes to the low half.

module rx_pair (
  input  logic        ckw,
  input  logic        rst_n,
  input  logic [7:0]  w,
  output logic        wen,
  output logic [15:0] wdata
);

  logic       second;
  logic [7:0] first_byte;

  always_ff @(posedge ckw or negedge rst_n) begin
    if (!rst_n) begin
      second     <= 1'b0;
      first_byte <= '0;
      wen        <= 1'b0;
      wdata      <= '0;
    end else begin
      second <= ~second;
      wen    <= second;
      if (second) wdata      <= {w, first_byte};
      else        first_byte <= w;
    end
  end

endmodule
