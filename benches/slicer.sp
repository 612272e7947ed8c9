Lustrel rx_slicer testbench
* ------------------------------------------------------------------------------
* slicer.sp    rx_slicer decisions, trim steps and power
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------------

* vac is the differential step |P-N| of the alternating pattern, vdc0 and vdc1
* static differential offsets, code0 and code1 the signed trim codes (-15 to 15)
.param vac   = 0.1
.param vdc0  = 0
.param vdc1  = 0
.param code0 = 0
.param code1 = 0
.param cal   = 0
.param hist  = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdut   vdut   0   {vdd}
vbench vbench 0   {vdd}
vterm  VTERM  0   0.70

* ------------------------------------------------------------------------------
* Clocks, 1 GHz through kit buffers
* ------------------------------------------------------------------------------

vcks   cks_src  0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vcksb  cksb_src 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
xbcks  CKS  cks_src  vbench 0 sg13g2_buf_2
xbcksb CKSB cksb_src vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Input, 100 ohm termination at VTERM
* ------------------------------------------------------------------------------

* The pattern flips about 300 ps ahead of each slicer 0 sampling edge, so both
* slicers see +vac, -vac, +vac ... from one edge to the next. On top of it,
* vdc0 is held around the slicer 0 edges and vdc1 around the slicer 1 edges,
* so one run serves both threshold searches.
vstp   p_st  VTERM pulse({vdc1/2} {vdc0/2} 0.35n 20p 20p 480p 1n)
vacp   p_ac  p_st  dc 0 ac 1 pulse({-vac/2} {vac/2} 0.35n 50p 50p 950p 2n)
vstn   n_st  VTERM pulse({-vdc1/2} {-vdc0/2} 0.35n 20p 20p 480p 1n)
vacn   n_ac  n_st  pulse({vac/2} {-vac/2} 0.35n 50p 50p 950p 2n)

* history: hist times 4 mV on top of vdc until 3.6 ns, so slicer 0 decides
* four times and slicer 1 three times just beside the level tested at their
* edges at 4.5 and 4 ns. The step is kept small because the gates settle
* through the input switches, and a large step would read as memory.
vhsp   p_src p_ac  pwl(0 {hist*0.002} 3.6n {hist*0.002} 3.65n 0)
vhsn   n_src n_ac  pwl(0 {-hist*0.002} 3.6n {-hist*0.002} 3.65n 0)
* 100 ohm: 2u x 0.5u rppd stands for R_t
xrtp   p_src P 0 rppd w=2u l=0.5u
xrtn   n_src N 0 rppd w=2u l=0.5u

* ------------------------------------------------------------------------------
* Trim codes and CAL through kit buffers
* ------------------------------------------------------------------------------

.param mag0 = {abs(code0)}
.param mag1 = {abs(code1)}
vt0_0  t0_0s 0 {vdd*(floor(mag0/1) - 2*floor(mag0/2))}
vt0_1  t0_1s 0 {vdd*(floor(mag0/2) - 2*floor(mag0/4))}
vt0_2  t0_2s 0 {vdd*(floor(mag0/4) - 2*floor(mag0/8))}
vt0_3  t0_3s 0 {vdd*(floor(mag0/8) - 2*floor(mag0/16))}
vt0_4  t0_4s 0 {vdd*(code0 > 0 ? 1 : 0)}
vt1_0  t1_0s 0 {vdd*(floor(mag1/1) - 2*floor(mag1/2))}
vt1_1  t1_1s 0 {vdd*(floor(mag1/2) - 2*floor(mag1/4))}
vt1_2  t1_2s 0 {vdd*(floor(mag1/4) - 2*floor(mag1/8))}
vt1_3  t1_3s 0 {vdd*(floor(mag1/8) - 2*floor(mag1/16))}
vt1_4  t1_4s 0 {vdd*(code1 > 0 ? 1 : 0)}
vcal   cal_s 0 {vdd*cal}
xbt0_0 TRIM0_0 t0_0s vbench 0 sg13g2_buf_2
xbt0_1 TRIM0_1 t0_1s vbench 0 sg13g2_buf_2
xbt0_2 TRIM0_2 t0_2s vbench 0 sg13g2_buf_2
xbt0_3 TRIM0_3 t0_3s vbench 0 sg13g2_buf_2
xbt0_4 TRIM0_4 t0_4s vbench 0 sg13g2_buf_2
xbt1_0 TRIM1_0 t1_0s vbench 0 sg13g2_buf_2
xbt1_1 TRIM1_1 t1_1s vbench 0 sg13g2_buf_2
xbt1_2 TRIM1_2 t1_2s vbench 0 sg13g2_buf_2
xbt1_3 TRIM1_3 t1_3s vbench 0 sg13g2_buf_2
xbt1_4 TRIM1_4 t1_4s vbench 0 sg13g2_buf_2
xbcal  CAL     cal_s vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut P N VTERM CKS CKSB TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+    TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 CAL D0 D1 vdut 0 rx_slicer

