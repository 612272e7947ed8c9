* ------------------------------------------------------------------------------
* rx_slicer.sp    double-tail slicer pair with trim DACs
* ------------------------------------------------------------------------------

.subckt rx_slicer P N VTERM CKS CKSB
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ CAL D0 D1 VDD VSS

* ------------------------------------------------------------------------------
* Calibration control
* ------------------------------------------------------------------------------

* kit inverter: CAL is static
xcalb        calb    CAL     VDD     VSS  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Slicer 0, samples on the rising edge of CKS
* ------------------------------------------------------------------------------

* input switches
* 2u/8u: 1.8 kohm at slow_cold, where the NMOS is off at 0.7 V. The gate
* follows the line with a time constant of about 90 ps on the schematic and
* 180 ps on the extracted pair at slow_cold, kept for the line load
xmn_sp0      P       calb    gp0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sp0      P       CAL     gp0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmn_sn0      N       calb    gn0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sn0      N       CAL     gn0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
* 2u/8u: the input switch size, so the gates see the same impedance in
* calibration as through the line and kickback settles alike in both
xmn_tp0      VTERM   CAL     gp0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tp0      VTERM   calb    gp0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmn_tn0      VTERM   CAL     gn0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tn0      VTERM   calb    gn0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* clock buffer
* 1.5u/3u: about 9 fF on the clock input, tables/delay_inv.txt
xmn_cb0      ckb0    CKS     VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_cb0      ckb0    CKS     VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 4u/8u: first-stage tail and three precharge gates at about FO3
xmn_ck0      ck0     ckb0    VSS     VSS  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ck0      ck0     ckb0    VDD     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
* 1.5u/3u: second-stage tail, one gate after ck
xmn_cn0      ckn0    ck0     VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_cn0      ckn0    ck0     VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* first stage, integrating
* 12u: twice the pair, so the tail node stays near ground in evaluation
xmn_tail0    tail0   ck0     VSS     VSS  sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.7u ps=24.7u
* 6u/0.13u: a 10u pair on a 20u tail did not narrow the dead band at
* slow_cold on the extracted pair, where wiring adds 18 fF to dp and dn, and
* would load the line more
xmn_inp0     dp0     gp0     tail0   VSS  sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xmn_inn0     dn0     gn0     tail0   VSS  sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u
* 1.5u: dp and dn back within 2 mV of VDD by the next edge on the
* schematic, 12 to 16 mV on the extracted pair at slow_cold
xmp_pdp0     dp0     ck0     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_pdn0     dn0     ck0     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.5u: equaliser, so no residue of the last decision reaches the next one
xmp_qd0      dp0     ck0     dn0     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* second stage, regenerative
* The pair's inputs sit near 0.7 V, a little above the NMOS threshold at
* slow_cold, so the first stage only integrates and this latch regenerates
* from the full supply. Its tail follows ck one gate later, so it draws no
* current through za and zb before dp and dn fall, and it keeps regenerating
* while dp and dn precharge. Driven from ckb, one gate ahead of ck, the dead
* band at slow_cold was about twice as wide (extracted).
* 12u: tail, 10 mV resolved 255 ps after ck at slow_cold against 325 ps with
* 6u (schematic with estimated wiring)
xmp_tl20     ts0     ckn0    VDD     VDD  sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.7u ps=24.7u
* 4u/2u: 5u/2.5u with an 8u pair gained 5 ps at slow_cold, and 2u/1u on a
* 4u tail lost about 100 ps (schematic with estimated wiring)
xmp_ra0      ra0     rb0     ts0     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_rb0      rb0     ra0     ts0     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_ra0      ra0     rb0     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_rb0      rb0     ra0     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 3u: holds ra and rb low in reset and releases the faster side first
xmn_za0      ra0     dp0     VSS     VSS  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_zb0      rb0     dn0     VSS     VSS  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* output latch, push-pull
* 0.8u/1.6u: drives the output pull-ups, FO3
xmn_opd0     opd0    ra0     VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_opd0     opd0    ra0     VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_ond0     ond0    rb0     VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_ond0     ond0    rb0     VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* 2u/3u: a des8 flip-flop input and 8 fF of route on D
xmp_dup0     D0      opd0    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_ddn0     D0      rb0     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_bup0     db0     ond0    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_bdn0     db0     ra0     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.3u/0.3u: keeper, overridden by the drivers
xmn_kd0      D0      db0     VSS     VSS  sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_kd0      D0      db0     VDD     VDD  sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_kb0      db0     D0      VSS     VSS  sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_kb0      db0     D0      VDD     VDD  sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* trim decode
* kit gates: the code is static, and a select line is low only while its
* bit and the matching sign are set
xsg0         sgb0    TRIM0_4 VDD  VSS  sg13g2_inv_1
xdp0_0       tp0_0   TRIM0_0 TRIM0_4 VDD VSS sg13g2_nand2_1
xdn0_0       tn0_0   TRIM0_0 sgb0   VDD VSS sg13g2_nand2_1
xdp0_1       tp0_1   TRIM0_1 TRIM0_4 VDD VSS sg13g2_nand2_1
xdn0_1       tn0_1   TRIM0_1 sgb0   VDD VSS sg13g2_nand2_1
* The larger bits need a stiff select line: the channel charge of the trim
* gates leaves through it while dp falls, and behind one nand2_1 code 15
* moved the threshold by 20 mV at slow_cold against 26 mV with four times
* the pull-down (extracted). Bit 3 has two nand2_2 in parallel and bit 2
* one, so every unit sees about the same drive.
xdp0_2       tp0_2   TRIM0_2 TRIM0_4 VDD VSS sg13g2_nand2_2
xdn0_2       tn0_2   TRIM0_2 sgb0   VDD VSS sg13g2_nand2_2
xdp0_3a      tp0_3   TRIM0_3 TRIM0_4 VDD VSS sg13g2_nand2_2
xdn0_3a      tn0_3   TRIM0_3 sgb0   VDD VSS sg13g2_nand2_2
xdp0_3b      tp0_3   TRIM0_3 TRIM0_4 VDD VSS sg13g2_nand2_2
xdn0_3b      tn0_3   TRIM0_3 sgb0   VDD VSS sg13g2_nand2_2

