* ------------------------------------------------------------------------------
* ser_mux.sp    static 2:1 mux with output buffer
* ------------------------------------------------------------------------------

.subckt ser_mux A B S SB Y VDD VSS

* ------------------------------------------------------------------------------
* Clocked inverters onto a shared node
* ------------------------------------------------------------------------------

* 0.8u/1.6u stacks: the input stage of ser_latch, tables/delay_latch.txt
xmp_a_d    a_p    A   VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmp_a_s    sum    SB  a_p VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_a_s    sum    S   a_n VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_a_d    a_n    A   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

xmp_b_d    b_p    B   VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmp_b_s    sum    S   b_p VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_b_s    sum    SB  b_n VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_b_d    b_n    B   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------

* 1.2u/2.4u: tx_drv input (6 fF, tables/delay_inv.txt) and wire at fan-out 2
xmp_y      Y      sum VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmn_y      Y      sum VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw_sum     sum    VSS cparasitic c=1f
xw_y       Y      VSS cparasitic c=2f

.ends ser_mux
