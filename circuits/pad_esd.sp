* ------------------------------------------------------------------------------
* pad_esd.sp    signal pad with kit ESD diodes
* ------------------------------------------------------------------------------

.subckt pad_esd PAD VDD VSS

* ESD pair, 52 fF at 0.7 V
xesd_vdd   VDD PAD VSS diodevdd_2kv
xesd_vss   VDD PAD VSS diodevss_2kv

* The kit bondpad model is empty, so the pad metal is an estimate that brings
* the total to 150 fF at the typical corner.
xw_pad     PAD VSS     cparasitic c=98f

.ends pad_esd
