`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// train_tb.sv    train sixteen lanes on a lane table
// ------------------------------------------------------------------------------

module train_tb;

  harness h ();

  initial begin
    bit          finished;
    logic [31:0] status, failed, lock;
    int          trained, fail;

    h.tx_rst_n = 1'b0;
    h.rx_rst_n = 1'b0;
    #50.0;
    h.tx_rst_n = 1'b1;
    h.rx_rst_n = 1'b1;
    #100.0;

    // training starts by itself after reset
    h.wait_trained(400.0, finished);
    h.rx_read(8'h02, lock);
    h.rx_read(8'h03, failed);
    trained = 0;
    for (int i = 0; i < 16; i++) begin
      h.rx_read(8'h10 + 8'(i), status);
      fail = (failed[i] ? 1 : 0) + (failed[16 + i] || !lock[i] ? 2 : 0);
      if (lock[i]) trained++;
      $display("lane %0d code %0d trim0 %0d trim1 %0d fail %0d", i, status[11:5], status[16:12], status[21:17], fail);
    end
    $display("trained lanes %0d", trained);
    $finish;
  end

endmodule
