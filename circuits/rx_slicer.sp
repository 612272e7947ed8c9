* ------------------------------------------------------------------------------
* rx_slicer.sp    StrongARM slicer pair with trim DACs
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
* 2u/8u: 1.8 kohm at slow_cold, where the NMOS is off at 0.7 V, so kickback
* and the input settle on the gate inside the 500 ps reset half-cycle (about
* 50 ps with the 6u pair, twice that with 12u). The pair of slicers loads each
* line with 112 fF at typical, extracted with the 12u pair (81 fF on the
* schematic with 6u, against 108 fF with the earlier 6u/12u switches).
xmn_sp0      P       calb    gp0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sp0      P       CAL     gp0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_sn0      N       calb    gn0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sn0      N       CAL     gn0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 2u/8u: the input switch size, so the gates see the same impedance in
* calibration as through the line and kickback settles alike in both
xmn_tp0      VTERM   CAL     gp0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tp0      VTERM   calb    gp0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_tn0      VTERM   CAL     gn0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tn0      VTERM   calb    gn0     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* clock buffer
* 1.5u/3u: about 9 fF on the clock input, tables/delay_inv.txt
xmn_cb0      ckb0    CKS     VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_cb0      ckb0    CKS     VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 4u/8u: tail and four precharge gates at about FO3
xmn_ck0      ck0     ckb0    VSS     VSS  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ck0      ck0     ckb0    VDD     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* tail and input pair
* 24u: twice the pair, so the tail node stays near ground in evaluation
xmn_tail0    tail0   ck0     VSS     VSS  sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
* 12u/0.13u: with the drawn pair's wiring, 6u resolved 30 mV only at the end of
* the evaluation half-cycle at slow_cold (extracted), and the SR latch missed it
xmn_inp0     xp0     gp0     tail0   VSS  sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmn_inn0     xn0     gn0     tail0   VSS  sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* regenerative pair
* 2u: regeneration, clock to D 339 ps at typical and 505 ps at slow_cold
xmn_rp0      op0     on0     xp0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_rn0      on0     op0     xn0     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2u: matches the NMOS of the cross-coupled pair
xmp_rp0      op0     on0     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_rn0      on0     op0     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge
* 1.5u/1u: precharge complete inside the 500 ps reset half-cycle at slow_cold
xmp_pop0     op0     ck0     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_pon0     on0     ck0     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_pxp0     xp0     ck0     VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_pxn0     xn0     ck0     VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.5u: equalisers, so no residue of the last decision reaches the next one
xmp_qo0      op0     ck0     on0     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_qx0      xp0     ck0     xn0     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR latch, push-pull
* 1u/2u: at slow_cold the drawn pair resolves op about 300 ps into the 500 ps
* half-cycle, and 0.5u/1u rose only to 0.4 V before reset (extracted)
xmn_opb0     opb0    op0     VSS     VSS  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_opb0     opb0    op0     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_onb0     onb0    on0     VSS     VSS  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_onb0     onb0    on0     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.8u/1.6u: drives the output pull-ups, FO3
xmn_opd0     opd0    opb0    VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_opd0     opd0    opb0    VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_ond0     ond0    onb0    VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_ond0     ond0    onb0    VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* 2u/3u: a des8 flip-flop input and 8 fF of route on D
xmp_dup0     D0      opd0    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_ddn0     D0      onb0    VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_bup0     db0     ond0    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_bdn0     db0     opb0    VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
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
xdp0_2       tp0_2   TRIM0_2 TRIM0_4 VDD VSS sg13g2_nand2_1
xdn0_2       tn0_2   TRIM0_2 sgb0   VDD VSS sg13g2_nand2_1
xdp0_3       tp0_3   TRIM0_3 TRIM0_4 VDD VSS sg13g2_nand2_1
xdn0_3       tn0_3   TRIM0_3 sgb0   VDD VSS sg13g2_nand2_1

* trim capacitors
* Each is an NMOS gate on an output node with source and drain on its select
* line. A low select forms the channel and loads the node. TRIM0_4 high
* loads op0, which slows that side and raises the threshold.
* 0.4u/0.45u unit, binary: a 4.49 mV step and +57/-59 mV at typical, slicer
* bench on the schematic. The 2u/8u input switches weaken the trim, so the
* 0.36u unit gave only a 4.1 mV step.
xmc_p0_0     tp0_0   op0     tp0_0   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc_n0_0     tn0_0   on0     tn0_0   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc_p0_1     tp0_1   op0     tp0_1   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=2
xmc_n0_1     tn0_1   on0     tn0_1   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=2
xmc_p0_2     tp0_2   op0     tp0_2   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=4
xmc_n0_2     tn0_2   on0     tn0_2   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=4
xmc_p0_3     tp0_3   op0     tp0_3   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=8
xmc_n0_3     tn0_3   on0     tn0_3   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=8

* ------------------------------------------------------------------------------
* Slicer 1, samples on the rising edge of CKSB
* ------------------------------------------------------------------------------

