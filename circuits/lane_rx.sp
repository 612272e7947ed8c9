* ------------------------------------------------------------------------------
* lane_rx.sp    RX slice of one data lane
* ------------------------------------------------------------------------------

* The slicer, delay line and deserialiser draw from their own supply pins,
* joined on the die rail by the bench, so that each block's current can be
* measured.

.subckt lane_rx P N VTERM CK CKB
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ CAL RSTB W0 W1 W2 W3 W4 W5 W6 W7 CKW VDD_SLC VDD_DLY VDD_DES VSS

xterm  P N VTERM VSS rx_term
xdly   CK CKB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 cks cksb VDD_DLY VSS dly_sc
xslc   P N VTERM cks cksb TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+      TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 CAL d0 d1 VDD_SLC VSS rx_slicer
xdes   d0 d1 cks cksb RSTB W0 W1 W2 W3 W4 W5 W6 W7 CKW VDD_DES VSS des8

.ends lane_rx
