* ------------------------------------------------------------------------------
* clock_rx.sp    RX slice of the forwarded clock lane
* ------------------------------------------------------------------------------

.subckt clock_rx P N VTERM CK CKB VDD VSS

xterm  P N VTERM VSS rx_term
xrx    P N CK CKB VDD VSS clk_rx

.ends clock_rx
