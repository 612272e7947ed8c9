// ------------------------------------------------------------------------------
// lustrel_tx.sv    transmit logic for sixteen lanes
// ------------------------------------------------------------------------------

module lustrel_tx (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              ck250,

  input  logic [15:0][15:0] tx_data,
  output logic              tx_ready,

  output logic [15:0][7:0]  ser_word,

  input  logic [3:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  input  logic              reg_we,
  output logic [31:0]       reg_rdata
);

  localparam int          LANES  = 16;
  localparam logic [15:0] MARKER = 16'h00FF;

  // pattern register values
  localparam logic [1:0] TRAINING = 2'd0;
  localparam logic [1:0] MISSION  = 2'd1;
  localparam logic [1:0] BARE     = 2'd2;   // PRBS7 with no marker, for test equipment

  logic       core_rst_n;
  logic [1:0] pattern;

  reset_sync core_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(core_rst_n));

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  logic overflow, underflow, underflow_seen;

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      pattern   <= TRAINING;
      reg_rdata <= '0;
    end else begin
      if (reg_we && reg_addr == 4'h0) pattern <= reg_wdata[1:0];
      case (reg_addr)
        4'h0:    reg_rdata <= {30'd0, pattern};
        4'h1:    reg_rdata <= {30'd0, underflow_seen, overflow};
        default: reg_rdata <= '0;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Pattern, 125 MHz
  // ----------------------------------------------------------------------------

  // Slot 63 of every 64 carries the marker on every lane, and the generators
  // hold through it.
  logic [5:0]             slot;
  logic                   marker_slot;
  logic [LANES-1:0][6:0]  prbs_state, prbs_next;
  logic [LANES-1:0][15:0] prbs_word, core_word;

  assign marker_slot = slot == 6'd63 && pattern != BARE;
  assign tx_ready    = pattern == MISSION && !marker_slot;

  for (genvar i = 0; i < LANES; i++) begin : generator
    prbs7_word step (.state(prbs_state[i]), .word(prbs_word[i]), .next(prbs_next[i]));
  end

  // a different phase of the sequence on every lane
  logic [LANES-1:0][6:0] prbs_seed;
  for (genvar i = 0; i < LANES; i++) begin : seed
    assign prbs_seed[i] = 7'(7'h7F - 7 * i);
  end

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      slot       <= '0;
      prbs_state <= prbs_seed;
      core_word  <= '0;
    end else begin
      slot <= slot + 1'b1;
      if (marker_slot)             core_word <= {LANES{MARKER}};
      else if (pattern == MISSION) core_word <= tx_data;
      else                         core_word <= prbs_word;
      if (!marker_slot) prbs_state <= prbs_next;
    end
  end

  // FIFO entries hold the low bytes of all lanes below the high bytes
  logic [2*LANES-1:0][7:0] split_word;
  for (genvar i = 0; i < LANES; i++) begin : split
    assign split_word[i]         = core_word[i][7:0];
    assign split_word[LANES + i] = core_word[i][15:8];
  end

  // ----------------------------------------------------------------------------
  // Crossing to CK250
  // ----------------------------------------------------------------------------

  logic                        ser_rst_n, fifo_valid, fifo_running, second_half;
  logic [LANES*16-1:0]         fifo_word;
  logic [LANES*8-1:0]          high_bytes;

  // CK250's reset is taken from the core's synchronised one, so the only
  // reset crossing is a register-to-register path inside the block, and the
  // port's own budget in the core domain is not charged to it.
  reset_sync ser_reset (.clk(ck250), .rst_n(core_rst_n), .rst_n_sync(ser_rst_n));

  word_fifo #(.WIDTH(LANES * 16), .ADDR_BITS(3)) crossing (
    .wclk      (clk),
    .wrst_n    (core_rst_n),
    .wen       (1'b1),
    .wdata     (split_word),
    .overflow  (overflow),
    .rclk      (ck250),
    .rrst_n    (ser_rst_n),
    .ren       (fifo_running && !second_half),
    .rdata     (fifo_word),
    .rvalid    (fifo_valid),
    .running   (fifo_running),
    .underflow (underflow)
  );

  // the underflow flag is set on CK250, the overflow flag on clk
  flag_sync underflow_sync (.clk(clk), .rst_n(core_rst_n), .flag(underflow), .synced(underflow_seen));

  // ----------------------------------------------------------------------------
  // 16:8 stage
  // ----------------------------------------------------------------------------

  // Launched on the rising edge of CK250, ser8 captures on the falling edge.
  // The low byte goes first because bit 0 is sent first.
  always_ff @(posedge ck250 or negedge ser_rst_n) begin
    if (!ser_rst_n) begin
      second_half <= 1'b0;
      high_bytes  <= '0;
      ser_word    <= '0;
    end else begin
      if (fifo_running) second_half <= ~second_half;
      if (fifo_valid) begin
        high_bytes <= fifo_word[LANES*16-1:LANES*8];
        ser_word   <= fifo_word[LANES*8-1:0];
      end else begin
        ser_word   <= high_bytes;
      end
    end
  end

endmodule
