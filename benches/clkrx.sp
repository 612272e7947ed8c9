Lustrel clk_rx duty-cycle error against input amplitude
* ------------------------------------------------------------------------------
* clkrx.sp    clk_rx duty cycle and delay at 150 to 220 mVpp
* ------------------------------------------------------------------------------

.param swing = 150

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* dly_sc taps that are switched on hold their plates by leakage alone while
* the chain node is high, and the operating point then fails for some codes.
* A 10 GOhm shunt on every node lets it converge.
.options rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd     vdd    0      {vdd}
vterm   vterm  0      0.70

* ------------------------------------------------------------------------------
* Forwarded clock at VTERM
* ------------------------------------------------------------------------------

* Each side is a 50 ohm Thevenin source standing for the terminated pair.
* swing is the differential peak-to-peak amplitude in mV.
vclkp   clkp   vterm  sin(0  {swing/2000}   1g)
vclkn   clkn   vterm  sin(0  {-swing/2000}  1g)
rclkp   clkp   p      50
rclkn   clkn   n      50

xdut    p  n  ck  ckb  vdd  0  clk_rx

* ------------------------------------------------------------------------------
* Load as in the lane
* ------------------------------------------------------------------------------

* This lane's delay line, code 0
xtie    code   vdd    0      sg13g2_tielo
xdly    ck  ckb  code  code  code  code  code  code  code  cko  ckob  vdd  0  dly_sc
xslp    cko    0      cparasitic  c=15f
xsln    ckob   0      cparasitic  c=15f

* The other fifteen dly_sc inputs (about 2 fF each) and 1.1 mm of clock spine
xspinep ck     0      cparasitic  c=250f
xspinen ckb    0      cparasitic  c=250f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
foreach mvpp 150 201 220
  alterparam swing = $mvpp
  reset
  tran 10p 12n
  let half = mean(v(vdd)) / 2
  let din  = v(p) - v(n)

  * one period of CK after the coupling caps have settled
  meas tran rise1 when v(ck)=$&half rise=1 td=9n
  meas tran fall1 when v(ck)=$&half fall=1 td=$&rise1
  meas tran rise2 when v(ck)=$&half rise=2 td=9n
  let dcd = abs((fall1 - rise1) - (rise2 - fall1)) / 2 * 1e12
  echo "dcd_ps_$mvpp = $&dcd"

  if $mvpp = 150
    meas tran inedge when din=0 rise=1 td=9n
    meas tran ckedge when v(ck)=$&half rise=1 td=$&inedge
    let delay = (ckedge - inedge) * 1e12
    echo "delay_ps = $&delay"
  end
end
.endc

.end
