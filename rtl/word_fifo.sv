// ------------------------------------------------------------------------------
// word_fifo.sv    dual-clock word FIFO with Gray pointers
// ------------------------------------------------------------------------------

// Reading starts once the FIFO is half full and then follows ren on every
// cycle. Both clocks run at the same word rate, so the fill level only moves
// with the phase between them, and half the depth is kept either side.

module word_fifo #(
  parameter int WIDTH     = 16,
  parameter int ADDR_BITS = 3
) (
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic             wen,
  input  logic [WIDTH-1:0] wdata,
  output logic             overflow,

  input  logic             rclk,
  input  logic             rrst_n,
  input  logic             ren,
  output logic [WIDTH-1:0] rdata,
  output logic             rvalid,
  output logic             running,
  output logic             underflow
);

  localparam int DEPTH = 1 << ADDR_BITS;

  typedef logic [ADDR_BITS:0] pointer_t;

  function automatic pointer_t to_gray(input pointer_t binary);
    return binary ^ (binary >> 1);
  endfunction


  logic [WIDTH-1:0] memory [DEPTH];
  pointer_t write_bin, write_gray, read_bin, read_gray;
  pointer_t write_gray_r1, write_gray_r2, read_gray_w1, read_gray_w2;

  // ----------------------------------------------------------------------------
  // Write side
  // ----------------------------------------------------------------------------

  // synchronised pointers back to binary, bit i is the parity of gray[top:i]
  pointer_t read_bin_w, write_bin_r;
  for (genvar i = 0; i <= ADDR_BITS; i++) begin : to_binary
    assign read_bin_w[i]  = ^read_gray_w2[ADDR_BITS:i];
    assign write_bin_r[i] = ^write_gray_r2[ADDR_BITS:i];
  end

  pointer_t write_level;
  assign write_level = write_bin - read_bin_w;

  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      write_bin    <= '0;
      write_gray   <= '0;
      read_gray_w1 <= '0;
      read_gray_w2 <= '0;
      overflow     <= 1'b0;
      for (int i = 0; i < DEPTH; i++) memory[i] <= '0;
    end else begin
      read_gray_w1 <= read_gray;
      read_gray_w2 <= read_gray_w1;
      if (wen) begin
        if (write_level == pointer_t'(DEPTH)) begin
          overflow <= 1'b1;
        end else begin
          memory[write_bin[ADDR_BITS-1:0]] <= wdata;
          write_bin  <= write_bin + 1'b1;
          write_gray <= to_gray(write_bin + 1'b1);
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Read side
  // ----------------------------------------------------------------------------

  pointer_t read_level;
  assign read_level = write_bin_r - read_bin;

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      read_bin      <= '0;
      read_gray     <= '0;
      write_gray_r1 <= '0;
      write_gray_r2 <= '0;
      running       <= 1'b0;
      rvalid        <= 1'b0;
      rdata         <= '0;
      underflow     <= 1'b0;
    end else begin
      write_gray_r1 <= write_gray;
      write_gray_r2 <= write_gray_r1;
      rvalid        <= 1'b0;
      if (!running) begin
        running <= read_level >= pointer_t'(DEPTH / 2);
      end else if (ren) begin
        if (read_level == '0) begin
          underflow <= 1'b1;
        end else begin
          rdata     <= memory[read_bin[ADDR_BITS-1:0]];
          rvalid    <= 1'b1;
          read_bin  <= read_bin + 1'b1;
          read_gray <= to_gray(read_bin + 1'b1);
        end
      end
    end
  end

endmodule
