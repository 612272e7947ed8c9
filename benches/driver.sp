Lustrel driver to slicer bench
* ------------------------------------------------------------------------------
* driver.sp    driver to slicer path at 2 Gb/s
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* TX rail through one lane's share of the bump network
vtx        vdd_pkg   0         {vdd}
rbump_vdd  vdd_pkg   vdd_mid   1.76
lbump_vdd  vdd_mid   vdd_tx    3.36n
rbump_vss  vss_tx    vss_mid   1.76
lbump_vss  vss_mid   0         3.36n

* 100 pF MOS decap, 12.7 fF/um^2
xdecap     vss_tx vdd_tx vss_tx vss_tx sg13_lv_nmos w=10u l=5u ad=3.4p as=3.4p
+          pd=20.68u ps=20.68u m=158

vser       vdd_ser   vss_tx    {vdd}
vrx        vdd_rx    0         {vdd}
vterm      vterm     0         0.70

* ------------------------------------------------------------------------------
* PRBS7 source, last 2:1 stage of ser8
* ------------------------------------------------------------------------------

* PRBS7 (x^7 + x^6 + 1, seed all ones) follows 5 ns of zeros, split into even
* and odd bits at 1 Gb/s. Even bits are sent while CK1G is high, and each
* stream changes in the middle of its idle half.
vck        ck_src    vss_tx    pulse(0 {vdd} 0 50p 50p 450p 1n)
xck        ck        ck_src    vdd_ser vss_tx sg13g2_buf_2