* trim capacitors
* Each is an NMOS gate on a first-stage output with source and drain on its
* select line. A low select forms the channel and loads the node. TRIM0_4
* high loads dp0, which slows that side and raises the threshold.
* 0.45u/0.45u unit, binary: +26.5/-29.2 mV at slow_cold and +47.8/-49.7 mV
* at typical on the extracted pair (slicer bench)
xmc_p0_0     tp0_0   dp0     tp0_0   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmc_n0_0     tn0_0   dn0     tn0_0   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmc_p0_1     tp0_1   dp0     tp0_1   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=2
xmc_n0_1     tn0_1   dn0     tn0_1   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=2
xmc_p0_2     tp0_2   dp0     tp0_2   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=4
xmc_n0_2     tn0_2   dn0     tn0_2   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=4
xmc_p0_3     tp0_3   dp0     tp0_3   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=8
xmc_n0_3     tn0_3   dn0     tn0_3   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=8

* ------------------------------------------------------------------------------
* Slicer 1, samples on the rising edge of CKSB
* ------------------------------------------------------------------------------

* input switches
* 2u/8u: 1.8 kohm at slow_cold, where the NMOS is off at 0.7 V. The gate
* follows the line with a time constant of about 90 ps on the schematic and
* 180 ps on the extracted pair at slow_cold, kept for the line load
xmn_sp1      P       calb    gp1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sp1      P       CAL     gp1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmn_sn1      N       calb    gn1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sn1      N       CAL     gn1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
* 2u/8u: the input switch size, so the gates see the same impedance in
* calibration as through the line and kickback settles alike in both
xmn_tp1      VTERM   CAL     gp1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tp1      VTERM   calb    gp1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmn_tn1      VTERM   CAL     gn1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tn1      VTERM   calb    gn1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* clock buffer
* 1.5u/3u: about 9 fF on the clock input, tables/delay_inv.txt
xmn_cb1      ckb1    CKSB    VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_cb1      ckb1    CKSB    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 4u/8u: first-stage tail and three precharge gates at about FO3
xmn_ck1      ck1     ckb1    VSS     VSS  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ck1      ck1     ckb1    VDD     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
* 1.5u/3u: second-stage tail, one gate after ck
xmn_cn1      ckn1    ck1     VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_cn1      ckn1    ck1     VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* first stage, integrating
* 12u: twice the pair, so the tail node stays near ground in evaluation
xmn_tail1    tail1   ck1     VSS     VSS  sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.7u ps=24.7u
* 6u/0.13u: a 10u pair on a 20u tail did not narrow the dead band at
* slow_cold on the extracted pair, where wiring adds 18 fF to dp and dn, and
* would load the line more
xmn_inp1     dp1     gp1     tail1   VSS  sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u
xmn_inn1     dn1     gn1     tail1   VSS  sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u
* 1.5u: dp and dn back within 2 mV of VDD by the next edge on the
* schematic, 12 to 16 mV on the extracted pair at slow_cold
xmp_pdp1     dp1     ck1     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_pdn1     dn1     ck1     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.5u: equaliser, so no residue of the last decision reaches the next one
xmp_qd1      dp1     ck1     dn1     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* second stage, regenerative
* The pair's inputs sit near 0.7 V, a little above the NMOS threshold at
* slow_cold, so the first stage only integrates and this latch regenerates
* from the full supply. Its tail follows ck one gate later, so it draws no
* current through za and zb before dp and dn fall, and it keeps regenerating
* while dp and dn precharge. Driven from ckb, one gate ahead of ck, the dead
* band at slow_cold was about twice as wide (extracted).
* 12u: tail, 10 mV resolved 255 ps after ck at slow_cold against 325 ps with
* 6u (schematic with estimated wiring)
xmp_tl21     ts1     ckn1    VDD     VDD  sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.7u ps=24.7u
* 4u/2u: 5u/2.5u with an 8u pair gained 5 ps at slow_cold, and 2u/1u on a
* 4u tail lost about 100 ps (schematic with estimated wiring)
xmp_ra1      ra1     rb1     ts1     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_rb1      rb1     ra1     ts1     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_ra1      ra1     rb1     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_rb1      rb1     ra1     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 3u: holds ra and rb low in reset and releases the faster side first
xmn_za1      ra1     dp1     VSS     VSS  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_zb1      rb1     dn1     VSS     VSS  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* output latch, push-pull
* 0.8u/1.6u: drives the output pull-ups, FO3
xmn_opd1     opd1    ra1     VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_opd1     opd1    ra1     VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_ond1     ond1    rb1     VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_ond1     ond1    rb1     VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* 2u/3u: a des8 flip-flop input and 8 fF of route on D
xmp_dup1     D1      opd1    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_ddn1     D1      rb1     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_bup1     db1     ond1    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_bdn1     db1     ra1     VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.3u/0.3u: keeper, overridden by the drivers
xmn_kd1      D1      db1     VSS     VSS  sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_kd1      D1      db1     VDD     VDD  sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_kb1      db1     D1      VSS     VSS  sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_kb1      db1     D1      VDD     VDD  sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* trim decode
* kit gates: the code is static, and a select line is low only while its
* bit and the matching sign are set
xsg1         sgb1    TRIM1_4 VDD  VSS  sg13g2_inv_1
xdp1_0       tp1_0   TRIM1_0 TRIM1_4 VDD VSS sg13g2_nand2_1
xdn1_0       tn1_0   TRIM1_0 sgb1   VDD VSS sg13g2_nand2_1
xdp1_1       tp1_1   TRIM1_1 TRIM1_4 VDD VSS sg13g2_nand2_1
xdn1_1       tn1_1   TRIM1_1 sgb1   VDD VSS sg13g2_nand2_1
* The larger bits need a stiff select line: the channel charge of the trim
* gates leaves through it while dp falls, and behind one nand2_1 code 15
* moved the threshold by 20 mV at slow_cold against 26 mV with four times
* the pull-down (extracted). Bit 3 has two nand2_2 in parallel and bit 2
* one, so every unit sees about the same drive.
xdp1_2       tp1_2   TRIM1_2 TRIM1_4 VDD VSS sg13g2_nand2_2
xdn1_2       tn1_2   TRIM1_2 sgb1   VDD VSS sg13g2_nand2_2
xdp1_3a      tp1_3   TRIM1_3 TRIM1_4 VDD VSS sg13g2_nand2_2
xdn1_3a      tn1_3   TRIM1_3 sgb1   VDD VSS sg13g2_nand2_2
xdp1_3b      tp1_3   TRIM1_3 TRIM1_4 VDD VSS sg13g2_nand2_2
xdn1_3b      tn1_3   TRIM1_3 sgb1   VDD VSS sg13g2_nand2_2

* trim capacitors
* Each is an NMOS gate on a first-stage output with source and drain on its
* select line. A low select forms the channel and loads the node. TRIM1_4
* high loads dp1, which slows that side and raises the threshold.
* 0.45u/0.45u unit, binary: +26.5/-29.2 mV at slow_cold and +47.8/-49.7 mV
* at typical on the extracted pair (slicer bench)
xmc_p1_0     tp1_0   dp1     tp1_0   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmc_n1_0     tn1_0   dn1     tn1_0   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmc_p1_1     tp1_1   dp1     tp1_1   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=2
xmc_n1_1     tn1_1   dn1     tn1_1   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=2
xmc_p1_2     tp1_2   dp1     tp1_2   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=4
xmc_n1_2     tn1_2   dn1     tn1_2   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=4
xmc_p1_3     tp1_3   dp1     tp1_3   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=8
xmc_n1_3     tn1_3   dn1     tn1_3   VSS  sg13_lv_nmos w=0.45u l=0.45u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=8
.ends rx_slicer
