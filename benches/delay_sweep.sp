Lustrel dly_sc delay against code, clk_rx in front
* ------------------------------------------------------------------------------
* delay_sweep.sp    dly_sc delay, step and pulse over every code
* ------------------------------------------------------------------------------

.param code = 0
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}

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
vddline vdd    vddd   0
vterm   vterm  0      0.70

* ------------------------------------------------------------------------------
* Forwarded clock, 200 mVpp at VTERM
* ------------------------------------------------------------------------------

* Each side is a 50 ohm Thevenin source standing for the terminated pair.
vclkp   clkp   vterm  sin(0  0.1   1g)
vclkn   clkn   vterm  sin(0  -0.1  1g)
rclkp   clkp   p      50
rclkn   clkn   n      50

xrx     p  n  cki  ckib  vdd  0  clk_rx

* other fifteen lanes on the clock spine
xspinep cki    0      cparasitic  c=250f
xspinen ckib   0      cparasitic  c=250f

* ------------------------------------------------------------------------------
* Code inputs through kit cells
* ------------------------------------------------------------------------------

vcode0  s0     0      {vdd*bit0}
vcode1  s1     0      {vdd*bit1}
vcode2  s2     0      {vdd*bit2}
vcode3  s3     0      {vdd*bit3}
vcode4  s4     0      {vdd*bit4}
vcode5  s5     0      {vdd*bit5}
vcode6  s6     0      {vdd*bit6}
xbuf0   c0     s0     vdd  0  sg13g2_buf_1
xbuf1   c1     s1     vdd  0  sg13g2_buf_1
xbuf2   c2     s2     vdd  0  sg13g2_buf_1
xbuf3   c3     s3     vdd  0  sg13g2_buf_1
xbuf4   c4     s4     vdd  0  sg13g2_buf_1
xbuf5   c5     s5     vdd  0  sg13g2_buf_1
xbuf6   c6     s6     vdd  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Delay line and slicer clock load
* ------------------------------------------------------------------------------

xdut    cki  ckib  c0  c1  c2  c3  c4  c5  c6  cko  ckob  vddd  0  dly_sc

* rx_slicer clock pins, CKS and CKSB
xloadp  cko    0      cparasitic  c=15f
xloadn  ckob   0      cparasitic  c=15f

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
let delays   = vector(128)
let minpulse = 1
let power    = 0
let tstop    = 10e-9
let k        = 0

while k < 128
  alterparam code = $&k
  reset
  tran 20p $&tstop
  let half = mean(v(vdd)) / 2
  let din  = v(cki) - v(ckib)
  let dout = v(cko) - v(ckob)

  * Output edges are searched only after the matching input edge plus a lower
  * bound of the delay, taken from the start-up edge for code 0 and from the
  * previous code after that, because the delay spans several clock periods.
  if k = 0
    let indev  = abs(din)
    let outdev = abs(dout)
    meas tran instart  when indev=$&half  cross=1
    meas tran outstart when outdev=$&half cross=1
    let lower = outstart - instart - 0.45e-9
  else
    let lower = delays[k - 1] - 0.45e-9
  end

  * one edge of each polarity once the clk_rx coupling has settled
  meas tran inr1 when din=0 rise=1 td=1.5n
  meas tran inf1 when din=0 fall=1 td=1.5n
  meas tran inr2 when din=0 rise=2 td=1.5n
  let startr = inr1 + lower
  let startf = inf1 + lower
  meas tran outr1 when dout=0 rise=1 td=$&startr
  meas tran outf1 when dout=0 fall=1 td=$&startf
  let d = (outr1 - inr1 + outf1 - inf1) / 2
  let delays[k] = d

  * narrowest high or low pulse at either output over the same cycle
  meas tran pr1 when v(cko)=$&half  rise=1 td=$&startr
  meas tran pf1 when v(cko)=$&half  fall=1 td=$&startr
  meas tran pr2 when v(cko)=$&half  rise=2 td=$&startr
  meas tran pf2 when v(cko)=$&half  fall=2 td=$&startr
  meas tran qr1 when v(ckob)=$&half rise=1 td=$&startr
  meas tran qf1 when v(ckob)=$&half fall=1 td=$&startr
  meas tran qr2 when v(ckob)=$&half rise=2 td=$&startr
  meas tran qf2 when v(ckob)=$&half fall=2 td=$&startr
  let widths = vector(8)
  let widths[0] = abs(pf1 - pr1)
  let widths[1] = abs(pr2 - pf1)
  let widths[2] = abs(pf2 - pr1)
  let widths[3] = abs(pf2 - pr2)
  let widths[4] = abs(qf1 - qr1)
  let widths[5] = abs(qr2 - qf1)
  let widths[6] = abs(qf2 - qr1)
  let widths[7] = abs(qf2 - qr2)
  if minimum(widths) < minpulse
    let minpulse = minimum(widths)
  end

  if k = 64
    meas tran idly avg i(vddline) from=$&inr1 to=$&inr2
    let power = idly * mean(v(vdd))
  end

  let delay_ps = d * 1e12
  echo "delay_ps_$&k = $&delay_ps"

  * stop just after the last edge used by the next code
  let tstop = inr1 + d + 2.3e-9
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let steps     = delays[1,127] - delays[0,126]
let range_ps  = (delays[127] - delays[0]) * 1e12
let max_step  = maximum(abs(steps)) * 1e12
let pulse_ps  = minpulse * 1e12
let power_mw  = power * 1e3
let monotonic = 1
if minimum(steps) <= 0
  let monotonic = 0
end
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step"
echo "min_pulse_ps = $&pulse_ps"
echo "monotonic = $&monotonic"
echo "power_mw_code64 = $&power_mw"
.endc

.end
