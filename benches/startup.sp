ser8 and tx_div start-up from reset
* ------------------------------------------------------------------------------
* startup.sp    serialiser start-up from reset, words compared
* ------------------------------------------------------------------------------

.include circuits/ser8.sp

.param tper = 1n
.param tdel = 0.2n
.param trel = 5.87n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vser      vdd_ser   0  {vdd}
vdiv      vdd_div   0  {vdd}
vbench    vdd       0  {vdd}
vterm     vterm     0  0.7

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
* Logic stand-in
* ------------------------------------------------------------------------------

* clock-tree insertion delay of the logic, ten buffers
xtree0    ck_tree0  CK250     vdd 0 sg13g2_buf_2
xtree1    ck_tree1  ck_tree0  vdd 0 sg13g2_buf_2
xtree2    ck_tree2  ck_tree1  vdd 0 sg13g2_buf_2
xtree3    ck_tree3  ck_tree2  vdd 0 sg13g2_buf_2
xtree4    ck_tree4  ck_tree3  vdd 0 sg13g2_buf_2
xtree5    ck_tree5  ck_tree4  vdd 0 sg13g2_buf_2
xtree6    ck_tree6  ck_tree5  vdd 0 sg13g2_buf_2
xtree7    ck_tree7  ck_tree6  vdd 0 sg13g2_buf_2
xtree8    ck_tree8  ck_tree7  vdd 0 sg13g2_buf_2
xtree9    ck_logic  ck_tree8  vdd 0 sg13g2_buf_2
xw_tree   ck_logic  0 cparasitic c=20f
xtie      reset_b   vdd 0 sg13g2_tiehi

* PRBS7 (x^7 + x^6 + 1, seed all ones) in bytes, bit 0 first. A word is held
* from 8.7 ns + 4k ns, so it changes about 2 ns away from a launch edge.
vword0    word0_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 12.7n {vdd} 12.75n 0 24.7n 0 24.75n {vdd} 28.7n {vdd} 28.75n 0 32.7n 0 32.75n {vdd} 40.7n {vdd} 40.75n 0)
vword1    word1_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 12.7n {vdd} 12.75n 0 20.7n 0 20.75n {vdd} 40.7n {vdd} 40.75n 0 44.7n 0 44.75n {vdd})
vword2    word2_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 12.7n {vdd} 12.75n 0 24.7n 0 24.75n {vdd} 28.7n {vdd} 28.75n 0 36.7n 0 36.75n {vdd} 40.7n {vdd} 40.75n 0)
vword3    word3_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 12.7n {vdd} 12.75n 0 16.7n 0 16.75n {vdd} 24.7n {vdd} 24.75n 0 28.7n 0 28.75n {vdd} 44.7n {vdd} 44.75n 0)
vword4    word4_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 12.7n {vdd} 12.75n 0 16.7n 0 16.75n {vdd} 20.7n {vdd} 20.75n 0 28.7n 0 28.75n {vdd} 32.7n {vdd} 32.75n 0 36.7n 0 36.75n {vdd})
vword5    word5_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 16.7n {vdd} 16.75n 0 24.7n 0 24.75n {vdd} 28.7n {vdd} 28.75n 0 32.7n 0 32.75n {vdd} 36.7n {vdd} 36.75n 0 40.7n 0 40.75n {vdd} 44.7n {vdd} 44.75n 0)
vword6    word6_src 0 pwl(0 0 8.7n 0 8.75n {vdd} 12.7n {vdd} 12.75n 0 36.7n 0 36.75n {vdd} 40.7n {vdd} 40.75n 0)
vword7    word7_src 0 pwl(0 0 20.7n 0 20.75n {vdd} 24.7n {vdd} 24.75n 0 28.7n 0 28.75n {vdd} 32.7n {vdd} 32.75n 0 44.7n 0 44.75n {vdd})

xwbuf0    word0     word0_src vdd 0 sg13g2_buf_1
xwbuf1    word1     word1_src vdd 0 sg13g2_buf_1
xwbuf2    word2     word2_src vdd 0 sg13g2_buf_1
xwbuf3    word3     word3_src vdd 0 sg13g2_buf_1
xwbuf4    word4     word4_src vdd 0 sg13g2_buf_1
xwbuf5    word5     word5_src vdd 0 sg13g2_buf_1
xwbuf6    word6     word6_src vdd 0 sg13g2_buf_1
xwbuf7    word7     word7_src vdd 0 sg13g2_buf_1
xlaunch0  D0 launch0_n ck_logic word0 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch1  D1 launch1_n ck_logic word1 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch2  D2 launch2_n ck_logic word2 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch3  D3 launch3_n ck_logic word3 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch4  D4 launch4_n ck_logic word4 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch5  D5 launch5_n ck_logic word5 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch6  D6 launch6_n ck_logic word6 reset_b vdd 0 sg13g2_dfrbp_1
xlaunch7  D7 launch7_n ck_logic word7 reset_b vdd 0 sg13g2_dfrbp_1

