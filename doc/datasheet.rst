.. ------------------------------------------------------------------------------
.. datasheet.rst    Lustrel lane datasheet
.. ------------------------------------------------------------------------------

========================
Lustrel die-to-die lane
========================

Lustrel carries sixteen 2 Gb/s NRZ data lanes and one forwarded half-rate clock
from a packet-core die to a port chiplet over 4 mm twisted differential pairs
on a silicon interposer. It is designed in IHP SG13G2 on sg13_lv devices at
1.2 V. The transmitter drives each wire through a capacitor with a resistor in
parallel into a low-ohmic termination, so the line swing is low and the edges
are boosted. The receiver samples each lane with two half-rate double-tail
slicers that carry capacitive offset trim, clocked by the forwarded clock
through a per-lane switched-capacitor delay line. SystemVerilog logic trains
every lane by itself.

Every figure below is marked with its source. Schematic means an ngspice run
of the hand-written netlists on the kit's models, extracted means the same with
the slicer pair simulated from its drawn and extracted layout (capacitance
only), model means the peak-distortion model built from block runs at the same
corner, and logic means the SystemVerilog in Icarus or through the OpenROAD
flow. The slicer pair is extracted in every bench of the lane. Each figure
names the run that made it.

1 Features
==========

The lane has the following features.

- Sixteen data lanes and one forwarded 1 GHz clock lane a slice, 2 Gb/s NRZ
  each, 4 mm of interposer pair with 3.0 dB of loss at 1 GHz and 150 fF of pad
  and ESD at each end.
- Capacitive pre-emphasis driver: an inverter, C_s = 93 fF (cap_cmim) in
  parallel with R_s = 1.0 kOhm (rppd), into R_t = 100 Ohm (rppd) to VTERM. With
  R_s C_s matched to R_t C_rx the network is a compensated divider, and the
  DC level is 2 k VDD with k = 0.088 at both resistor corners.
- Twisted pairs, one twist on even pairs and two on odd pairs, placed by the
  channel model for the chosen terminations.
- Two double-tail slicers a lane on the two edges of the half-rate clock,
  each with a 5-bit capacitive trim DAC and input switches that isolate the
  line during calibration.
- dly_sc, a 7-bit switched-capacitor delay line per lane with more than one UI
  plus the widest eye of range.
- Training logic at 125 MHz on 16-bit words: offset calibration, delay sweep,
  framing on a marker word, lane alignment and lock, with a time-out in every
  state and a register block.
- Peak-distortion model of all sixteen lanes at an estimated 1e-15, with
  crosstalk, supply noise and the slicer's offset at both edges.

2 Block diagram
===============

The lane data path and the forwarded clock are shown below.

::

   TX die                                     interposer               RX die
   16:8 stage -> ser8 (8:4, 4:2, 2:1) -> tx_drv -> pad_esd -> 4 mm pair -> pad_esd -> rx_term
     250 MHz      static latches        C_s || R_s   150 fF    twisted      150 fF     R_t to VTERM
                    ^ tx_div                                                     |
     CK1G ----------+-> 2:1 mux (1010) -> tx_drv -> clock pair -> clk_rx -> dly_sc (per lane)
                                                                                 |
                                           rx_slicer (2 double-tail + latch, trim) <-+
                                                -> des8 (1:8) -> 8 bit at 250 MHz -> logic

The blocks are given in the following table. Each is one SPICE subcircuit in
circuits/, and the TX slice, the interposer and the RX slice are parent
subcircuits that every bench includes.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Function
     - Devices
   * - tx_div
     - divide by 2 and by 4 of CK1G, one a slice, reset released in the CK1G
       domain
     - static dividers
   * - ser8
     - 8:1 serialiser of static latches, 8:4 at 250 MHz, 4:2 at 500 MHz,
       half-rate 2:1 at 1 GHz
     - ser_latch, ser_mux
   * - tx_drv
     - pre-driver, final inverters, C_s and R_s on each side
     - 4u/8u final inverters
   * - pad_esd
     - kit ESD diodes and pad metal, 150 fF
     - diodevdd_2kv, diodevss_2kv
   * - interposer
     - bundle of three coupled pairs, aggressor, victim, aggressor, with twists
     - RLGC ladder with skin and dielectric loss
   * - rx_term
     - R_t of 100 Ohm a side to VTERM
     - rppd
   * - clk_rx
     - two resistively loaded differential stages, AC-coupled self-biased
       inverters and drivers, behind an RC filter of its rail
     - one a slice
   * - dly_sc
     - delay stages with binary-weighted switched capacitors, 7-bit code
     - one a lane
   * - rx_slicer
     - two double-tail slicers with output latches, trim DACs and CAL input
       switches
     - drawn and extracted
   * - des8
     - 1:8 deserialiser with its dividers, word clock CKW at 250 MHz
     - des_dff

