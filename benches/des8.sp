Lustrel des8 testbench
* ------------------------------------------------------------------------------
* des8.sp    des8 words against a PRBS7 stream
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdes   vdes   0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks, 1 GHz through kit buffers
* ------------------------------------------------------------------------------

vcks   cks_src  0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vcksb  cksb_src 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
xbcks  CKS  cks_src  vbench 0 sg13g2_buf_2
xbcksb CKSB cksb_src vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Slicer outputs
* ------------------------------------------------------------------------------

* PRBS7 (x^7 + x^6 + 1, seed all ones), even bits on D0 and odd bits on D1.
* Each source edge comes 320 ps after its clock source edge, so with the
* buffer the pins change about 360 ps after the clock edge, a little later
* than the slicer outputs at typical.
vd0 d0_src 0 pwl(
+ 0 0  3.820n 0  3.860n {vdd}  4.820n {vdd}  4.860n 0  6.820n 0
+ 6.860n {vdd}  7.820n {vdd}  7.860n 0  9.820n 0  9.860n {vdd}  11.820n {vdd}
+ 11.860n 0  12.820n 0  12.860n {vdd}  14.820n {vdd}  14.860n 0  15.820n 0
+ 15.860n {vdd}  16.820n {vdd}  16.860n 0  17.820n 0  17.860n {vdd}  19.820n {vdd}
+ 19.860n 0  20.820n 0  20.860n {vdd}  24.820n {vdd}  24.860n 0  25.820n 0
+ 25.860n {vdd}  27.820n {vdd}  27.860n 0  30.820n 0  30.860n {vdd}  32.820n {vdd}
+ 32.860n 0  33.820n 0  33.860n {vdd}  34.820n {vdd}  34.860n 0  36.820n 0
+ 36.860n {vdd}  37.820n {vdd}  37.860n 0  38.820n 0  38.860n {vdd}  41.820n {vdd}
+ 41.860n 0  42.820n 0  42.860n {vdd}  45.820n {vdd}  45.860n 0  47.820n 0
+ 47.860n {vdd}  49.820n {vdd}  49.860n 0  51.820n 0  51.860n {vdd}  52.820n {vdd}
+ 52.860n 0  53.820n 0  53.860n {vdd}  54.820n {vdd}  54.860n 0  55.820n 0
+ 55.860n {vdd}  56.820n {vdd}  56.860n 0  57.820n 0  57.860n {vdd}  64.820n {vdd}
+ 64.860n 0  70.820n 0  70.860n {vdd}  71.820n {vdd}  71.860n 0  76.820n 0
+ 76.860n {vdd}  78.820n {vdd}  78.860n 0  82.820n 0  82.860n {vdd}  83.820n {vdd}
+ 83.860n 0  84.820n 0  84.860n {vdd}  85.820n {vdd}  85.860n 0  88.820n 0
+ 88.860n {vdd}  92.820n {vdd}  92.860n 0  94.820n 0  94.860n {vdd}  95.820n {vdd}
+ 95.860n 0  98.820n 0  98.860n {vdd}  99.820n {vdd}  99.860n 0
+ )
vd1 d1_src 0 pwl(
+ 0 0  7.320n 0  7.360n {vdd}  8.320n {vdd}  8.360n 0  13.320n 0
+ 13.360n {vdd}  15.320n {vdd}  15.360n 0  19.320n 0  19.360n {vdd}  20.320n {vdd}
+ 20.360n 0  21.320n 0  21.360n {vdd}  22.320n {vdd}  22.360n 0  25.320n 0
+ 25.360n {vdd}  29.320n {vdd}  29.360n 0  31.320n 0  31.360n {vdd}  32.320n {vdd}
+ 32.360n 0  35.320n 0  35.360n {vdd}  36.320n {vdd}  36.360n 0  37.320n 0
+ 37.360n {vdd}  39.320n {vdd}  39.360n 0  41.320n 0  41.360n {vdd}  44.320n {vdd}
+ 44.360n 0  45.320n 0  45.360n {vdd}  46.320n {vdd}  46.360n 0  47.320n 0
+ 47.360n {vdd}  48.320n {vdd}  48.360n 0  50.320n 0  50.360n {vdd}  55.320n {vdd}
+ 55.360n 0  56.320n 0  56.360n {vdd}  57.320n {vdd}  57.360n 0  61.320n 0
+ 61.360n {vdd}  64.320n {vdd}  64.360n 0  67.320n 0  67.360n {vdd}  68.320n {vdd}
+ 68.360n 0  70.320n 0  70.360n {vdd}  71.320n {vdd}  71.360n 0  73.320n 0
+ 73.360n {vdd}  75.320n {vdd}  75.360n 0  76.320n 0  76.360n {vdd}  78.320n {vdd}
+ 78.360n 0  79.320n 0  79.360n {vdd}  80.320n {vdd}  80.360n 0  81.320n 0
+ 81.360n {vdd}  83.320n {vdd}  83.360n 0  84.320n 0  84.360n {vdd}  88.320n {vdd}
+ 88.360n 0  89.320n 0  89.360n {vdd}  91.320n {vdd}  91.360n 0  94.320n 0
+ 94.360n {vdd}  96.320n {vdd}  96.360n 0  97.320n 0  97.360n {vdd}  98.320n {vdd}
+ 98.360n 0  100.320n 0  100.360n {vdd}
+ )
xbd0   D0 d0_src vbench 0 sg13g2_buf_2
xbd1   D1 d1_src vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Reset, released between clock edges
* ------------------------------------------------------------------------------