* route from the logic to the serialiser
xw_d0     D0  0 cparasitic c=15f
xw_d1     D1  0 cparasitic c=15f
xw_d2     D2  0 cparasitic c=15f
xw_d3     D3  0 cparasitic c=15f
xw_d4     D4  0 cparasitic c=15f
xw_d5     D5  0 cparasitic c=15f
xw_d6     D6  0 cparasitic c=15f
xw_d7     D7  0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Serialiser and its load
* ------------------------------------------------------------------------------

xser      D0 D1 D2 D3 D4 D5 D6 D7 CK250 CK250B CK500 CK500B CK1G CK1GB Y YB vdd_ser 0 ser8
xdrv      Y YB pad_p pad_n vdd 0 tx_drv
xterm     pad_p pad_n vterm 0 rx_term

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
* expected serial stream, word 0 bit 0 first
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let words = 10
let tstep = 5p
let period = 1n

save CK1G RSTB CK500 CK250 ck_logic D0 Y YB vser#branch vdiv#branch vdd
tran 5p 56n 0 50p
linearize

let vh = 0.5*v(vdd)[100]
set vhalf = "$&vh"
let ckv = v(CK1G)
let rsv = v(RSTB)
let c5v = v(CK500)
let c2v = v(CK250)
let lgv = v(ck_logic)
let d0v = v(D0)
let ydiff = v(Y) - v(YB)

* release and the first CK1G rising edge after it (edge 1)
let i = 0
while rsv[i] lt vh
  let i = i + 1
end
let irel = i
while ckv[i] gt vh
  let i = i + 1
end
while ckv[i] lt vh
  let i = i + 1
end
let iedge = i

* first rising edges of the divided clocks, counted in CK1G edges
let i = irel
while c5v[i] lt vh
  let i = i + 1
end
let ck500_first_edge = 1 + floor((i - iedge)*tstep/period)
let i = irel
while c2v[i] lt vh
  let i = i + 1
end
let i250 = i
let ck250_first_edge = 1 + floor((i - iedge)*tstep/period)
while lgv[i] lt vh
  let i = i + 1
end
let insertion_ns = (i - i250)*tstep*1e9

* Word 1 takes D0 from 1 to 0 on the second launch edge, and ser8 captures it
* on the next falling edge of CK250.
let i = i250 + floor(4*period/tstep)
while lgv[i] lt vh
  let i = i + 1
end
while d0v[i] gt vh
  let i = i + 1
end
let ilaunch = i
while c2v[i] gt vh
  let i = i + 1
end
let launch_margin_ns = (i - ilaunch)*tstep*1e9

* Word 0 leaves on edge 10, and every bit moves a fixed delay after a CK1G
* edge. That delay is taken from the first output transition after edge 10.
let ifirst = iedge + floor(9*period/tstep)
let i = ifirst
let start = ydiff[i] gt 0
while (ydiff[i] gt 0) eq start
  let i = i + 1
end
let half = period/2
let offset = (i - iedge)*tstep - half*floor((i - iedge)*tstep/half)
let clock_to_out_ps = offset*1e12
let latency_ns = ((ifirst - irel)*tstep + offset)*1e9

* sample every bit centre and count errored words
let word_errors = 0
let bits = 0
let k = 0
while k lt words
  let wrong = 0
  let j = 0
  while j lt 8
    let isample = ifirst + floor(((4*k + j/2)*period + offset + period/4)/tstep + 0.5)
    let got = ydiff[isample] gt 0
    if got ne expected[8*k + j]
      let wrong = 1
    end
    let bits = bits + 1
    let j = j + 1
  end
  let word_errors = word_errors + wrong
  let k = k + 1
end

* supply power over the compared words
let ilast = ifirst + floor(4*words*period/tstep)
let ser8_power_mw = -mean(i(vser)[ifirst,ilast])*2*vh*1e3
let tx_div_power_mw = -mean(i(vdiv)[ifirst,ilast])*2*vh*1e3

echo "word_errors = $&word_errors"
echo "bits = $&bits"
echo "latency_ns = $&latency_ns"
echo "ck500_first_edge = $&ck500_first_edge"
echo "ck250_first_edge = $&ck250_first_edge"
echo "clock_to_out_ps = $&clock_to_out_ps"
echo "insertion_ns = $&insertion_ns"
echo "launch_margin_ns = $&launch_margin_ns"
echo "ser8_power_mw = $&ser8_power_mw"
echo "tx_div_power_mw = $&tx_div_power_mw"
.endc

.end
