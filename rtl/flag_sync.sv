// ------------------------------------------------------------------------------
// flag_sync.sv    two-flop synchroniser for a slow flag
// ------------------------------------------------------------------------------

module flag_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic flag,
  output logic synced
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stages <= '0;
    else        stages <= {stages[0], flag};

  assign synced = stages[1];

endmodule
