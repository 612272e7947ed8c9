* ------------------------------------------------------------------------------
* clk_rx.sp    forwarded clock receiver, CML to CMOS
* ------------------------------------------------------------------------------

.subckt clk_rx P N CK CKB VDD VSS

* Every transistor wider than 2.5 um is drawn in fingers, because the kit's
* model of one wide finger is slow.

* ------------------------------------------------------------------------------
* Supply filter
* ------------------------------------------------------------------------------

* Every stage, CML included, is fed from vf. With only the CMOS part filtered,
* the CML common mode stayed on the raw rail while the inverter trip points
* followed vf, and the 125 MHz tone became duty-cycle error.

* 10 ohm: about 20 mV of drop at 2 mA
xrs     VDD    vf     VSS    rppd  w=48u   l=1.6u
* 4000 um2 of gate: about 50 pF, 0.5 ns with the 10 ohm
xmcf    VSS    vf     VSS    VSS   sg13_lv_nmos  w=10u  l=2u    ng=4   m=200  ad=1.90p  as=2.65p  pd=11.52u  ps=17.12u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 13.8k: about 45 uA into the mirror at typical, tracks the rppd loads
xrb     vf     nbias  VSS    rppd  w=0.5u  l=26.3u
* 2u/0.5u: long mirror reference, one finger of each tail
xmb     nbias  nbias  VSS    VSS   sg13_lv_nmos  w=2u   l=0.5u          ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
* bias line to both tails
xcwb    nbias  VSS    cparasitic  c=5f

* ------------------------------------------------------------------------------
* Stage 1, input pair at VTERM
* ------------------------------------------------------------------------------

* 16u: low Vgs keeps the tail out of deep triode at slow_cold with 0.70 V in
xm1     on1    P      t1     VSS   sg13_lv_nmos  w=16u  l=0.13u  ng=8   ad=3.04p  as=3.64p  pd=19.04u  ps=23.64u
xm2     op1    N      t1     VSS   sg13_lv_nmos  w=16u  l=0.13u  ng=8   ad=3.04p  as=3.64p  pd=19.04u  ps=23.64u
* 18u/0.5u: nine fingers of the reference, about 320 uA at typical
xm5     t1     nbias  VSS    VSS   sg13_lv_nmos  w=18u  l=0.5u   ng=9   ad=3.72p  as=3.72p  pd=23.72u  ps=23.72u
* 2.0k: 0.63 V single-ended swing when fully switched, gain about 3
xrl1    vf     op1    VSS    rppd  w=1u    l=7.4u
xrl2    vf     on1    VSS    rppd  w=1u    l=7.4u
* stage 1 to stage 2
xcw1    op1    VSS    cparasitic  c=4f
xcw2    on1    VSS    cparasitic  c=4f
* tail node
xcw3    t1     VSS    cparasitic  c=2f

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* 8u: input common mode near 0.93 V leaves headroom, so half the stage 1 width
xm3     on2    op1    t2     VSS   sg13_lv_nmos  w=8u   l=0.13u  ng=4   ad=1.52p  as=2.12p  pd=9.52u   ps=14.12u
xm4     op2    on1    t2     VSS   sg13_lv_nmos  w=8u   l=0.13u  ng=4   ad=1.52p  as=2.12p  pd=9.52u   ps=14.12u
* 18u/0.5u: same tail current as stage 1
xm6     t2     nbias  VSS    VSS   sg13_lv_nmos  w=18u  l=0.5u   ng=9   ad=3.72p  as=3.72p  pd=23.72u  ps=23.72u
* 2.0k: at most 0.63 V per side into the coupling caps
xrl3    vf     op2    VSS    rppd  w=1u    l=7.4u
xrl4    vf     on2    VSS    rppd  w=1u    l=7.4u
* stage 2 to coupling caps
xcw4    op2    VSS    cparasitic  c=4f
xcw5    on2    VSS    cparasitic  c=4f
xcw6    t2     VSS    cparasitic  c=2f

* ------------------------------------------------------------------------------
* AC coupling and self-biased inverters
* ------------------------------------------------------------------------------