* ------------------------------------------------------------------------------
* des8 input load
* ------------------------------------------------------------------------------

* each output drives one des_dff, as in des8, and 8 fF of route to it
xtie   rstb vbench 0 sg13g2_tiehi
xld0   D0 CKS  rstb ld0 ld0b vbench 0 des_dff
xld1   D1 CKSB rstb ld1 ld1b vbench 0 des_dff
xwd0   D0 0 cparasitic c=8f
xwd1   D1 0 cparasitic c=8f

.control

* ------------------------------------------------------------------------------
* Input capacitance at the DC point, one slicer resetting and one evaluating
* ------------------------------------------------------------------------------

ac lin 1 1g 1g
let cin = 1e15*imag(-i(vacp)/v(P))/(2*pi*1e9)
set cin_s = "$&cin"

* ------------------------------------------------------------------------------
* Nominal run, 200 mVpp alternating input
* ------------------------------------------------------------------------------

tran 5p 9n
let hv = v(vdut)[0]/2
let tq_max = 0
let k = 3
while k le 7
  meas tran tck when v(CKS)=$&hv rise=$&k > /dev/null
  let tstart = tck + 10p
  meas tran td0 when v(D0)=$&hv cross=1 td=$&tstart > /dev/null
  if td0 - tck gt tq_max
    let tq_max = td0 - tck
  end
  let k = k + 1
end
meas tran iavg avg i(vdut) from=2.58n to=8.58n > /dev/null
let power = -1e6*iavg*v(vdut)[0]
let tq_ps = 1e12*tq_max
set tq_s = "$&tq_ps"
set power_s = "$&power"

* ------------------------------------------------------------------------------
* Resolution, counted search over five levels
* ------------------------------------------------------------------------------

* Every sample from the third to the eighth clock is checked just ahead of the
* next sampling edge, so a slow metastable decision counts as an error. The
* figure stays at 1000 mV when not even the first level is resolved.
set resolve_s = 1
set searching = 1
foreach level 0.01 0.003 0.001 0.0003 0.0001
  if $searching gt 0
    alterparam vac = $level
    reset
    tran 5p 9n
    let hv = v(vdut)[0]/2
    let errors = 0
    let k = 2
    while k le 7
      let want = 1 - (k - 2*floor(k/2))
      let t0 = 1.45e-9 + k*1e-9
      let t1 = 1.95e-9 + k*1e-9
      meas tran dec0 find v(D0) at=$&t0 > /dev/null
      meas tran dec1 find v(D1) at=$&t1 > /dev/null
      if abs((dec0 gt hv) - want) gt 0.5
        let errors = errors + 1
      end
      if abs((dec1 gt hv) - want) gt 0.5
        let errors = errors + 1
      end
      let k = k + 1
    end
    if errors eq 0
      set resolve_s = $level
    else
      set searching = 0
    end
  end
end
let resolve_mv = 1000*$resolve_s
set resolve_mv_s = "$&resolve_mv"

* ------------------------------------------------------------------------------
* Trim steps, bisection of the decision threshold
* ------------------------------------------------------------------------------

* Both slicers get the same code, and both thresholds are bisected in the same
* runs over +-100 mV in 11 steps (0.1 mV). The input is the same at every
* edge, so each point starts from decisions of its own sign.
alterparam vac = 0
set thresholds = ( )
foreach code 0 1 15 -15
  alterparam code0 = $code
  alterparam code1 = $code
  set low0 = -0.1
  set high0 = 0.1
  set low1 = -0.1
  set high1 = 0.1
  repeat 11
    let mid0 = ($low0 + $high0)/2
    let mid1 = ($low1 + $high1)/2
    set mid0 = "$&mid0"
    set mid1 = "$&mid1"
    alterparam vdc0 = $mid0
    alterparam vdc1 = $mid1
    reset
    tran 10p 3.5n
    let hv = v(vdut)[0]/2
    meas tran dec0 find v(D0) at=3.45n > /dev/null
    meas tran dec1 find v(D1) at=3.45n > /dev/null
    if dec0 gt hv
      set high0 = "$mid0"
    else
      set low0 = "$mid0"
    end
    if dec1 gt hv
      set high1 = "$mid1"
    else
      set low1 = "$mid1"
    end
  end
  let threshold0 = 500*($low0 + $high0)
  let threshold1 = 500*($low1 + $high1)
  set thresholds = ( $thresholds $&threshold0 $&threshold1 )
end