vrst   rst_src 0 pwl(0 0 5.25n 0 5.29n {vdd})
xbrst  RSTB rst_src vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include circuits/des8.sp
xdut D0 D1 CKS CKSB RSTB W0 W1 W2 W3 W4 W5 W6 W7 CKW vdes 0 des8

* ------------------------------------------------------------------------------
* RTL load
* ------------------------------------------------------------------------------

* a kit inverter and 5 fF of route on every word bit, a clock buffer on CKW
xlw0   wl0 W0 vbench 0 sg13g2_inv_1
xww0   W0 0 cparasitic c=5f
xlw1   wl1 W1 vbench 0 sg13g2_inv_1
xww1   W1 0 cparasitic c=5f
xlw2   wl2 W2 vbench 0 sg13g2_inv_1
xww2   W2 0 cparasitic c=5f
xlw3   wl3 W3 vbench 0 sg13g2_inv_1
xww3   W3 0 cparasitic c=5f
xlw4   wl4 W4 vbench 0 sg13g2_inv_1
xww4   W4 0 cparasitic c=5f
xlw5   wl5 W5 vbench 0 sg13g2_inv_1
xww5   W5 0 cparasitic c=5f
xlw6   wl6 W6 vbench 0 sg13g2_inv_1
xww6   W6 0 cparasitic c=5f
xlw7   wl7 W7 vbench 0 sg13g2_inv_1
xww7   W7 0 cparasitic c=5f
xlckw  ckwl CKW vbench 0 sg13g2_buf_2
xwckw  CKW 0 cparasitic c=10f

.control

* ------------------------------------------------------------------------------
* Sent sequence
* ------------------------------------------------------------------------------

compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

tran 5p 100n
let hv = v(vdes)[0]/2
let high = 0.9*v(vdes)[0]
let low = 0.1*v(vdes)[0]
meas tran iavg avg i(vdes) from=19.5n to=99.5n > /dev/null
let power = -1e6*iavg*v(vdes)[0]

* ------------------------------------------------------------------------------
* Words, taken on the rising edge of CKW after 20 ns
* ------------------------------------------------------------------------------

let first = 0
let j = 1
while (first eq 0) and (j lt 40)
  meas tran edge when v(CKW)=$&hv rise=$&j > /dev/null
  if edge gt 20n
    let first = j
  end
  let j = j + 1
end
let count = 0
let lastrise = first + 18
let received = 0*vector(8*19)
let j = first
while j le lastrise
  meas tran edge when v(CKW)=$&hv rise=$&j > /dev/null
  let i = 0
  while i lt 8
    meas tran level find v(W$&i) at=$&edge > /dev/null
    let received[8*count + i] = level gt hv
    let i = i + 1
  end
  let count = count + 1
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Alignment, searched once on the first word
* ------------------------------------------------------------------------------

* The offset covers the pipeline latency and the divider phase together.
let offset = -1
let s = 0
while s lt 100
  if offset lt 0
    let mismatch = 0
    let i = 0
    while i lt 8
      let mismatch = mismatch + abs(received[i] - sent[s + i])
      let i = i + 1
    end
    if mismatch eq 0
      let offset = s
    end
  end
  let s = s + 1
end

* ------------------------------------------------------------------------------
* Word check
* ------------------------------------------------------------------------------

let word_errors = count
if offset ge 0
  let word_errors = 0
  let w = 0
  while w lt count
    let mismatch = 0
    let i = 0
    while i lt 8
      let mismatch = mismatch + abs(received[8*w + i] - sent[offset + 8*w + i])
      let i = i + 1
    end
    if mismatch gt 0
      let word_errors = word_errors + 1
    end
    let w = w + 1
  end
end

* ------------------------------------------------------------------------------
* CKW falling edge to word settled
* ------------------------------------------------------------------------------

* A bit that changes must reach 10 % or 90 % of the supply. Its old level is
* read 500 ps ahead of the falling edge, so an early change shows as negative.
let delay_min = 1
let delay_max = -1
let j = first
while j le lastrise
  meas tran fall when v(CKW)=$&hv fall=$&j > /dev/null
  let before = fall - 500p
  let after = fall + 1.5n
  let i = 0
  while i lt 8
    meas tran old find v(W$&i) at=$&before > /dev/null
    meas tran new find v(W$&i) at=$&after > /dev/null
    if (old lt hv) and (new gt hv)
      meas tran settle when v(W$&i)=$&high rise=1 td=$&before > /dev/null
      let delay = settle - fall
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
    end
    if (old gt hv) and (new lt hv)
      meas tran settle when v(W$&i)=$&low fall=1 td=$&before > /dev/null
      let delay = settle - fall
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
    end
    let i = i + 1
  end
  let j = j + 1
end
let delay_min_ps = 1e12*delay_min
let delay_max_ps = 1e12*delay_max

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "alignment offset $&offset bits"
echo "word_errors = $&word_errors"
echo "words = $&count"
echo "ckw_to_word_ps_min = $&delay_min_ps"
echo "ckw_to_word_ps_max = $&delay_max_ps"
echo "power_uw = $&power"
.endc

.end