3 Pins and registers
====================

The pins of the lane's analog parents are listed in the following table. Bus
pins are separate ports (CODE0 to CODE6), and supplies are the last ports of
every subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Pin
     - Parent
     - Dir
     - Function
   * - D0 to D7
     - lane_tx
     - in
     - serialiser word, bit 0 sent first, captured on the falling edge of
       CK250
   * - CK250, CK500, CK1G and complements
     - lane_tx
     - in
     - clocks from tx_div
   * - P, N
     - lane_tx, lane_rx
     - out, in
     - line pair
   * - VTERM
     - lane_rx
     - in
     - termination and input common mode, 0.70 V
   * - CK, CKB
     - lane_rx
     - in
     - CMOS forwarded clock from clk_rx
   * - CODE0 to CODE6
     - lane_rx
     - in
     - delay code, static during a run
   * - TRIM0_0 to TRIM1_4
     - lane_rx
     - in
     - trim codes of slicer 0 and slicer 1, bit 4 the sign
   * - CAL
     - lane_rx
     - in
     - opens the input switches and ties both slicer inputs to VTERM
   * - RSTB
     - lane_rx
     - in
     - des8 reset, asserted while a delay code is written
   * - W0 to W7, CKW
     - lane_rx
     - out
     - received word and its 250 MHz word clock
   * - VDD_SER, VDD_DRV, VDD_SLC, VDD_DLY, VDD_DES, VSS
     - lane_tx, lane_rx
     - supply
     - separate pins so each block's energy can be read, all on the die rail

The logic's pins and its registers are given in full in doc/logic.rst sections
2 and 3. Every read of lustrel_rx returns its word two clk cycles after the
address, which need only be valid in the first cycle. The receive registers are
summarised in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Address
     - Name
     - Use
   * - 0x00
     - CONTROL
     - start training, skip calibration or sweep, select mission mode
   * - 0x01
     - ENABLE
     - lane enable mask
   * - 0x02
     - LOCK
     - lock per lane, lanes aligned, alignment failed
   * - 0x03
     - FAILURES
     - calibration and training fail flags per lane
   * - 0x10 + L
     - STATUS
     - state, delay code, trim codes, slip and deskew of lane L
   * - 0x20 + L
     - EYE
     - lowest and highest code of the kept eye
   * - 0x30 + L
     - ERRORS
     - word errors after lock, marker errors in mission mode
   * - 0x40 + L
     - OVERRIDE
     - delay and trim codes used when the sweep or calibration is skipped

4 Operating conditions
======================

The operating conditions are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.14
     - 1.20
     - 1.26
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - VTERM (V)
     -
     - 0.70
     -
   * - Data rate a lane (Gb/s)
     -
     - 2
     -
   * - Forwarded clock (GHz)
     -
     - 1
     -
   * - Logic core clock (MHz)
     -
     - 125
     -

The sign-off corners are given in the following table. The seven crossed
corners in benches/crossed.toml are run outside CI by make target.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - typical
     - tt
     - 1.20
     - 27
     - typ
   * - slow
     - ss
     - 1.14
     - 125
     - wcs
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - fast
     - ff
     - 1.26
     - -40
     - bcs

VTERM is a bench source that both sources and sinks current. Its sourced
current is charged at VDD in the energy figures, as a push-pull regulator on
the RX die would draw it. Each die is fed through a bump network of 0.11 Ohm
and 0.21 nH a supply path with 1.6 nF of on-die MOS decap for a slice.

5 Electrical characteristics
============================