vevn       even_src  vss_tx    pwl(
+ 0n 0 4.725n 0 4.775n {vdd} 8.725n {vdd} 8.775n 0 14.725n 0 14.775n {vdd}
+ 15.725n {vdd} 15.775n 0 20.725n 0 20.775n {vdd} 22.725n {vdd} 22.775n 0
+ 26.725n 0 26.775n {vdd} 27.725n {vdd} 27.775n 0 28.725n 0 28.775n {vdd}
+ 29.725n {vdd} 29.775n 0 32.725n 0 32.775n {vdd} 36.725n {vdd} 36.775n 0
+ 38.725n 0 38.775n {vdd} 39.725n {vdd} 39.775n 0 42.725n 0 42.775n {vdd}
+ 43.725n {vdd} 43.775n 0 44.725n 0 44.775n {vdd} 46.725n {vdd} 46.775n 0
+ 48.725n 0 48.775n {vdd} 51.725n {vdd} 51.775n 0 52.725n 0 52.775n {vdd}
+ 53.725n {vdd} 53.775n 0 54.725n 0 54.775n {vdd} 55.725n {vdd} 55.775n 0
+ 57.725n 0 57.775n {vdd} 62.725n {vdd} 62.775n 0 63.725n 0 63.775n {vdd}
+ 64.725n {vdd} 64.775n 0 68.725n 0 68.775n {vdd} 71.725n {vdd} 71.775n 0
+ 74.725n 0 74.775n {vdd} 75.725n {vdd} 75.775n 0 77.725n 0 77.775n {vdd}
+ 78.725n {vdd} 78.775n 0 80.725n 0 80.775n {vdd} 82.725n {vdd} 82.775n 0
+ 83.725n 0 83.775n {vdd} 85.725n {vdd} 85.775n 0 86.725n 0 86.775n {vdd}
+ 87.725n {vdd} 87.775n 0 88.725n 0 88.775n {vdd} 90.725n {vdd} 90.775n 0
+ 91.725n 0 91.775n {vdd} 95.725n {vdd} 95.775n 0 96.725n 0 96.775n {vdd}
+ 98.725n {vdd} 98.775n 0 101.725n 0 101.775n {vdd} 103.725n {vdd} 103.775n 0
+ 104.725n 0 104.775n {vdd} 105.725n {vdd} 105.775n 0 107.725n 0
+ 107.775n {vdd} 108.725n {vdd} 108.775n 0 109.725n 0 109.775n {vdd}
+ 112.725n {vdd} 112.775n 0 113.725n 0 113.775n {vdd} 116.725n {vdd}
+ 116.775n 0 118.725n 0 118.775n {vdd} 120.725n {vdd} 120.775n 0 122.725n 0
+ 122.775n {vdd} 123.725n {vdd} 123.775n 0 124.725n 0 124.775n {vdd}
+ 125.725n {vdd} 125.775n 0 126.725n 0 126.775n {vdd} 127.725n {vdd}
+ 127.775n 0 128.725n 0 128.775n {vdd} 135.725n {vdd} 135.775n 0 )
vodd       odd_src   vss_tx    pwl(
+ 0n 0 5.225n 0 5.275n {vdd} 8.225n {vdd} 8.275n 0 11.225n 0 11.275n {vdd}
+ 12.225n {vdd} 12.275n 0 14.225n 0 14.275n {vdd} 15.225n {vdd} 15.275n 0
+ 17.225n 0 17.275n {vdd} 19.225n {vdd} 19.275n 0 20.225n 0 20.275n {vdd}
+ 22.225n {vdd} 22.275n 0 23.225n 0 23.275n {vdd} 24.225n {vdd} 24.275n 0
+ 25.225n 0 25.275n {vdd} 27.225n {vdd} 27.275n 0 28.225n 0 28.275n {vdd}
+ 32.225n {vdd} 32.275n 0 33.225n 0 33.275n {vdd} 35.225n {vdd} 35.275n 0
+ 38.225n 0 38.275n {vdd} 40.225n {vdd} 40.275n 0 41.225n 0 41.275n {vdd}
+ 42.225n {vdd} 42.275n 0 44.225n 0 44.275n {vdd} 45.225n {vdd} 45.275n 0
+ 46.225n 0 46.275n {vdd} 49.225n {vdd} 49.275n 0 50.225n 0 50.275n {vdd}
+ 53.225n {vdd} 53.275n 0 55.225n 0 55.275n {vdd} 57.225n {vdd} 57.275n 0
+ 59.225n 0 59.275n {vdd} 60.225n {vdd} 60.275n 0 61.225n 0 61.275n {vdd}
+ 62.225n {vdd} 62.275n 0 63.225n 0 63.275n {vdd} 64.225n {vdd} 64.275n 0
+ 65.225n 0 65.275n {vdd} 72.225n {vdd} 72.275n 0 78.225n 0 78.275n {vdd}
+ 79.225n {vdd} 79.275n 0 84.225n 0 84.275n {vdd} 86.225n {vdd} 86.275n 0
+ 90.225n 0 90.275n {vdd} 91.225n {vdd} 91.275n 0 92.225n 0 92.275n {vdd}
+ 93.225n {vdd} 93.275n 0 96.225n 0 96.275n {vdd} 100.225n {vdd} 100.275n 0
+ 102.225n 0 102.275n {vdd} 103.225n {vdd} 103.275n 0 106.225n 0
+ 106.275n {vdd} 107.225n {vdd} 107.275n 0 108.225n 0 108.275n {vdd}
+ 110.225n {vdd} 110.275n 0 112.225n 0 112.275n {vdd} 115.225n {vdd}
+ 115.275n 0 116.225n 0 116.275n {vdd} 117.225n {vdd} 117.275n 0 118.225n 0
+ 118.275n {vdd} 119.225n {vdd} 119.275n 0 121.225n 0 121.275n {vdd}
+ 126.225n {vdd} 126.275n 0 127.225n 0 127.275n {vdd} 128.225n {vdd}
+ 128.275n 0 132.225n 0 132.275n {vdd} 135.225n {vdd} 135.275n 0 )

xevn_t     even_t    even_src  vdd_ser vss_tx sg13g2_buf_2
xevn_c     even_c    even_src  vdd_ser vss_tx sg13g2_inv_2
xodd_t     odd_t     odd_src   vdd_ser vss_tx sg13g2_buf_2
xodd_c     odd_c     odd_src   vdd_ser vss_tx sg13g2_inv_2

xmux_d     d         odd_t even_t ck vdd_ser vss_tx sg13g2_mux2_2
xmux_db    db        odd_c even_c ck vdd_ser vss_tx sg13g2_mux2_2

* ------------------------------------------------------------------------------
* Driver and TX pads
* ------------------------------------------------------------------------------

xdrv       d db txp txn vdd_tx vss_tx tx_drv
xpad_txp   txp vdd_tx vss_tx pad_esd
xpad_txn   txn vdd_tx vss_tx pad_esd

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

