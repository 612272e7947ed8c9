* ------------------------------------------------------------------------------
* tx_drv.sp    capacitive pre-emphasis line driver
* ------------------------------------------------------------------------------

.subckt tx_drv D DB P N VDD VSS

* ------------------------------------------------------------------------------
* Pre-driver
* ------------------------------------------------------------------------------

* 1u/2u: fan-out 4 into the 24 fF final gate, 54 ps at typical, tables/delay_inv.txt
xmn_pre_p  pre_p   D       VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xmp_pre_p  pre_p   D       VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xmn_pre_n  pre_n   DB      VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xmp_pre_n  pre_n   DB      VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* ------------------------------------------------------------------------------
* Final inverters
* ------------------------------------------------------------------------------

* 4u/8u: about 90 fF through C_s is fan-out 4, slew 104 ps at typical,
* tables/delay_inv.txt. Width mainly buys DC level through on-resistance
* (eye 162, 173, 183 mV at 3u, 4u, 6u on the driver bench, typical).
xmn_out_p  drive_p pre_p   VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmp_out_p  drive_p pre_p   VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_out_n  drive_n pre_n   VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmp_out_n  drive_n pre_n   VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ------------------------------------------------------------------------------
* Series network
* ------------------------------------------------------------------------------

* 1.0k: 965 ohm body plus two 17.5 ohm contact heads, k = 0.088 with R_t
xrs_p      drive_p P       VSS rppd w=2u l=7.47u
xrs_n      drive_n N       VSS rppd w=2u l=7.47u

* 93f (62 um^2): R_s*C_s = 93 ps against R_t*C_rx = 101 ps, with C_rx the
* 1.01 pF far-end load per wire in differential mode. Halving or doubling C_s
* moves the typical eye by 2 %, so the smaller value is kept for power.
xcs_p      P       drive_p cap_cmim w=7.82u l=7.82u
xcs_n      N       drive_n cap_cmim w=7.82u l=7.82u

* The bottom plates face the inverters, so their substrate load stays off the
* line. cap_cmim leaves it to extraction, hence the Metal5 plate estimate here.
xbp_p      drive_p VSS     cparasitic c=1.3f
xbp_n      drive_n VSS     cparasitic c=1.3f

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Pre-driver to final gates
xw_pre_p   pre_p   VSS     cparasitic c=2f
xw_pre_n   pre_n   VSS     cparasitic c=2f

* Inverter to C_s and R_s
xw_drive_p drive_p VSS     cparasitic c=3f
xw_drive_n drive_n VSS     cparasitic c=3f

* Top plate to pad
xw_p       P       VSS     cparasitic c=5f
xw_n       N       VSS     cparasitic c=5f

.ends tx_drv