The lane's figures over the locked corners are given in the following table.
The lane rows come from the lane bench (`signoff sim signoff/lustrel.toml lane
--corner C`) on the extracted double-tail pair, with both aggressor lanes
switching and both dies' bump networks in place. The driver-to-slicer rows come
from the link bench (`signoff sim signoff/lustrel.toml link --corner C`).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 10 12

   * - Parameter
     - typical
     - slow
     - slow_cold
     - fast
     - Limit
     - Source
   * - PRBS7 errors at 2 Gb/s, bits compared
     - 0 of 256
     - 0 of 256
     - 0 of 256
     - 0 of 256
     - 0, 254
     - extracted
   * - Eye height at the best phase (mV)
     - 169
     - 151
     - 157
     - 184
     -
     - extracted
   * - Eye width (ps)
     - 489
     - 482
     - 484
     - 492
     -
     - extracted
   * - Model error on eye height / width (%)
     - 1.35 / 2.04
     - 2.20 / 3.22
     - 1.79 / 2.84
     - 1.23 / 1.47
     - 20 (height)
     - model, extracted
   * - Energy per bit (pJ/bit)
     - 2.15
     - 1.91
     - 1.77
     - 2.51
     - 8 (stretch 4)
     - extracted
   * - Link eye height at the sampling instants, aggressors switching (mV)
     - 154.6
     - 141.4
     - 144.4
     -
     - 60 (slow)
     - extracted
   * - Link eye width at the sampling instants, aggressors switching (UI)
     - 0.978
     - 0.965
     - 0.969
     -
     - 0.6 (slow)
     - extracted
   * - Eye-height loss, aggressors switching (%)
     - 0.08
     -
     -
     -
     - 15
     - extracted
   * - Eye-height loss under 50 mVpp at 125 MHz / 1 GHz (%)
     - 8.94 / 1.72
     - 54.9 / 3.15
     - 41.9 / 2.34
     - 7.74 / 1.22
     - 20 (typical)
     - extracted
   * - Twist gain against an untwisted bundle (points)
     - 3.60
     -
     -
     -
     - 1
     - extracted

Every figure of the table comes from CI's `signoff run` on a clean clone of
commit 8d84d8a, except the ripple losses at slow, slow_cold and fast, which
come from make ripple on the tree of commit 0a7aa71, before training measured
the trained code's edges, and have not been run since. At 2.5 Gb/s the lane
(stretch bench lane_2g5, typical, same CI run) made no error in 256 bits, with
181 to 205 ps of margin on each side of both slicers (README section 2.9). The link figures are taken on the eye
sampled at each slicer's clock edges plus its sampling instant, at the code
trained on the model at the corner, and no decision of the slicers was wrong
in any case.

The receiver's block figures are given in the following table. The slicer rows
come from `signoff sim signoff/slicer.toml offset --corner C` (30 mismatch
samples) and from the slicer bench, the offset-calibration rows from the lane
configuration's offset bench at typical, the delay-line rows from the delay
bench in CI, and the clk_rx rows from the clkrx bench
(`signoff sim signoff/lustrel.toml clkrx --corner C`).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 10 12

   * - Parameter
     - typical
     - slow
     - slow_cold
     - fast
     - Limit
     - Source
   * - Trimmed offset, worse slicer of 30 samples (mV)
     - 5.31
     -
     - 7.74
     -
     - 12
     - extracted
   * - Untrimmed offset sigma (mV)
     - 8.1
     -
     - 7.1
     -
     -
     - extracted
   * - Trim range up / down (mV)
     - 47.8 / 49.7
     -
     - 26.5 / 29.2
     -
     - 4.5 sigma
     - extracted
   * - Offset after calibration with PRBS7 on the line (mV)
     - 4.81
     -
     -
     -
     - 12
     - extracted
   * - Offset beyond the trim range flagged
     - yes
     -
     -
     -
     - yes
     - extracted, logic
   * - Delay-line range (ps)
     - 1496
     - 2235
     - 2164
     - 1001
     - 520
     - extracted load
   * - Largest delay step (ps)
     - 13.2
     - 23.2
     - 20.7
     - 9.2
     - 32
     - extracted load
   * - Narrowest CKO or CKOB pulse (ps)
     - 480
     - 472
     - 472
     - 487
     - 400
     - extracted load
   * - clk_rx duty-cycle error at 150 mVpp (ps)
     - 1.60
     - 1.24
     - 3.01
     - 1.21
     - 20
     - schematic
   * - clk_rx edges lost after a -50 mV rail step
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - clk_rx duty-cycle error under 50 mVpp at 1 GHz (ps)
     - 3.30
     - 5.46
     - 10.1
     - 1.85
     - 20
     - schematic

The trimmed offsets come from CI's `signoff run signoff/slicer.toml` with the
shortened calibration search. The trim range comes from the slicer bench, which is not
run in CI.