* 4 mm pair, one twist, interposer ground on node 0
.include channel/pair.sp
xchan      txp txn rxp rxn pair

* ------------------------------------------------------------------------------
* RX pads, termination and slicer load
* ------------------------------------------------------------------------------

xpad_rxp   rxp vdd_rx 0 pad_esd
xpad_rxn   rxn vdd_rx 0 pad_esd
xterm      rxp rxn vterm 0 rx_term

* Slicer input stand-in
xload_p    rxp 0 cparasitic c=10f
xload_n    rxn 0 cparasitic c=10f

* ------------------------------------------------------------------------------
* Pad capacitance probe
* ------------------------------------------------------------------------------

vprobe     probe 0 dc 0.70 ac 1
xpad_probe probe vdd_rx 0 pad_esd

.csparam vdd = {vdd}

.control

* ------------------------------------------------------------------------------
* Pad capacitance at the line common mode
* ------------------------------------------------------------------------------

ac lin 1 1g 1g
let pad_cap_ff = -imag(i(vprobe)) / (2 * pi * 1e9) * 1e15
echo "pad_cap_ff = $&pad_cap_ff"

* ------------------------------------------------------------------------------
* Transient, 254 bits compared
* ------------------------------------------------------------------------------

tran 5p 134n 0 5p
linearize

let ui     = 500p
let step   = 5p
let per_ui = ui / step
let nbits  = 254
let vd     = v(rxp) - v(rxn)
let vdata  = v(d)

* Bit 0 starts at the first rising edge of D after the zero preamble.
let first = 4n / step
while vdata[first] < vdd / 2
  let first = first + 1
end
let last = first + nbits * per_ui - 1

let supply = -i(vtx)
let source = -i(vterm)
let tx_power_mw = mean(supply[$&first,$&last]) * vdd * 1e3
let vterm_ua = mean(source[$&first,$&last]) * 1e6

* ------------------------------------------------------------------------------
* Bit labels from D at the centre of each bit
* ------------------------------------------------------------------------------

let label = vector(nbits)
let n = 0
while n < nbits
  let index = first + n * per_ui + per_ui / 2
  if vdata[index] > vdd / 2
    let label[n] = 1
  else
    let label[n] = 0
  end
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Eye height at each phase, 10 ps steps over one UI
* ------------------------------------------------------------------------------

* Sampling starts at the first zero crossing of the line.
let offset = 0
while vd[first + offset] < 0
  let offset = offset + 1
end

let best_height = -1
let best_phase = 0
let phase = 0
while phase < per_ui
  let low_one = 10
  let high_zero = -10
  let n = 0
  while n < nbits
    let sample = vd[first + offset + n * per_ui + phase]
    if label[n] > 0.5
      if sample < low_one
        let low_one = sample
      end
    else
      if sample > high_zero
        let high_zero = sample
      end
    end
    let n = n + 1
  end
  let height = low_one - high_zero
  if height > best_height
    let best_height = height
    let best_phase = phase
  end
  let phase = phase + 2
end

* ------------------------------------------------------------------------------
* Settled levels at the best phase
* ------------------------------------------------------------------------------

* PRBS7 holds runs of seven ones and six zeros, the longest it has.
let ones_level = 0
let zeros_level = 0
let run = 0
let previous = -1
let n = 0
while n < nbits
  if label[n] = previous
    let run = run + 1
  else
    let run = 1
  end
  let previous = label[n]
  let sample = vd[first + offset + n * per_ui + best_phase]
  if label[n] > 0.5
    if run = 7
      let ones_level = sample
    end
  else
    if run = 6
      let zeros_level = sample
    end
  end
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let eye_height_mv = best_height * 1e3
let sample_phase_ps = (offset + best_phase) * step * 1e12
let dc_level_mv = ones_level * 1e3
let dc_swing_mv = (ones_level - zeros_level) * 1e3
echo "bits = $&nbits"
echo "eye_height_mv = $&eye_height_mv"
echo "sample_phase_ps = $&sample_phase_ps"
echo "dc_level_mv = $&dc_level_mv"
echo "dc_swing_mv = $&dc_swing_mv"
echo "tx_power_mw = $&tx_power_mw"
echo "vterm_ua = $&vterm_ua"

.endc

.end
