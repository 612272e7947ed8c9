* ------------------------------------------------------------------------------
* ser8.sp    8:1 static-latch serialiser tree
* ------------------------------------------------------------------------------

.subckt ser8 D0 D1 D2 D3 D4 D5 D6 D7 CK250 CK250B CK500 CK500B CK1G CK1GB Y YB VDD VSS

* ------------------------------------------------------------------------------
* Local clock buffers
* ------------------------------------------------------------------------------

* 0.5u/1u input stage: 3 fF on the slice route, tables/delay_inv.txt
* 2u/4u: 20 latches, 4 muxes and wire on each CK250 phase, about 90 fF
xmp_ck250_in     ck250_inv    CK250        VDD       VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck250_in     ck250_inv    CK250        VSS       VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck250_local  ck250_local  ck250_inv    VDD       VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_ck250_local  ck250_local  ck250_inv    VSS       VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_ck250b_in    ck250b_inv   CK250B       VDD       VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck250b_in    ck250b_inv   CK250B       VSS       VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck250b_local ck250b_local ck250b_inv   VDD       VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_ck250b_local ck250b_local ck250b_inv   VSS       VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 1u/2u: 6 latches, 2 muxes and wire on each CK500 phase, about 35 fF
xmp_ck500_in     ck500_inv    CK500        VDD       VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck500_in     ck500_inv    CK500        VSS       VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck500_local  ck500_local  ck500_inv    VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ck500_local  ck500_local  ck500_inv    VSS       VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_ck500b_in    ck500b_inv   CK500B       VDD       VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck500b_in    ck500b_inv   CK500B       VSS       VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck500b_local ck500b_local ck500b_inv   VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ck500b_local ck500b_local ck500b_inv   VSS       VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 1u/2u: 3 latches, the output muxes and wire on each CK1G phase, about 25 fF
xmp_ck1g_in      ck1g_inv     CK1G         VDD       VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck1g_in      ck1g_inv     CK1G         VSS       VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck1g_local   ck1g_local   ck1g_inv     VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ck1g_local   ck1g_local   ck1g_inv     VSS       VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_ck1gb_in     ck1gb_inv    CK1GB        VDD       VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ck1gb_in     ck1gb_inv    CK1GB        VSS       VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck1gb_local  ck1gb_local  ck1gb_inv    VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ck1gb_local  ck1gb_local  ck1gb_inv    VSS       VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Word capture on the falling edge of CK250
* ------------------------------------------------------------------------------

xcap0_m          D0           ck250_local  ck250b_local cap0_m       VDD VSS ser_latch
xcap0_s          cap0_m       ck250b_local ck250_local  cap0         VDD VSS ser_latch
xcap1_m          D1           ck250_local  ck250b_local cap1_m       VDD VSS ser_latch
xcap1_s          cap1_m       ck250b_local ck250_local  cap1         VDD VSS ser_latch
xcap2_m          D2           ck250_local  ck250b_local cap2_m       VDD VSS ser_latch
xcap2_s          cap2_m       ck250b_local ck250_local  cap2         VDD VSS ser_latch
xcap3_m          D3           ck250_local  ck250b_local cap3_m       VDD VSS ser_latch
xcap3_s          cap3_m       ck250b_local ck250_local  cap3         VDD VSS ser_latch
xcap4_m          D4           ck250_local  ck250b_local cap4_m       VDD VSS ser_latch
xcap4_s          cap4_m       ck250b_local ck250_local  cap4         VDD VSS ser_latch
xcap5_m          D5           ck250_local  ck250b_local cap5_m       VDD VSS ser_latch
xcap5_s          cap5_m       ck250b_local ck250_local  cap5         VDD VSS ser_latch
xcap6_m          D6           ck250_local  ck250b_local cap6_m       VDD VSS ser_latch
xcap6_s          cap6_m       ck250b_local ck250_local  cap6         VDD VSS ser_latch
xcap7_m          D7           ck250_local  ck250b_local cap7_m       VDD VSS ser_latch
xcap7_s          cap7_m       ck250b_local ck250_local  cap7         VDD VSS ser_latch

* ------------------------------------------------------------------------------
* 8:4 stage, 250 MHz
* ------------------------------------------------------------------------------

* the capture slaves are the retiming latches of the A inputs
xs1_b04          cap4         ck250_local  ck250b_local s1_b04       VDD VSS ser_latch
xs1_b26          cap6         ck250_local  ck250b_local s1_b26       VDD VSS ser_latch
xs1_b15          cap5         ck250_local  ck250b_local s1_b15       VDD VSS ser_latch
xs1_b37          cap7         ck250_local  ck250b_local s1_b37       VDD VSS ser_latch
xs1_mux04        cap0         s1_b04       ck250_local  ck250b_local s1_04        VDD VSS ser_mux
xs1_mux26        cap2         s1_b26       ck250_local  ck250b_local s1_26        VDD VSS ser_mux
xs1_mux15        cap1         s1_b15       ck250_local  ck250b_local s1_15        VDD VSS ser_mux
xs1_mux37        cap3         s1_b37       ck250_local  ck250b_local s1_37        VDD VSS ser_mux

* ------------------------------------------------------------------------------
* 4:2 stage, 500 MHz
* ------------------------------------------------------------------------------

* inputs move with CK250, on the falling edge of CK500, and are taken on its rising edge
xs2_a0246        s1_04        ck500b_local ck500_local  s2_a0246     VDD VSS ser_latch
xs2_m0246        s1_26        ck500b_local ck500_local  s2_m0246     VDD VSS ser_latch
xs2_b0246        s2_m0246     ck500_local  ck500b_local s2_b0246     VDD VSS ser_latch
xs2_mux0246      s2_a0246     s2_b0246     ck500_local  ck500b_local s2_0246      VDD VSS ser_mux