6 Timing and training
=====================

ser8 takes each 8-bit word on the falling edge of CK250, so the logic's launch
on the rising edge keeps half a period of margin, and bit 0 is sent first. One
tx_div serves the slice, and its reset is released in the CK1G domain, so every
lane's serialiser shares one phase. The forwarded clock is sent through the
same final mux, driver and termination as the data.

At the RX, slicer 0 samples on the rising edge of CKS and slicer 1 on the
rising edge of CKSB. des8 retimes D1 onto D0, divides by 2 and by 4 from CKS,
and presents each 8-bit word with its word clock CKW. The words change 157 to
180 ps after the CKW falling edge at fast and 324 to 376 ps at slow (des8 bench,
schematic), inside the half period before the logic's rising-edge capture.

The logic trains each lane by itself in four states, each with a time-out:
offset calibration by successive approximation with the slicer inputs tied to
VTERM, a delay sweep that keeps the centre of the widest error-free run of
codes, framing on the 0x00FF marker that replaces every 64th word, and lock.
des8 is held in reset while a code is written, and the lane's FIFO is reset
after the last write. The training trace of one lane, from the logic bench on
the model's lane tables, is plotted below.

.. image:: img/training_trace.png

The delay and trim codes are taken from training on the model at the same
corner, and the transistor lane's words are framed by lustrel_rx itself. The
slicer decides at its sampling instant, 146 to 152 ps after its clock edge at
typical, 186 to 200 ps at the slow corners and 110 to 112 ps at fast (model
block runs in CI, extracted pair), and training centres that instant in the
model's eye. The model places each code's clock edge from the skew run at code
0 and the bit-weight sum of dly_sc, and after each training it measures the
trained code's edges in the placed run, with both dies on the lane's bump
networks, and moves onto them before training again. The codes trained at
typical, slow, slow_cold and fast are 41, 42, 14 and 60 (lane bench on the
extracted pair, commit c847456 outside CI and CI's run of commit 8d84d8a).

The sampling margins on transistors are given in the following table, from
the same lane runs. Each is the distance from the trained clock edge to the
edge of the error-free span of clock phases, found by replaying the lane's
recorded line into the extracted pair with a sliding clock. The model's phase
is held against the lane's own edge and against the span centre, each plus
the sampling instant, and the worse is the figure.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Slicer 0, early / late margin (ps)
     - 255 / 245
     - 282 / 206
     - 253 / 252
     - 251 / 250
   * - Slicer 1, early / late margin (ps)
     - 243 / 263
     - 251 / 197
     - 232 / 249
     - 236 / 253
   * - Model against the lane's own edge, worse slicer (ps)
     - 2.7
     - 1.9
     - 0.8
     - 1.2
   * - Model against the span centre, worse slicer (ps)
     - 10.8
     - 39.5
     - 8.5
     - 7.0

The limit on the model's phase is 16 ps, missed at slow (section 10).
Drift with temperature is held by margin: the lane trained at one extreme of
the slow corner and run at the other made no error in 256 bits either way,
with early margins down to 90 ps (make drift, extracted pair).

Supply is not held after training. The lane was trained at the typical
corner and run with those codes at the typical process and temperature at
1.14 V and at 1.26 V (make supply, bench lane_supply, schematic lane with the
extracted slicer pair). Block runs and training take 1.2 V, and the lane deck
and the margin decks take the supply of the run. The results are given in
the following table, with the lane bench at typical for comparison (make lane
on a fresh clone of commit 05acf83).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - Commit
     - 574ecab
     - 05acf83
     - 72cceee
   * - Codes (delay, trim0, trim1)
     - 41, 16, 16
     - 41, 16, 16
     - 41, 16, 16
   * - Errors
     - 32 in 264 bits
     - 0 in 256 bits
     - 0 in 264 bits
   * - Slicer 0 edge after the data crossing (ps)
     - 348.2
     - 105.7
     - -88.8
   * - Slicer 1 edge after the data crossing (ps)
     - 339.9
     - 97.5
     - -93.6
   * - Slicer 0, early / late margin (ps)
     - 21.3 / not found
     - 255.4 / 244.9
     - 42.9 / 450.3
   * - Slicer 1, early / late margin (ps)
     - -4.6 / not found
     - 243.1 / 262.8
     - 40.6 / 465.1
   * - Model error, worse slicer (%)
     - not taken
     - 1.35
     - 6.78

The edges move about 240 ps later at 1.14 V and about 190 ps earlier at
1.26 V, as the RX clock path's 4 ps/mV predicts. At 1.14 V each slicer then
samples at the boundary with the next bit, although the line's eye at the
best phase stays open (158.9 mV, 487 ps). Every error falls on the bits of
one slicer, and each is a bit after two equal bits that took their value.
The margin decks see each trained edge at the early edge of the next bit's
span and find no wrong decision in about 490 ps after it, so the bench fails
with its late margins not found. The early margins at 1.14 V were taken from
the decks' decisions in that run folder by the span rule of lustrel.margin,
applied to the early edge alone. lustrel_rx finds no marker in those words,
and the transistor eye at a slicer's sampling phase is closed, so no model
error is taken there. At 1.26 V the model error holds the 1.2 V model
against the lane at 1.26 V.

7 Energy
========

The lane's energy per bit, with one sixteenth of the clock lane, tx_div and
clk_rx, and the lane's own delay line, is 2.15, 1.91, 1.77 and 2.51 pJ/bit at
typical, slow, slow_cold and fast (lane bench on the extracted pair in CI). The limit
is 8 pJ/bit at typical and the stretch goal 4 pJ/bit. VTERM current is charged
at VDD.

The split at typical is given in the following table, from the same CI run of
the lane bench.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Account
     - Energy (pJ/bit)
   * - ser8
     - 0.18
   * - tx_drv
     - 0.25
   * - rx_slicer
     - 0.47
   * - des8
     - 0.24
   * - dly_sc at code 41
     - 0.78
   * - VTERM of the lane
     - 0.11
   * - clock lane, tx_div and clk_rx, one sixteenth
     - 0.10
   * - Total
     - 2.15

8 Model
=======

The peak-distortion model (lustrel/model.py) reads the victim's rising and
falling step responses, both crosstalk step responses for the even and odd
twist patterns, the clock-to-data skew from the final TX mux to each slicer's
clock edge, each slicer's sampling instant after its edge, the dly_sc delay of
code 0 and of each bit, the slicer's offset, trim step and resolution, and the
noise of the slicer input and the clock path, all from block runs at the same
corner
(`signoff sim signoff/lustrel.toml model --corner C`). It evaluates all sixteen
lanes, each with its twist pattern and two aggressors, and counts the trimmed
offset and the resolution at both edges of the eye. The eye is estimated at
1e-15 from the stated Gaussian noise and jitter, and a short transistor run
proves no such rate.

The model's assumptions and results are given in the following table, from
CI's model bench in the run of commit 8d84d8a. The clock path's sensitivity is
taken at the model bench's own trained code, which can lie one UI from the
lane's (113 against 14 at slow_cold).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Eye height at an estimated 1e-15, worst lane (mV)
     - 163.0
     - 138.8
     - 142.1
     - 179.4
   * - Eye width at an estimated 1e-15 (UI)
     - 0.936
     - 0.899
     - 0.879
     - 0.961
   * - Sampling instant after the clock edge, slicer 0 / 1 (ps)
     - 152 / 146
     - 200 / 194
     - 194 / 186
     - 112 / 110
   * - Assumed noise at the slicer input (mV rms)
     - 0.128
     - 0.148
     - 0.114
     - 0.112
   * - Assumed clock jitter (ps rms)
     - 0.328
     - 0.581
     - 0.396
     - 0.204
   * - Sixteen-lane rail noise (mVpp)
     - 4.28
     - 3.44
     - 3.52
     - 4.92
   * - Clock path sensitivity at the trained code (ps/mV)
     - 4.78
     - 6.84
     - 10.50
     - 2.55

The limits are 25 mV and 0.3 UI. The margin scan at typical, the eye height
against sampling phase, is plotted below.

.. image:: img/margin.png

9 Layout
========

The slicer pair is drawn by layout/rx_slicer.py from the kit's PCells and
standard cells, with slicer 1 a mirror of slicer 0 and each input pair split
ABBA. It passes the kit's KLayout DRC and matches its schematic in LVS (192
devices, 20 ports) on 3182 um², with 679 fF of extracted wiring capacitance
(`signoff run signoff/slicer.toml`). Every bench of the lane simulates it
extracted. The layout is plotted below.

