ser8 word capture window against the falling edge of CK250
* ------------------------------------------------------------------------------
* ser8.sp    ser8 capture window, bisected data edges
* ------------------------------------------------------------------------------

.include circuits/ser8.sp

.param tper  = 1n
.param tdel  = 0.2n
.param trel  = 5.87n
.param tedge = 100n
.param dfrom = 0
.param dto   = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vser      vdd_ser   0  {vdd}
vdiv      vdd_div   0  {vdd}
vbench    vdd       0  {vdd}

* ------------------------------------------------------------------------------
* CK1G pair, reset and divider, as in the startup bench
* ------------------------------------------------------------------------------

vck       ck_src    0  pulse(0 {vdd} {tdel} 50p 50p {tper/2-50p} {tper})
vckb      ckb_src   0  pulse({vdd} 0 {tdel} 50p 50p {tper/2-50p} {tper})
xck_a     ck_a      ck_src   vdd 0 sg13g2_buf_2
xck_b     CK1G      ck_a     vdd 0 sg13g2_buf_8
xckb_a    ckb_a     ckb_src  vdd 0 sg13g2_buf_2
xckb_b    CK1GB     ckb_a    vdd 0 sg13g2_buf_8

vrst      rst_src   0  pwl(0 0 {trel} 0 {trel+50p} {vdd})
xrst      RSTB      rst_src  vdd 0 sg13g2_buf_2

xdiv      CK1G CK1GB RSTB CK500 CK500B CK250 CK250B vdd_div 0 tx_div

* route of about 1 mm across the slice on each clock
xroute_ck1g    CK1G    0 cparasitic c=200f
xroute_ck1gb   CK1GB   0 cparasitic c=200f
xroute_ck500   CK500   0 cparasitic c=200f
xroute_ck500b  CK500B  0 cparasitic c=200f
xroute_ck250   CK250   0 cparasitic c=200f
xroute_ck250b  CK250B  0 cparasitic c=200f

* the 16 other ser8 inputs on each clock, as in the startup bench
.subckt clock_tap in vdd vss wn=1u cnet=10f
xmp_a  mid  in   vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xmn_a  mid  in   vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xmp_b  out  mid  vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ad={0.68u*wn} as={0.68u*wn} pd={4*wn+0.68u} ps={4*wn+0.68u} m=16
xmn_b  out  mid  vss vss sg13_lv_nmos w={wn} l=0.13u ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u} m=16
xw_mid mid  vss  cparasitic c=16f
xw_out out  vss  cparasitic c={16*cnet}
.ends clock_tap

xtap_ck250   CK250   vdd 0 clock_tap wn=2u cnet=90f
xtap_ck250b  CK250B  vdd 0 clock_tap wn=2u cnet=90f
xtap_ck500   CK500   vdd 0 clock_tap wn=1u cnet=35f
xtap_ck500b  CK500B  vdd 0 clock_tap wn=1u cnet=35f
xtap_ck1g    CK1G    vdd 0 clock_tap wn=1u cnet=25f
xtap_ck1gb   CK1GB   vdd 0 clock_tap wn=1u cnet=25f

* ------------------------------------------------------------------------------
* Data edge
* ------------------------------------------------------------------------------

* D0 moves once, from dfrom to dto at tedge, through the kit's weakest buffer
* and the 15 fF route of the startup bench. The other bits stay low.
vdata     d_src     0  pwl(0 {dfrom} {tedge} {dfrom} {tedge+50p} {dto})
xdbuf     D0        d_src    vdd 0 sg13g2_buf_1
xw_d0     D0        0 cparasitic c=15f
xlow      low_src   vdd 0 sg13g2_tielo
xlbuf     low       low_src  vdd 0 sg13g2_buf_1
xw_low    low       0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Serialiser and its load
* ------------------------------------------------------------------------------

xser      D0 low low low low low low low CK250 CK250B CK500 CK500B CK1G CK1GB Y YB vdd_ser 0 ser8
xw_y      Y         0 cparasitic c=20f
xw_yb     YB        0 cparasitic c=20f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
* reference run with no data edge: the first CK250 falling edge after a
* rising edge past 14 ns captures
save CK250 D0 xser.cap0 vdd
tran 2p 22n 0 20p
linearize
let vh = 0.5*v(vdd)[10]
let vfull = v(vdd)[10]
let c2v = v(CK250)
let ilast = length(c2v) - 1
let i = floor(14n/2p)
while c2v[i] lt vh and i lt ilast
  let i = i + 1
end
while c2v[i] gt vh and i lt ilast
  let i = i + 1
end
if i ge ilast
  echo "ser8: no CK250 falling edge before 22 ns"
  quit 1
end
let tfall = i*2p
let tstop = tfall + 700p
set tfall = "$&tfall"
set tstop = "$&tstop"
set vh = "$&vh"
set vfull = "$&vfull"

* For each direction of D0, an edge early enough is captured and one late
* enough leaves the old value. The flip point between them is bisected over
* +-600 ps in 8 passes (4.7 ps), and placed where D0 itself crosses mid-rail.
* cap0 is read 500 ps after the edge, well before ser8's 8:4 stage takes it.
set flips = ( )
foreach rising 1 0
  if $rising eq 1
    alterparam dfrom = 0
    alterparam dto = $vfull
  else
    alterparam dfrom = $vfull
    alterparam dto = 0
  end
  let early = $tfall - 600p
  let late = $tfall + 600p
  set early = "$&early"
  set late = "$&late"
  set dearly = 0
  set dlate = 0
  repeat 8
    let middle = 0.5*($early + $late)
    set middle = "$&middle"
    alterparam tedge = $middle
    reset
    tran 2p $tstop 0 20p
    linearize
    let dv = v(D0)
    let cv = v(xser.cap0)
    let j = floor(($tfall - 900p)/2p)
    let jlast = length(dv) - 1
    if $rising eq 1
      while dv[j] lt $vh and j lt jlast
        let j = j + 1
      end
    else
      while dv[j] gt $vh and j lt jlast
        let j = j + 1
      end
    end
    if j ge jlast
      echo "ser8: D0 never crossed mid-rail"
      quit 1
    end
    let dcross = j*2p
    let captured = cv[floor(($tfall + 500p)/2p)] gt $vh
    if captured eq $rising
      set early = "$middle"
      set dearly = "$&dcross"
    else
      set late = "$middle"
      set dlate = "$&dcross"
    end
  end
  if $dearly eq 0
    echo "ser8: no data edge was captured, the bisection span misses the flip point"
    quit 1
  end
  if $dlate eq 0
    echo "ser8: every data edge was captured, the bisection span misses the flip point"
    quit 1
  end
  let flip = 1e12*(0.5*($dearly + $dlate) - $tfall)
  set flips = ( $flips $&flip )
end

* flip points after the CK250 falling edge at ser8's pin, D0 rising then falling
let flip = vector(2)
let n = 0
foreach value $flips
  let flip[n] = $value
  let n = n + 1
end
let flip_rise_ps = flip[0]
let flip_fall_ps = flip[1]
let setup_ps = -vecmin(flip)
let hold_ps = vecmax(flip)
echo "flip_rise_ps = $&flip_rise_ps"
echo "flip_fall_ps = $&flip_fall_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc

.end
