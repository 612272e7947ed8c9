* ------------------------------------------------------------------------------
* dly_sc.sp    switched-capacitor clock delay line, 7-bit
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit tap
* ------------------------------------------------------------------------------

* Every code bit is built from this one tap. The top bit takes two of them on
* each node, so that the 63 to 64 carry compares like with like.

.subckt dly_sc_tap NODE EN ENB VDD VSS
* 0.4u: switch RC of a few ps, small against the stage delay
xmn     NODE   EN     plate  VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
* 0.4u: passes the high level, so a switched-on plate has a DC path to the node
xmp     NODE   ENB    plate  VDD  sg13_lv_pmos  w=0.4u   l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
* 2.0 fF: the plate swings the full rail, and 127 units span about 1000 ps at
* fast and 2240 ps at slow
xc      plate  VSS    cap_cmim  w=1.15u  l=1.15u
* 0.15u: parks the plate at VSS while the tap is off, so it never floats
xmk     plate  ENB    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
.ends dly_sc_tap

* Two unit taps in parallel, written with m=2 so that ngspice evaluates each
* device once. Both plates sit on one node, which is exact because the two
* taps are identical. A single double-width tap left the 63 to 64 step 9 ps
* short of an LSB, so the unit sizes stay.

.subckt dly_sc_tap2 NODE EN ENB VDD VSS
* 0.4u, m=2: two unit switches
xmn     NODE   EN     plate  VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u  m=2
* 0.4u, m=2: two unit high-level switches
xmp     NODE   ENB    plate  VDD  sg13_lv_pmos  w=0.4u   l=0.13u  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u  m=2
* 2.0 fF each: two unit plates
xc1     plate  VSS    cap_cmim  w=1.15u  l=1.15u
xc2     plate  VSS    cap_cmim  w=1.15u  l=1.15u
* 0.15u, m=2: two unit parking switches
xmk     plate  ENB    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  m=2
.ends dly_sc_tap2

* ------------------------------------------------------------------------------
* Stage, both phases
* ------------------------------------------------------------------------------

.subckt dly_sc_stage INA INB OUTA OUTB E6 E6B E5 E5B EX EXB VDD VSS
* 0.75u/1.5u: full-swing taps need a stronger stage to pass 500 ps pulses at
* slow with every tap on, and 2:1 keeps rise and fall alike at ss
xmna    OUTA   INA    VSS    VSS  sg13_lv_nmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
xmpa    OUTA   INA    VDD    VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xmnb    OUTB   INB    VSS    VSS  sg13_lv_nmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
xmpb    OUTB   INB    VDD    VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u

* code taps
xt6a    OUTA   E6     E6B    VDD  VSS    dly_sc_tap2
xt5a    OUTA   E5     E5B    VDD  VSS    dly_sc_tap
xtxa    OUTA   EX     EXB    VDD  VSS    dly_sc_tap
xt6b    OUTB   E6     E6B    VDD  VSS    dly_sc_tap2
xt5b    OUTB   E5     E5B    VDD  VSS    dly_sc_tap
xtxb    OUTB   EX     EXB    VDD  VSS    dly_sc_tap

* hop to the next stage
xcwa    OUTA   VSS    cparasitic  c=1f
xcwb    OUTB   VSS    cparasitic  c=1f
.ends dly_sc_stage

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------

.subckt dly_sc CKI CKIB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CKO CKOB VDD VSS

* code buffers
* 1u/2u: each line also drives the PMOS gates of its transmission gates
xmnc0b  enb0   CODE0  VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc0b  enb0   CODE0  VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc0   en0    enb0   VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc0   en0    enb0   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc1b  enb1   CODE1  VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc1b  enb1   CODE1  VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc1   en1    enb1   VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc1   en1    enb1   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc2b  enb2   CODE2  VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc2b  enb2   CODE2  VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc2   en2    enb2   VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc2   en2    enb2   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc3b  enb3   CODE3  VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc3b  enb3   CODE3  VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc3   en3    enb3   VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc3   en3    enb3   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc4b  enb4   CODE4  VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc4b  enb4   CODE4  VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
xmnc4   en4    enb4   VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xmpc4   en4    enb4   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
* 1.5u/3u: bit 5 lines reach 64 taps
xmnc5b  enb5   CODE5  VSS    VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ad=0.51p   as=0.51p   pd=3.68u   ps=3.68u
xmpc5b  enb5   CODE5  VDD    VDD  sg13_lv_pmos  w=3u     l=0.13u  ad=1.02p   as=1.02p   pd=6.68u   ps=6.68u
xmnc5   en5    enb5   VSS    VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ad=0.51p   as=0.51p   pd=3.68u   ps=3.68u
xmpc5   en5    enb5   VDD    VDD  sg13_lv_pmos  w=3u     l=0.13u  ad=1.02p   as=1.02p   pd=6.68u   ps=6.68u
* 3u/6u: bit 6 lines reach 128 taps. With 0.5u/0.75u the lines took
* nanoseconds to settle at slow, and a delay measured soon after a write
* came out up to 90 ps short
xmnc6b  enb6   CODE6  VSS    VSS  sg13_lv_nmos  w=3u     l=0.13u  ad=1.02p   as=1.02p   pd=6.68u   ps=6.68u
xmpc6b  enb6   CODE6  VDD    VDD  sg13_lv_pmos  w=6u     l=0.13u  ad=2.04p   as=2.04p   pd=12.68u  ps=12.68u
xmnc6   en6    enb6   VSS    VSS  sg13_lv_nmos  w=3u     l=0.13u  ad=1.02p   as=1.02p   pd=6.68u   ps=6.68u
xmpc6   en6    enb6   VDD    VDD  sg13_lv_pmos  w=6u     l=0.13u  ad=2.04p   as=2.04p   pd=12.68u  ps=12.68u
* code lines along both chains
xcwe0   en0     VSS    cparasitic  c=8f
xcwe1   en1     VSS    cparasitic  c=8f
xcwe2   en2     VSS    cparasitic  c=8f
xcwe3   en3     VSS    cparasitic  c=8f
xcwe4   en4     VSS    cparasitic  c=8f
xcwe5   en5     VSS    cparasitic  c=20f
xcwe6   en6     VSS    cparasitic  c=20f