.. image:: img/rx_slicer_layout.png

Both logic tops are routed by the stock OpenROAD flow with no violation, and
both meet setup and hold at the slow and fast corners with a 5 % derate (flow
bench in CI's `signoff run` on a clean clone of 3824512, routed layout). lustrel_tx
takes 169,884 um² (6,559 cells), with setup slack 0.37 and 1.08 ns and hold
slack 0.19 and 0.07 ns at slow and fast. lustrel_rx is built from sixteen
copies of one hardened rx_lane in a row and takes 1,194,482 um² (64,037 cells),
with setup slack 0.15 and 1.07 ns and hold slack 0.25 and 0.09 ns. The flow
bench runs in CI. Both routed tops are plotted below.

.. image:: img/lustrel_tx_routed.png

.. image:: img/lustrel_rx_routed.png

The channel's differential insertion loss is 3.0 dB at 1 GHz between 100 Ohm
ports, from the channel model, as plotted below.

.. image:: img/channel_loss.png

The lane eyes at typical and at slow, at the slicer input, are plotted below
(lane bench in CI, extracted slicer pair).

.. image:: img/lane_eye.png

.. image:: img/lane_eye_slow.png

10 Limitations
==============

The following items are open, each listed in signoff/pending with its best
figure.

- The slicers are double-tail latches where the specification names StrongARM
  slicers. The drawn StrongARM pair made 64 errors in 272 bits at slow_cold,
  because at 0.70 V of input common mode its input pair has about 0.1 V of
  overdrive at ss, 1.14 V, -40 C and it resolved 30 mV only 380 ps after its
  clock edge. The double-tail latch keeps the StrongARM's clocked, dynamic
  first stage and regenerates in a second stage from the full supply.
- The RX clock path turns rail noise into sampling jitter. On the eye sampled
  at the slicers' own instants, 50 mVpp at 125 MHz costs 54.9 % at slow and
  41.9 % at slow_cold (make ripple), where the slicer edges move 216 and
  276 ps peak to peak, against 20 % at typical, the only corner with a limit.
- The model places each slicer's clock edge within 2.7 ps of the lane's own
  at every locked corner, but at slow its eye centre lies 27 to 38 ps later
  than the centre of the transistor span, so the model's phase misses its
  16 ps there (39.5 ps, lane bench outside CI), where the slicer's rising and
  falling sampling instants part by about 60 ps.
- Drift is held by margin and has been run both ways at the slow process and
  supply without error, but the codes trained hot leave the cold lane 90 ps
  from the early edge of its span (V4).
- Supply is not held after training. With the codes trained at typical, the
  lane makes 32 errors in 264 bits at 1.14 V, and at 1.26 V its early margins
  fall to 43 and 41 ps (make supply), because the RX clock path moves about
  4 ps per mV of rail. The quiet clock path is the fix.
- The operating-point sweep of dly_sc needs source stepping at code 0 at
  typical, slow and fast and finds no point at slow_cold, so the delay bench's
  own operating-point row is not met after three attempts. The kit's device
  models have no voltage limiting, and Newton from zero fails behind four or
  more CMOS stages.
- The whole lane ran at the seven crossed corners with no error, with the
  model's sampling phase up to 46.6 ps from the centre of the transistor
  span (fs_cold_low_bcs, lane bench on commit 84e7a87, schematic with the
  extracted pair). Those runs came before the skew run's launch through ser8
  and the placed run, and have not been repeated since.
- lane_2g5, the 2.5 Gb/s stretch, made no error in 256 bits at typical
  (CI run of commit 8d84d8a), but dly_sc's narrowest output pulse is about
  387 ps there against the 400 ps half-period, and the logic's timing has
  not been checked at the 2.5 Gb/s clocks. The drawn slicer's configuration
  passed its release check, and the lane configuration's failed on its open
  items (README section 3).
- The slicer's trim range at slow_cold (+26.5/-29.2 mV) is short of 4.5 sigma
  of its untrimmed offset (32 mV), and its thresholds after a 1 and after a 0
  differ by 7.5 mV there.
- The flow's final reports list fanout violations of 9 to 16 against the
  limit of 8 on seven nets of the two tops, which no row judges yet, and no
  antenna cell is placed at the edges of the hardened rx_lane.
- The bit-weight sum of dly_sc is up to 173 ps short of the measured delay at
  slow.

A run of a few hundred bits shows only that the bits compared arrived without
error, and ngspice's devices are silent in transient. The channel is the
project's own model, and no compliance with a standard is claimed.