* input switches
* 2u/8u: 1.8 kohm at slow_cold, where the NMOS is off at 0.7 V, so kickback
* and the input settle on the gate inside the 500 ps reset half-cycle (about
* 50 ps with the 6u pair, twice that with 12u). The pair of slicers loads each
* line with 112 fF at typical, extracted with the 12u pair (81 fF on the
* schematic with 6u, against 108 fF with the earlier 6u/12u switches).
xmn_sp1      P       calb    gp1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sp1      P       CAL     gp1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_sn1      N       calb    gn1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_sn1      N       CAL     gn1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 2u/8u: the input switch size, so the gates see the same impedance in
* calibration as through the line and kickback settles alike in both
xmn_tp1      VTERM   CAL     gp1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tp1      VTERM   calb    gp1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_tn1      VTERM   CAL     gn1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_tn1      VTERM   calb    gn1     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* clock buffer
* 1.5u/3u: about 9 fF on the clock input, tables/delay_inv.txt
xmn_cb1      ckb1    CKSB    VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_cb1      ckb1    CKSB    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 4u/8u: tail and four precharge gates at about FO3
xmn_ck1      ck1     ckb1    VSS     VSS  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ck1      ck1     ckb1    VDD     VDD  sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* tail and input pair
* 24u: twice the pair, so the tail node stays near ground in evaluation
xmn_tail1    tail1   ck1     VSS     VSS  sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
* 12u/0.13u: with the drawn pair's wiring, 6u resolved 30 mV only at the end of
* the evaluation half-cycle at slow_cold (extracted), and the SR latch missed it
xmn_inp1     xp1     gp1     tail1   VSS  sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmn_inn1     xn1     gn1     tail1   VSS  sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* regenerative pair
* 2u: regeneration, clock to D 339 ps at typical and 505 ps at slow_cold
xmn_rp1      op1     on1     xp1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_rn1      on1     op1     xn1     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2u: matches the NMOS of the cross-coupled pair
xmp_rp1      op1     on1     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_rn1      on1     op1     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge
* 1.5u/1u: precharge complete inside the 500 ps reset half-cycle at slow_cold
xmp_pop1     op1     ck1     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_pon1     on1     ck1     VDD     VDD  sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp_pxp1     xp1     ck1     VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_pxn1     xn1     ck1     VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.5u: equalisers, so no residue of the last decision reaches the next one
xmp_qo1      op1     ck1     on1     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_qx1      xp1     ck1     xn1     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR latch, push-pull
* 1u/2u: at slow_cold the drawn pair resolves op about 300 ps into the 500 ps
* half-cycle, and 0.5u/1u rose only to 0.4 V before reset (extracted)
xmn_opb1     opb1    op1     VSS     VSS  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_opb1     opb1    op1     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_onb1     onb1    on1     VSS     VSS  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_onb1     onb1    on1     VDD     VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.8u/1.6u: drives the output pull-ups, FO3
xmn_opd1     opd1    opb1    VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_opd1     opd1    opb1    VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_ond1     ond1    onb1    VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_ond1     ond1    onb1    VDD     VDD  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* 2u/3u: a des8 flip-flop input and 8 fF of route on D
xmp_dup1     D1      opd1    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_ddn1     D1      onb1    VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_bup1     db1     ond1    VDD     VDD  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_bdn1     db1     opb1    VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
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
xdp1_2       tp1_2   TRIM1_2 TRIM1_4 VDD VSS sg13g2_nand2_1
xdn1_2       tn1_2   TRIM1_2 sgb1   VDD VSS sg13g2_nand2_1
xdp1_3       tp1_3   TRIM1_3 TRIM1_4 VDD VSS sg13g2_nand2_1
xdn1_3       tn1_3   TRIM1_3 sgb1   VDD VSS sg13g2_nand2_1

* trim capacitors
* Each is an NMOS gate on an output node with source and drain on its select
* line. A low select forms the channel and loads the node. TRIM1_4 high
* loads op1, which slows that side and raises the threshold.
* 0.4u/0.45u unit, binary: a 4.49 mV step and +57/-59 mV at typical, slicer
* bench on the schematic. The 2u/8u input switches weaken the trim, so the
* 0.36u unit gave only a 4.1 mV step.
xmc_p1_0     tp1_0   op1     tp1_0   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc_n1_0     tn1_0   on1     tn1_0   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmc_p1_1     tp1_1   op1     tp1_1   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=2
xmc_n1_1     tn1_1   on1     tn1_1   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=2
xmc_p1_2     tp1_2   op1     tp1_2   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=4
xmc_n1_2     tn1_2   on1     tn1_2   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=4
xmc_p1_3     tp1_3   op1     tp1_3   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=8
xmc_n1_3     tn1_3   on1     tn1_3   VSS  sg13_lv_nmos w=0.4u l=0.45u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=8

.ends rx_slicer