* The CML common mode moves with corner while the inverter threshold moves
* differently. Each side is AC-coupled and biased at its own threshold by a
* feedback rppd, so the crossing stays at the middle of the swing. Nothing
* couples the two sides, so neither can latch when the rail moves.

* The inverter's gain divides the feedback rppd, so the small-signal high-pass
* corner is 0.3 to 0.45 GHz. A longer rppd settled too slowly from power-up.

* 100 fF: settles in about 2 ns with the feedback rppd
xcc1    ca     on2    cap_cmim  w=8.16u  l=8.16u
xcc2    cb     op2    cap_cmim  w=8.16u  l=8.16u
* 20k: feedback bias, large against the 1 GHz source impedance
xrf1    ca     sa     VSS    rppd  w=0.5u  l=38.2u
xrf2    cb     sb     VSS    rppd  w=0.5u  l=38.2u
* 8u/12.5u: gain at 1 GHz near Vtn + |Vtp| on a 1.09 V rail at ss, -40 C
xmi1n   sa     ca     VSS    VSS   sg13_lv_nmos  w=8u     l=0.13u  ng=4   ad=1.52p  as=2.12p  pd=9.52u   ps=14.12u
xmi1p   sa     ca     vf     vf    sg13_lv_pmos  w=12.5u  l=0.13u  ng=5   ad=2.75p  as=2.75p  pd=17.2u   ps=17.2u
xmi2n   sb     cb     VSS    VSS   sg13_lv_nmos  w=8u     l=0.13u  ng=4   ad=1.52p  as=2.12p  pd=9.52u   ps=14.12u
xmi2p   sb     cb     vf     vf    sg13_lv_pmos  w=12.5u  l=0.13u  ng=5   ad=2.75p  as=2.75p  pd=17.2u   ps=17.2u
xcw7    ca     VSS    cparasitic  c=2f
xcw8    cb     VSS    cparasitic  c=2f
xcw9    sa     VSS    cparasitic  c=2f
xcw10   sb     VSS    cparasitic  c=2f

* ------------------------------------------------------------------------------
* CMOS drivers
* ------------------------------------------------------------------------------

* The predriver's PMOS width sets the duty cycle between the sf and fs
* corners, where the driver's rise and fall delays part the most.

* 5u/12u: fan-out of about 3 into the driver
xmd1n   da     sa     VSS    VSS   sg13_lv_nmos  w=5u     l=0.13u  ng=2   ad=0.95p  as=1.7p   pd=5.76u   ps=11.36u
xmd1p   da     sa     vf     vf    sg13_lv_pmos  w=12u    l=0.13u  ng=5   ad=2.64p  as=2.64p  pd=16.6u   ps=16.6u
xmd2n   db     sb     VSS    VSS   sg13_lv_nmos  w=5u     l=0.13u  ng=2   ad=0.95p  as=1.7p   pd=5.76u   ps=11.36u
xmd2p   db     sb     vf     vf    sg13_lv_pmos  w=12u    l=0.13u  ng=5   ad=2.64p  as=2.64p  pd=16.6u   ps=16.6u
xcw11   da     VSS    cparasitic  c=3f
xcw12   db     VSS    cparasitic  c=3f

* 16u/40u: 255 fF of spine and dly_sc inputs per output, short edges at sf
xmo1n   CK     da     VSS    VSS   sg13_lv_nmos  w=16u    l=0.13u  ng=8   ad=3.04p  as=3.64p  pd=19.04u  ps=23.64u
xmo1p   CK     da     vf     vf    sg13_lv_pmos  w=40u    l=0.13u  ng=16  ad=7.6p   as=8.35p  pd=46.08u  ps=51.68u
xmo2n   CKB    db     VSS    VSS   sg13_lv_nmos  w=16u    l=0.13u  ng=8   ad=3.04p  as=3.64p  pd=19.04u  ps=23.64u
xmo2p   CKB    db     vf     vf    sg13_lv_pmos  w=40u    l=0.13u  ng=16  ad=7.6p   as=8.35p  pd=46.08u  ps=51.68u
* driver to spine tap
xcw13   CK     VSS    cparasitic  c=5f
xcw14   CKB    VSS    cparasitic  c=5f

.ends clk_rx