xs2_a1357        s1_15        ck500b_local ck500_local  s2_a1357     VDD VSS ser_latch
xs2_m1357        s1_37        ck500b_local ck500_local  s2_m1357     VDD VSS ser_latch
xs2_b1357        s2_m1357     ck500_local  ck500b_local s2_b1357     VDD VSS ser_latch
xs2_mux1357      s2_a1357     s2_b1357     ck500_local  ck500b_local s2_1357      VDD VSS ser_mux

* ------------------------------------------------------------------------------
* 2:1 stage, 1 GHz
* ------------------------------------------------------------------------------

* Inputs move one tx_div delay and one mux after a CK1G rising edge and are
* taken on the next one, so the tx_div delay comes out of this setup time.
xs3_a            s2_0246      ck1gb_local  ck1g_local   s3_a         VDD VSS ser_latch
xs3_m            s2_1357      ck1gb_local  ck1g_local   s3_m         VDD VSS ser_latch
xs3_b            s3_m         ck1g_local   ck1gb_local  s3_b         VDD VSS ser_latch

* 0.6u/1.2u: complement inputs for YB, settled a half period before use
xmp_s3_an        s3_an        s3_a         VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_s3_an        s3_an        s3_a         VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_s3_bn        s3_bn        s3_b         VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_s3_bn        s3_bn        s3_b         VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* two matched muxes keep Y and YB aligned to the CK1G edges
xs3_mux          s3_a         s3_b         ck1g_local   ck1gb_local  Y            VDD VSS ser_mux
xs3_muxb         s3_an        s3_bn        ck1g_local   ck1gb_local  YB           VDD VSS ser_mux

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* between the two stages of each clock buffer
xw_ck250_inv     ck250_inv    VSS cparasitic c=1f
xw_ck250b_inv    ck250b_inv   VSS cparasitic c=1f
xw_ck500_inv     ck500_inv    VSS cparasitic c=1f
xw_ck500b_inv    ck500b_inv   VSS cparasitic c=1f
xw_ck1g_inv      ck1g_inv     VSS cparasitic c=1f
xw_ck1gb_inv     ck1gb_inv    VSS cparasitic c=1f

* local clock nets along the tree
xw_ck250_local   ck250_local  VSS cparasitic c=12f
xw_ck250b_local  ck250b_local VSS cparasitic c=12f
xw_ck500_local   ck500_local  VSS cparasitic c=6f
xw_ck500b_local  ck500b_local VSS cparasitic c=6f
xw_ck1g_local    ck1g_local   VSS cparasitic c=4f
xw_ck1gb_local   ck1gb_local  VSS cparasitic c=4f

* data nets between stages
xw_cap0_m        cap0_m       VSS cparasitic c=1f
xw_cap1_m        cap1_m       VSS cparasitic c=1f
xw_cap2_m        cap2_m       VSS cparasitic c=1f
xw_cap3_m        cap3_m       VSS cparasitic c=1f
xw_cap4_m        cap4_m       VSS cparasitic c=1f
xw_cap5_m        cap5_m       VSS cparasitic c=1f
xw_cap6_m        cap6_m       VSS cparasitic c=1f
xw_cap7_m        cap7_m       VSS cparasitic c=1f
xw_cap0          cap0         VSS cparasitic c=1f
xw_cap1          cap1         VSS cparasitic c=1f
xw_cap2          cap2         VSS cparasitic c=1f
xw_cap3          cap3         VSS cparasitic c=1f
xw_cap4          cap4         VSS cparasitic c=1f
xw_cap5          cap5         VSS cparasitic c=1f
xw_cap6          cap6         VSS cparasitic c=1f
xw_cap7          cap7         VSS cparasitic c=1f
xw_s1_b04        s1_b04       VSS cparasitic c=1f
xw_s1_b26        s1_b26       VSS cparasitic c=1f
xw_s1_b15        s1_b15       VSS cparasitic c=1f
xw_s1_b37        s1_b37       VSS cparasitic c=1f
xw_s1_04         s1_04        VSS cparasitic c=1f
xw_s1_26         s1_26        VSS cparasitic c=1f
xw_s1_15         s1_15        VSS cparasitic c=1f
xw_s1_37         s1_37        VSS cparasitic c=1f
xw_s2_a0246      s2_a0246     VSS cparasitic c=1f
xw_s2_m0246      s2_m0246     VSS cparasitic c=1f
xw_s2_b0246      s2_b0246     VSS cparasitic c=1f
xw_s2_a1357      s2_a1357     VSS cparasitic c=1f
xw_s2_m1357      s2_m1357     VSS cparasitic c=1f
xw_s2_b1357      s2_b1357     VSS cparasitic c=1f
xw_s2_0246       s2_0246      VSS cparasitic c=1f
xw_s2_1357       s2_1357      VSS cparasitic c=1f
xw_s3_a          s3_a         VSS cparasitic c=1f
xw_s3_m          s3_m         VSS cparasitic c=1f
xw_s3_b          s3_b         VSS cparasitic c=1f
xw_s3_an         s3_an        VSS cparasitic c=1f
xw_s3_bn         s3_bn        VSS cparasitic c=1f

* output pair to tx_drv
xw_y             Y            VSS cparasitic c=3f
xw_yb            YB           VSS cparasitic c=3f

.ends ser8
