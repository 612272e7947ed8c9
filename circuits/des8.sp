* ------------------------------------------------------------------------------
* des8.sp    1:8 deserialiser with word clock
* ------------------------------------------------------------------------------

.subckt des8 D0 D1 CKS CKSB RSTB W0 W1 W2 W3 W4 W5 W6 W7 CKW VDD VSS

* ------------------------------------------------------------------------------
* Input registers, 1 GHz
* ------------------------------------------------------------------------------

* Both slicer outputs are taken a full cycle after their own sampling edge,
* then D1 moves to the CKS edge through a half-cycle path from a flip-flop.
xin_a    D0    CKS   RSTB a0    a0n   VDD VSS des_dff
xin_b1   D1    CKSB  RSTB b1    b1n   VDD VSS des_dff
xin_b    b1    CKS   RSTB b0    b0n   VDD VSS des_dff

* previous pair
xpr_a    a0    CKS   RSTB a1    a1n   VDD VSS des_dff
xpr_b    b0    CKS   RSTB b2    b2n   VDD VSS des_dff

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------

* Both dividers run from CKSB, so the 500 MHz and word clocks rise halfway
* through the 1 GHz data cycle. The divide-by-4 stage is clocked by the
* falling edge of the divide-by-2 output.
xdiv2    q2n   CKSB  RSTB q2    q2n   VDD VSS des_dff
xdiv4    q4n   q2n   RSTB q4    q4n   VDD VSS des_dff

* 0.5u/1u: one gate load on the divider output
xmn_ck500b   ck500b  q2      VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ck500b   ck500b  q2      VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_wckb     wckb    q4      VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_wckb     wckb    q4      VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ckwb     ckwb    q4n     VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ckwb     ckwb    q4n     VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u/4u: eight clock pins and wire, FO4 53 ps, tables/delay_inv.txt
xmn_ck500    ck500   ck500b  VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_ck500    ck500   ck500b  VDD     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_wck      wck     wckb    VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_wck      wck     wckb    VDD     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2u/4u: the word clock leaves the block as CKW
xmn_ckw      CKW     ckwb    VSS     VSS  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_ckw      CKW     ckwb    VDD     VDD  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Demultiplexer by 2, 500 MHz
* ------------------------------------------------------------------------------

* m0 to m3 hold four bits in order of arrival
xm0      b2    ck500 RSTB m0    m0n   VDD VSS des_dff
xm1      a1    ck500 RSTB m1    m1n   VDD VSS des_dff
xm2      b0    ck500 RSTB m2    m2n   VDD VSS des_dff
xm3      a0    ck500 RSTB m3    m3n   VDD VSS des_dff

* previous four bits
xp0      m0    ck500 RSTB p0    p0n   VDD VSS des_dff
xp1      m1    ck500 RSTB p1    p1n   VDD VSS des_dff
xp2      m2    ck500 RSTB p2    p2n   VDD VSS des_dff
xp3      m3    ck500 RSTB p3    p3n   VDD VSS des_dff

* ------------------------------------------------------------------------------
* Word register, 250 MHz
* ------------------------------------------------------------------------------

* The word changes on the rising edge of wck, which is the falling edge of CKW.
xw0      p0    wck   RSTB W0    w0n   VDD VSS des_dff
xw1      p1    wck   RSTB W1    w1n   VDD VSS des_dff
xw2      p2    wck   RSTB W2    w2n   VDD VSS des_dff
xw3      p3    wck   RSTB W3    w3n   VDD VSS des_dff
xw4      m0    wck   RSTB W4    w4n   VDD VSS des_dff
xw5      m1    wck   RSTB W5    w5n   VDD VSS des_dff
xw6      m2    wck   RSTB W6    w6n   VDD VSS des_dff
xw7      m3    wck   RSTB W7    w7n   VDD VSS des_dff

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* clock routes along the register row
xw_cks       CKS     VSS     cparasitic c=6f
xw_cksb      CKSB    VSS     cparasitic c=3f
xw_ck500     ck500   VSS     cparasitic c=12f
xw_wck       wck     VSS     cparasitic c=14f
xw_ckw       CKW     VSS     cparasitic c=5f
xw_ck500b    ck500b  VSS     cparasitic c=1f
xw_wckb      wckb    VSS     cparasitic c=1f
xw_ckwb      ckwb    VSS     cparasitic c=1f
xw_q2n       q2n     VSS     cparasitic c=1.5f
xw_q4        q4      VSS     cparasitic c=1f
xw_q4n       q4n     VSS     cparasitic c=1f

* data routes between neighbouring flip-flops
xw_a0        a0      VSS     cparasitic c=2f
xw_b0        b0      VSS     cparasitic c=2f
xw_a1        a1      VSS     cparasitic c=2f
xw_b2        b2      VSS     cparasitic c=2f
xw_b1        b1      VSS     cparasitic c=1f
xw_m0        m0      VSS     cparasitic c=2f
xw_p0        p0      VSS     cparasitic c=2f
xw_m1        m1      VSS     cparasitic c=2f
xw_p1        p1      VSS     cparasitic c=2f
xw_m2        m2      VSS     cparasitic c=2f
xw_p2        p2      VSS     cparasitic c=2f
xw_m3        m3      VSS     cparasitic c=2f
xw_p3        p3      VSS     cparasitic c=2f

.ends des8
