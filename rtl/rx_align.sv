// ------------------------------------------------------------------------------
// rx_align.sv    lane deskew on the marker and the common slot count
// ------------------------------------------------------------------------------

// The markers of all lanes leave the TX in one slot, so after framing they
// differ here only by lane skew, des8 start-up and FIFO latency, which must
// stay under eight words. The capture starts on the first marker after a
// quiet spell, so that it never begins inside the spread of one marker slot.

module rx_align #(
  parameter int LANES = 16
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic [LANES-1:0]            active,
  input  logic [LANES-1:0]            framed,
  input  logic [LANES-1:0]            marker_early,
  input  logic [LANES-1:0]            marker_late,
  output logic [LANES-1:0][2:0]       deskew,
  output logic                        align_done,
  output logic                        align_fail,
  output logic                        slot_marker
);

  localparam int QUIET_CYCLES  = 16;
  localparam int SPREAD_LIMIT  = 8;
  localparam int SYNC_LIMIT    = 128;

  typedef enum logic [2:0] {WAIT, QUIET, CAPTURE, SYNC, DONE, FAIL} state_t;

  state_t               state;
  logic [9:0]           timer;
  logic [3:0]           spread;
  logic [5:0]           slot;
  logic [LANES-1:0]     seen;
  logic [LANES-1:0][2:0] offset;

  // ----------------------------------------------------------------------------
  // Deskew from the captured offsets
  // ----------------------------------------------------------------------------

  // The latest offset is found by value, because a compare per lane in turn
  // made a chain of sixteen stages that took 17 ns at the slow corner.
  logic [7:0] offset_seen;
  logic [2:0] latest;
  always_comb begin
    for (int value = 0; value < 8; value++) begin
      offset_seen[value] = 1'b0;
      for (int i = 0; i < LANES; i++)
        offset_seen[value] |= active[i] && offset[i] == 3'(value);
    end
    latest = '0;
    for (int value = 1; value < 8; value++)
      if (offset_seen[value]) latest = 3'(value);
  end

  logic any_early, any_late;
  assign any_early = |(marker_early & active);
  assign any_late  = |(marker_late & active);

  assign align_done  = state == DONE;
  assign align_fail  = state == FAIL;
  assign slot_marker = state == DONE && slot == '0;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= WAIT;
      timer  <= '0;
      spread <= '0;
      slot   <= '0;
      seen   <= '0;
      offset <= '0;
      deskew <= '0;
    end else if (start) begin
      state  <= WAIT;
      timer  <= '0;
      seen   <= '0;
      offset <= '0;
      deskew <= '0;
    end else begin
      slot <= slot + 1'b1;
      case (state)
        WAIT: begin
          timer <= '0;
          if (active != '0 && (framed & active) == active) state <= QUIET;
        end

        QUIET: begin
          timer <= timer + 1'b1;
          if (any_early) timer <= '0;
          if (timer == 10'(QUIET_CYCLES)) begin
            state  <= CAPTURE;
            spread <= '0;
          end
        end

        CAPTURE: begin
          if (any_early || spread != '0) spread <= spread + 1'b1;
          for (int i = 0; i < LANES; i++)
            if (marker_early[i] && active[i] && !seen[i]) begin
              seen[i]   <= 1'b1;
              offset[i] <= spread[2:0];
            end
          if ((seen & active) == active) begin
            state <= SYNC;
            timer <= '0;
          end else if (spread == 4'(SPREAD_LIMIT)) begin
            state <= FAIL;
          end
        end

        // Markers already in the delay lines are ignored for a few cycles
        // while the new deskew settles.
        SYNC: begin
          timer <= timer + 1'b1;
          if (timer == '0)
            for (int i = 0; i < LANES; i++) deskew[i] <= latest - offset[i];
          if (timer > 10'(SPREAD_LIMIT) && any_late) begin
            state <= DONE;
            slot  <= 6'd1;
          end else if (timer == 10'(SYNC_LIMIT)) begin
            state <= FAIL;
          end
        end

        DONE, FAIL: ;
        default: state <= FAIL;
      endcase
    end
  end

endmodule
