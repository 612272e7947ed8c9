* ------------------------------------------------------------------------------
* clock_tx.sp    TX slice of the forwarded clock lane
* ------------------------------------------------------------------------------

* The clock passes the same final mux pair and driver as the data, with the mux
* inputs tied to 1 and 0, so that TX delay tracks between clock and data.

.subckt clock_tx CK1G CK1GB P N VDD VSS

* ties
xtie_hi  one  VDD VSS sg13g2_tiehi
xtie_lo  zero VDD VSS sg13g2_tielo

* final mux pair and driver
xmux     one  zero CK1G CK1GB d  VDD VSS ser_mux
xmuxb    zero one  CK1G CK1GB db VDD VSS ser_mux
xdrv     d    db   P    N        VDD VSS tx_drv

.ends clock_tx
