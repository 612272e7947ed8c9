Lustrel clk_rx duty cycle and edges under amplitude, rail steps and ripple
* ------------------------------------------------------------------------------
* clkrx.sp    clk_rx duty cycle, edges and delay
* ------------------------------------------------------------------------------

* The figures are taken by benches/clkrx.py from the files written here. Its
* SETTLE, STEP_SPAN, WINDOW, RAIL_STEP and RIPPLE must match the values below.

.param swing  = 150
.param step   = 0
.param ripple = 0
.param tone   = 125e6
.param settle = 6n
.param edge   = 50p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The rail step and the tone sit in series between the bench supply and the
* RX rail, so clk_rx and its dly_sc see exactly the stated disturbance.
vsup    vsup   0      {vdd}
vstep   vmid   vsup   PWL(0 0  {settle} 0  {settle + edge} {step})
vtone   vrail  vmid   SIN(0 {ripple / 2} {tone} {settle} 0)
vclkrx  vrail  vdd    0
vterm   vterm  0      0.70

* ------------------------------------------------------------------------------
* Forwarded clock at VTERM
* ------------------------------------------------------------------------------

* Each side is a 50 ohm Thevenin source standing for the terminated pair.
* swing is the differential peak-to-peak amplitude in mV.
vclkp   clkp   vterm  sin(0  {swing / 4000}   1g)
vclkn   clkn   vterm  sin(0  {-swing / 4000}  1g)
rclkp   clkp   p      50
rclkn   clkn   n      50

xdut    p  n  ck  ckb  vdd  0  clk_rx

* ------------------------------------------------------------------------------
* Load as in the lane
* ------------------------------------------------------------------------------

* This lane's dly_sc input inverters (0.5u/0.75u, as in dly_sc.sp) on the
* same rail, each into its first stage gate and wire. The rest of the line
* draws its current from the ideal rail here and does not load CK or CKB, so
* it is left out.
xmnia   a0     ck     0      0      sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
xmpia   a0     ck     vrail  vrail  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
xmnib   b0     ckb    0      0      sg13_lv_nmos  w=0.5u   l=0.13u  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
xmpib   b0     ckb    vrail  vrail  sg13_lv_pmos  w=0.75u  l=0.13u  ad=0.255p  as=0.255p  pd=2.18u  ps=2.18u
* first stage gates (0.75u/1.5u) and 1 fF of wire
xsta    a0     0      cparasitic  c=4f
xstb    b0     0      cparasitic  c=4f

* The other fifteen dly_sc inputs (about 2 fF each) and 1.1 mm of clock spine
xspinep ck     0      cparasitic  c=250f
xspinen ckb    0      cparasitic  c=250f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Each tone slides by one clock period against the clock over its 16 ns
* window, so that it meets every clock phase: 1 GHz gains one cycle
* (1.0625 GHz) and 125 MHz an eighth of one (132.8125 MHz).

.control
set numdgt=15
set wr_singlescale

* amplitudes
alterparam swing = 201
reset
tran 10p 6.2n
let din = v(p) - v(n)
let supply = i(vclkrx)
wrdata amp201.txt din v(ck) v(ckb) v(vdd) supply

alterparam swing = 220
reset
tran 10p 6.2n
let din = v(p) - v(n)
let supply = i(vclkrx)
wrdata amp220.txt din v(ck) v(ckb) v(vdd) supply

* rail steps at 150 mVpp
alterparam swing = 150
alterparam step = -0.05
reset
tran 10p 17n
let din = v(p) - v(n)
let supply = i(vclkrx)
wrdata step_down.txt din v(ck) v(ckb) v(vdd) supply

alterparam step = 0.05
reset
tran 10p 17n
let din = v(p) - v(n)
let supply = i(vclkrx)
wrdata step_up.txt din v(ck) v(ckb) v(vdd) supply

* ripple at 150 mVpp
alterparam step = 0
alterparam ripple = 0.05
alterparam tone = 132.8125e6
reset
tran 10p 23n
let din = v(p) - v(n)
let supply = i(vclkrx)
wrdata tone_125m.txt din v(ck) v(ckb) v(vdd) supply

alterparam tone = 1.0625e9
reset
tran 10p 23n
let din = v(p) - v(n)
let supply = i(vclkrx)
wrdata tone_1g.txt din v(ck) v(ckb) v(vdd) supply
.endc

.end