* input inverters
* 0.5u/0.75u: small load on the shared clk_rx spine
xmnia   a0     CKI    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmpia   a0     CKI    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
xmnib   b0     CKIB   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmpib   b0     CKIB   VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
xcwia   a0     VSS    cparasitic  c=1f
xcwib   b0     VSS    cparasitic  c=1f

* Each of the 32 nodes carries two top-bit taps, one bit-5 tap and one tap of
* a lower bit. The lower bits go to pairs of adjacent stages, pair p taking
* the bit of its lowest set bit (bit 4 on odd pairs, bit 3 on pairs 2 mod 4,
* and so on), so every bit sits on as many odd as even nodes. A tap on an odd
* node adds about 7% less delay than one on an even node, and with bit 4 on
* odd nodes alone the 47 to 48 step went negative. Stage 32 has its lower tap
* tied off, so every node sees the same fixed load. Spreading the load keeps
* each node's added delay near 70 ps at slow and the clock pulse intact.

xs1     a0   b0   a1   b1   en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs2     a1   b1   a2   b2   en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs3     a2   b2   a3   b3   en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs4     a3   b3   a4   b4   en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs5     a4   b4   a5   b5   en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs6     a5   b5   a6   b6   en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs7     a6   b6   a7   b7   en6  enb6  en5  enb5  en2  enb2  VDD  VSS  dly_sc_stage
xs8     a7   b7   a8   b8   en6  enb6  en5  enb5  en2  enb2  VDD  VSS  dly_sc_stage
xs9     a8   b8   a9   b9   en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs10    a9   b9   a10  b10  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs11    a10  b10  a11  b11  en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs12    a11  b11  a12  b12  en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs13    a12  b12  a13  b13  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs14    a13  b13  a14  b14  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs15    a14  b14  a15  b15  en6  enb6  en5  enb5  en1  enb1  VDD  VSS  dly_sc_stage
xs16    a15  b15  a16  b16  en6  enb6  en5  enb5  en1  enb1  VDD  VSS  dly_sc_stage
xs17    a16  b16  a17  b17  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs18    a17  b17  a18  b18  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs19    a18  b18  a19  b19  en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs20    a19  b19  a20  b20  en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs21    a20  b20  a21  b21  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs22    a21  b21  a22  b22  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs23    a22  b22  a23  b23  en6  enb6  en5  enb5  en2  enb2  VDD  VSS  dly_sc_stage
xs24    a23  b23  a24  b24  en6  enb6  en5  enb5  en2  enb2  VDD  VSS  dly_sc_stage
xs25    a24  b24  a25  b25  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs26    a25  b25  a26  b26  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs27    a26  b26  a27  b27  en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs28    a27  b27  a28  b28  en6  enb6  en5  enb5  en3  enb3  VDD  VSS  dly_sc_stage
xs29    a28  b28  a29  b29  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs30    a29  b29  a30  b30  en6  enb6  en5  enb5  en4  enb4  VDD  VSS  dly_sc_stage
xs31    a30  b30  a31  b31  en6  enb6  en5  enb5  en0  enb0  VDD  VSS  dly_sc_stage
xs32    a31  b31  a32  b32  en6  enb6  en5  enb5  VSS  VDD   VDD  VSS  dly_sc_stage

* output drivers
* 2u/3u: rx_slicer clock input and its wire, about 20 fF
xmnoa   CKO    a32    VSS    VSS  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xmpoa   CKO    a32    VDD    VDD  sg13_lv_pmos  w=3u     l=0.13u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
xmnob   CKOB   b32    VSS    VSS  sg13_lv_nmos  w=2u     l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xmpob   CKOB   b32    VDD    VDD  sg13_lv_pmos  w=3u     l=0.13u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
* 0.5u/0.75u: weak cross-coupling holds CKO and CKOB in antiphase
xmnxa   CKO    CKOB   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmpxa   CKO    CKOB   VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
xmnxb   CKOB   CKO    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmpxb   CKOB   CKO    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
* driver to slicer clock pins
xcwoa   CKO    VSS    cparasitic  c=5f
xcwob   CKOB   VSS    cparasitic  c=5f

.ends dly_sc