* thresholds holds slicer 0 and 1 for codes 0, 1, 15 and -15 in that order
echo "trim thresholds (mV): $thresholds"
let th = vector(8)
let n = 0
foreach value $thresholds
  let th[n] = $value
  let n = n + 1
end
let steps = vector(2)
let steps[0] = abs(th[2] - th[0])
let steps[1] = abs(th[3] - th[1])
let spans = vector(4)
let spans[0] = abs(th[4] - th[0])
let spans[1] = abs(th[5] - th[1])
let spans[2] = abs(th[6] - th[0])
let spans[3] = abs(th[7] - th[1])
let trim_lsb = maximum(steps)
let trim_range = minimum(spans)
let trim_up = minimum(spans[0,1])
let trim_down = minimum(spans[2,3])
set lsb_s = "$&trim_lsb"
set range_s = "$&trim_range"
set up_s = "$&trim_up"
set down_s = "$&trim_down"

* ------------------------------------------------------------------------------
* Threshold after a run of ones and after a run of zeros
* ------------------------------------------------------------------------------

* Each slicer decides three or four times 4 mV above (ones) or below (zeros)
* the level tested at its next edge, and that level is bisected over +-20 mV in
* 9 steps (0.08 mV). Slicer 1 is read at 4.95 ns and slicer 0 at 5.45 ns, each
* just ahead of its next edge.
alterparam vac = 0
alterparam code0 = 0
alterparam code1 = 0
set after = ( )
foreach history 1 -1
  alterparam hist = $history
  set low0 = -0.02
  set high0 = 0.02
  set low1 = -0.02
  set high1 = 0.02
  repeat 9
    let mid0 = ($low0 + $high0)/2
    let mid1 = ($low1 + $high1)/2
    set mid0 = "$&mid0"
    set mid1 = "$&mid1"
    alterparam vdc0 = $mid0
    alterparam vdc1 = $mid1
    reset
    tran 10p 5.5n
    let hv = v(vdut)[0]/2
    meas tran dec0 find v(D0) at=5.45n > /dev/null
    meas tran dec1 find v(D1) at=4.95n > /dev/null
    if dec0 gt hv
      set high0 = "$mid0"
    else
      set low0 = "$mid0"
    end
    if dec1 gt hv
      set high1 = "$mid1"
    else
      set low1 = "$mid1"
    end
  end
  let threshold0 = 500*($low0 + $high0)
  let threshold1 = 500*($low1 + $high1)
  set after = ( $after $&threshold0 $&threshold1 )
end
alterparam hist = 0

* after holds slicer 0 and 1 after ones, then after zeros; the worse slicer is
* reported
echo "thresholds after ones and zeros (mV): $after"
let ta = vector(4)
let n = 0
foreach value $after
  let ta[n] = $value
  let n = n + 1
end
let hysteresis = vector(2)
let hysteresis[0] = ta[2] - ta[0]
let hysteresis[1] = ta[3] - ta[1]
let worst = 0
if abs(hysteresis[1]) gt abs(hysteresis[0])
  let worst = 1
end
let after1 = ta[worst]
let after0 = ta[2 + worst]
let hysteresis_worst = abs(hysteresis[worst])
set after1_s = "$&after1"
set after0_s = "$&after0"
set hysteresis_s = "$&hysteresis_worst"

* ------------------------------------------------------------------------------
* Calibration isolation
* ------------------------------------------------------------------------------

* A code of +8 pulls the threshold well above zero at every corner, so with
* both gates tied to VTERM the decision must stay low while the input
* alternates by 100 mV.
alterparam vdc0 = 0
alterparam vdc1 = 0
alterparam vac = 0.1
alterparam code0 = 8
alterparam code1 = 8
alterparam cal = 1
reset
tran 5p 9n
let hv = v(vdut)[0]/2
let follows = 0
let k = 2
while k le 7
  let t0 = 1.45e-9 + k*1e-9
  let t1 = 1.95e-9 + k*1e-9
  meas tran dec0 find v(D0) at=$&t0 > /dev/null
  meas tran dec1 find v(D1) at=$&t1 > /dev/null
  if dec0 gt hv
    let follows = follows + 1
  end
  if dec1 gt hv
    let follows = follows + 1
  end
  let k = k + 1
end
let isolation = 0
if follows eq 0
  let isolation = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "clk_to_q_ps = $tq_s"
echo "resolve_mv = $resolve_mv_s"
echo "trim_lsb_mv = $lsb_s"
echo "trim_range_mv = $range_s"
echo "trim_up_mv = $up_s"
echo "trim_down_mv = $down_s"
echo "threshold_after1_mv = $after1_s"
echo "threshold_after0_mv = $after0_s"
echo "hysteresis_mv = $hysteresis_s"
echo "cal_isolation = $&isolation"
echo "power_uw = $power_s"
echo "cin_ff = $cin_s"
.endc

.end
