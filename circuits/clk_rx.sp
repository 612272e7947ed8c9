* ------------------------------------------------------------------------------
* clk_rx.sp    forwarded clock receiver, CML to CMOS
* ------------------------------------------------------------------------------

.subckt clk_rx P N CK CKB VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 13.8k: about 45 uA into the mirror at typical, tracks the rppd loads
xrb     VDD    nbias  VSS    rppd  w=0.5u  l=26.3u
* 2u/0.5u: long mirror reference, 1:6 to each tail
xmb     nbias  nbias  VSS    VSS   sg13_lv_nmos  w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
* bias line to both tails
xcwb    nbias  VSS    cparasitic  c=5f

* ------------------------------------------------------------------------------
* Stage 1, input pair at VTERM
* ------------------------------------------------------------------------------

* 16u: low Vgs keeps the tail out of deep triode at slow_cold with 0.70 V in
xm1     on1    P      t1     VSS   sg13_lv_nmos  w=16u  l=0.13u  ad=5.44p  as=5.44p  pd=32.68u  ps=32.68u
xm2     op1    N      t1     VSS   sg13_lv_nmos  w=16u  l=0.13u  ad=5.44p  as=5.44p  pd=32.68u  ps=32.68u
* 12u/0.5u: 270 uA tail at typical
xm5     t1     nbias  VSS    VSS   sg13_lv_nmos  w=12u  l=0.5u  ad=4.08p  as=4.08p  pd=24.68u  ps=24.68u
* 2.0k: 0.54 V single-ended swing, gain about 4 with the 16u pair
xrl1    VDD    op1    VSS    rppd  w=1u    l=7.4u
xrl2    VDD    on1    VSS    rppd  w=1u    l=7.4u
* stage 1 to stage 2
xcw1    op1    VSS    cparasitic  c=4f
xcw2    on1    VSS    cparasitic  c=4f
* tail node
xcw3    t1     VSS    cparasitic  c=2f

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* 8u: input common mode near 0.93 V leaves headroom, so half the stage 1 width
xm3     on2    op1    t2     VSS   sg13_lv_nmos  w=8u   l=0.13u  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xm4     op2    on1    t2     VSS   sg13_lv_nmos  w=8u   l=0.13u  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
* 12u/0.5u: same tail current as stage 1
xm6     t2     nbias  VSS    VSS   sg13_lv_nmos  w=12u  l=0.5u  ad=4.08p  as=4.08p  pd=24.68u  ps=24.68u
* 2.0k: limits at about 0.54 V per side for the coupling caps
xrl3    VDD    op2    VSS    rppd  w=1u    l=7.4u
xrl4    VDD    on2    VSS    rppd  w=1u    l=7.4u
* stage 2 to coupling caps
xcw4    op2    VSS    cparasitic  c=4f
xcw5    on2    VSS    cparasitic  c=4f
xcw6    t2     VSS    cparasitic  c=2f

* ------------------------------------------------------------------------------
* AC coupling and self-biased inverters
* ------------------------------------------------------------------------------

* The CML common mode moves with corner while the inverter threshold moves
* differently. Each side is AC-coupled and biased at its own threshold by a
* feedback rppd, so the crossing stays at the middle of the swing.

* 100 fF: 2 ns settling with the feedback rppd, high-pass corner near 80 MHz
xcc1    ca     on2    cap_cmim  w=8.16u  l=8.16u
xcc2    cb     op2    cap_cmim  w=8.16u  l=8.16u
* 20k: feedback bias, large against the 1 GHz source impedance
xrf1    ca     sa     VSS    rppd  w=0.5u  l=38.2u
xrf2    cb     sb     VSS    rppd  w=0.5u  l=38.2u
* 1u/2u: small input load on the coupling cap
xmi1n   sa     ca     VSS    VSS   sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmi1p   sa     ca     VDD    VDD   sg13_lv_pmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xmi2n   sb     cb     VSS    VSS   sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmi2p   sb     cb     VDD    VDD   sg13_lv_pmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xcw7    ca     VSS    cparasitic  c=2f
xcw8    cb     VSS    cparasitic  c=2f
xcw9    sa     VSS    cparasitic  c=2f
xcw10   sb     VSS    cparasitic  c=2f

* ------------------------------------------------------------------------------
* CMOS drivers
* ------------------------------------------------------------------------------

* 2u/4u: fan-out 2 from the self-biased stage
xmd1n   da     sa     VSS    VSS   sg13_lv_nmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xmd1p   da     sa     VDD    VDD   sg13_lv_pmos  w=4u   l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xmd2n   db     sb     VSS    VSS   sg13_lv_nmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xmd2p   db     sb     VDD    VDD   sg13_lv_pmos  w=4u   l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
* 0.5u/1u: weak cross-coupling pulls da and db into antiphase
xmx1n   da     db     VSS    VSS   sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmx1p   da     db     VDD    VDD   sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmx2n   db     da     VSS    VSS   sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmx2p   db     da     VDD    VDD   sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xcw11   da     VSS    cparasitic  c=3f
xcw12   db     VSS    cparasitic  c=3f

* 6u/12u: 250 fF clock spine per output in about 60 ps
xmo1n   CK     da     VSS    VSS   sg13_lv_nmos  w=6u   l=0.13u  ad=2.04p  as=2.04p  pd=12.68u  ps=12.68u
xmo1p   CK     da     VDD    VDD   sg13_lv_pmos  w=12u  l=0.13u  ad=4.08p  as=4.08p  pd=24.68u  ps=24.68u
xmo2n   CKB    db     VSS    VSS   sg13_lv_nmos  w=6u   l=0.13u  ad=2.04p  as=2.04p  pd=12.68u  ps=12.68u
xmo2p   CKB    db     VDD    VDD   sg13_lv_pmos  w=12u  l=0.13u  ad=4.08p  as=4.08p  pd=24.68u  ps=24.68u
* driver to spine tap
xcw13   CK     VSS    cparasitic  c=5f
xcw14   CKB    VSS    cparasitic  c=5f

.ends clk_rx
