tx_div toggle limit
* ------------------------------------------------------------------------------
* divider.sp    tx_div toggle limit on the slice clock loads
* ------------------------------------------------------------------------------

.param tper = 1n
.param tdel = 0.2n
.param trel = 5.87n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdiv      vdd_div   0  {vdd}
vbench    vdd       0  {vdd}

* ------------------------------------------------------------------------------
* CK1G pair and reset
* ------------------------------------------------------------------------------

vck       ck_src    0  pulse(0 {vdd} {tdel} 50p 50p {tper/2-50p} {tper})
vckb      ckb_src   0  pulse({vdd} 0 {tdel} 50p 50p {tper/2-50p} {tper})
xck_a     ck_a      ck_src   vdd 0 sg13g2_buf_2
xck_b     CK1G      ck_a     vdd 0 sg13g2_buf_8
xckb_a    ckb_a     ckb_src  vdd 0 sg13g2_buf_2
xckb_b    CK1GB     ckb_a    vdd 0 sg13g2_buf_8

* Reset is released near a falling edge of CK1G, half a period from either rising edge.
vrst      rst_src   0  pwl(0 0 {trel} 0 {trel+50p} {vdd})
xrst      RSTB      rst_src  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Divider and slice clock route
* ------------------------------------------------------------------------------

xdiv      CK1G CK1GB RSTB CK500 CK500B CK250 CK250B vdd_div 0 tx_div

* route of about 1 mm across the slice on each clock
xroute_ck1g    CK1G    0 cparasitic c=200f
xroute_ck1gb   CK1GB   0 cparasitic c=200f
xroute_ck500   CK500   0 cparasitic c=200f
xroute_ck500b  CK500B  0 cparasitic c=200f
xroute_ck250   CK250   0 cparasitic c=200f
xroute_ck250b  CK250B  0 cparasitic c=200f

* Each clock carries 16 more ser8 inputs. They are the ser8 input buffer
* (0.5u/1u, then the local driver and its net) with every device at m = 16.
.subckt clock_tap in vdd vss wn=1u cnet=10f
xmp_a  mid  in   vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xmn_a  mid  in   vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xmp_b  out  mid  vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ad={0.68u*wn} as={0.68u*wn} pd={4*wn+0.68u} ps={4*wn+0.68u} m=16
xmn_b  out  mid  vss vss sg13_lv_nmos w={wn} l=0.13u ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u} m=16
xw_mid mid  vss  cparasitic c=16f
xw_out out  vss  cparasitic c={16*cnet}
.ends clock_tap

* cnet stands for the local net and the latch and mux clock gates on it
xtap_ck250   CK250   vdd 0 clock_tap wn=2u cnet=90f
xtap_ck250b  CK250B  vdd 0 clock_tap wn=2u cnet=90f
xtap_ck500   CK500   vdd 0 clock_tap wn=1u cnet=35f
xtap_ck500b  CK500B  vdd 0 clock_tap wn=1u cnet=35f
xtap_ck1g    CK1G    vdd 0 clock_tap wn=1u cnet=25f
xtap_ck1gb   CK1GB   vdd 0 clock_tap wn=1u cnet=25f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
op
let vh = 0.5*v(vdd)
set vhalf = "$&vh"

* Raise CK1G in fixed steps and count divided edges over 16 CK1G periods,
* starting 8 periods after release. The sweep stops at the first miss.
set fmax = 1
set failed = 0
foreach step 800p 666.67p 571.43p 500p 444.44p 400p 333.33p 285.71p
  if $failed eq 0
    alterparam tper=$step
    alterparam trel=1.37n
    reset
    let period = $step
    let tstop = 1.4n + 26*period
    save CK1G CK500 CK250 RSTB
    tran 2p $&tstop 0 20p
    linearize
    let period = $step
    let tstep = 2p
    let i1 = floor((1.42n + 8*period)/tstep)
    let i2 = i1 + floor(16*period/tstep)
    let c1 = v(CK1G)[i1,i2] gt $vhalf
    let c5 = v(CK500)[i1,i2] gt $vhalf
    let c2 = v(CK250)[i1,i2] gt $vhalf
    let n = length(c1)
    let r1 = (c1[1,n-1] - c1[0,n-2]) gt 0
    let r5 = (c5[1,n-1] - c5[0,n-2]) gt 0
    let r2 = (c2[1,n-1] - c2[0,n-2]) gt 0
    let n1 = mean(r1)*(n-1)
    let n5 = mean(r5)*(n-1)
    let n2 = mean(r2)*(n-1)
    if (floor(n1 + 0.5) eq 16) and (floor(n5 + 0.5) eq 8) and (floor(n2 + 0.5) eq 4)
      let fpass = floor(1e-7/period + 0.5)/100
      set fmax = "$&fpass"
    else
      set failed = 1
    end
  end
end
echo "div_fmax_ghz = $fmax"
.endc

.end
