* ------------------------------------------------------------------------------
* ser_latch.sp    static CMOS latch for the serialiser
* ------------------------------------------------------------------------------

.subckt ser_latch D CK CKB Q VDD VSS

* ------------------------------------------------------------------------------
* Input clocked inverter, on while CK is high
* ------------------------------------------------------------------------------

* 0.8u/1.6u stacks: D to Q about 110 ps and setup 100 ps at typical, 150 and
* 140 ps at slow, tables/delay_latch.txt (delay is nearly flat above 0.5u)
xmp_in_d   in_p   D   VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmp_in_ck  store  CKB in_p VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_in_ck  store  CK  in_n VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_in_d   in_n   D   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------

* 0.8u/1.6u: matches the table's output inverter
xmp_out    Q      store VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_out    Q      store VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------------------------
* Feedback clocked inverter, on while CK is low
* ------------------------------------------------------------------------------

* 0.3u/0.42u, under the table's Wn/2: holds store with less load on it
xmp_fb_q   fb_p   Q   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_fb_ck  store  CK  fb_p VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_fb_ck  store  CKB fb_n VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_fb_q   fb_n   Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw_store   store  VSS cparasitic c=0.5f
xw_q       Q      VSS cparasitic c=1.5f

.ends ser_latch
