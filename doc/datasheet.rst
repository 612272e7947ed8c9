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
   * - 0x05
     - SLIPS
     - RX FIFO overflow and underflow per lane, held until START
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

The sign-off corners are given in the following table. The nine crossed
corners in benches/crossed.toml are run outside CI by make target (section
4.1).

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

The crossed corners of the specification's ranges are given in the following
table. `make crossed BENCH=NAME` runs one `signoff sim` of a bench over all of
them side by side.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 22 22

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - slow_cold_bcs
     - ss
     - 1.14
     - -40
     - bcs
   * - slow_bcs
     - ss
     - 1.14
     - 125
     - bcs
   * - fast_hot_low
     - ff
     - 1.14
     - 125
     - bcs
   * - fast_hot_low_wcs
     - ff
     - 1.14
     - 125
     - wcs
   * - fast_cold_wcs
     - ff
     - 1.26
     - -40
     - wcs
   * - sf_hot_low_wcs
     - sf
     - 1.14
     - 125
     - wcs
   * - fs_cold_low_bcs
     - fs
     - 1.14
     - -40
     - bcs

VTERM is a bench source that both sources and sinks current. Its sourced
current is charged at VDD in the energy figures, as a push-pull regulator on
the RX die would draw it. Each die is fed through a bump network of 0.11 Ohm
and 0.21 nH a supply path with 1.6 nF of on-die MOS decap for a slice.

4.1 Crossed corners
-------------------

The crossed corners cross process, supply, temperature and passives inside
the ranges of section 4 and are given in the following table. No row is
judged at them.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - slow_cold_bcs
     - ss
     - 1.14
     - -40
     - bcs
   * - slow_bcs
     - ss
     - 1.14
     - 125
     - bcs
   * - fast_hot_low
     - ff
     - 1.14
     - 125
     - bcs
   * - fast_hot_low_wcs
     - ff
     - 1.14
     - 125
     - wcs
   * - fast_cold_wcs
     - ff
     - 1.26
     - -40
     - wcs
   * - sf_hot_low_wcs
     - sf
     - 1.14
     - 125
     - wcs
   * - fs_cold_low_bcs
     - fs
     - 1.14
     - -40
     - bcs
   * - typical_low
     - tt
     - 1.14
     - 27
     - typ
   * - typical_high
     - tt
     - 1.26
     - 27
     - typ

The model bench at the crossed corners gives the figures in the following
table, from `make crossed BENCH=model JOBS=1` on the tree of commit 33082b1
(`signoff sim benches/crossed.toml model`, one corner at a time). They come
from the model on block runs of the schematic with the extracted slicer pair
at each corner. The trim step and the full-trim shift (15 steps) are those of
the slicer whose threshold moves more, and the untrimmed offset is that of
the worse slicer. The nine corners took 3914 CPU s and 37 minutes.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 11 11 12 12 10

   * - Corner
     - Trained code
     - Eye height (mV)
     - Eye width (UI)
     - Trim step (mV)
     - Full-trim shift (mV)
     - Untrimmed offset (mV)
     - CPU (s)
   * - slow_cold_bcs
     - 61
     - 139.1
     - 0.912
     - 2.07
     - 31.0
     - 4.0
     - 478
   * - slow_bcs
     - 87
     - 134.5
     - 0.911
     - 2.60
     - 39.0
     - 6.0
     - 452
   * - fast_hot_low
     - 19
     - 141.4
     - 0.942
     - 4.40
     - 66.0
     - 15.0
     - 432
   * - fast_hot_low_wcs
     - 12
     - 144.9
     - 0.934
     - 4.40
     - 66.0
     - 15.0
     - 415
   * - fast_cold_wcs
     - 117
     - 181.8
     - 0.941
     - 3.07
     - 46.0
     - 1.0
     - 497
   * - sf_hot_low_wcs
     - 60
     - 147.0
     - 0.924
     - 3.70
     - 55.5
     - 7.5
     - 420
   * - fs_cold_low_bcs
     - 72
     - 150.5
     - 0.927
     - 3.00
     - 45.0
     - 0.0
     - 412
   * - typical_low
     - 64
     - 149.7
     - 0.925
     - 2.83
     - 42.5
     - 2.5
     - 419
   * - typical_high
     - 16
     - 173.8
     - 0.954
     - 3.07
     - 46.0
     - 1.0
     - 389

No corner stopped, and both model rows' limits (25 mV and 0.3 UI) hold at all
nine. At typical_high slicer 1 still decided a 1 at -72 mV on the level after
the trim write, which the slicer run now drops as a warm-up level
(doc/failures.rst), and its trimmed ladder then turned between 36 and 54 mV.
The trained code is the model bench's own delay code. The lane was not run at
these corners in this run.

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
181 to 205 ps of margin on each side of both slicers (section 5.6). The link figures are taken on the eye
sampled at each slicer's clock edges plus its sampling instant, at the code
trained on the model at the corner, and no decision of the slicers was wrong
in any case. The bench fails unless the two slicers take bits of opposite
parity that together cover every compared bit, and in every case of that CI
run they took 64 and 63 of the 127 (that run's link waveforms read again by
the check outside CI).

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


5.1 Lane
--------

The lane bench (`signoff sim signoff/lustrel.toml lane --corner C`,
benches/lanebench.py) runs the model's block runs at the corner, writes a lane
table from the model, trains sixteen lanes of lustrel_rx on it in Icarus, and
runs the whole transistor lane with the delay and trim codes found for an odd
lane, CAL released. The victim sends the training pattern with a marker inside
the compared window, both aggressor lanes send their own PRBS7 phases through
their own ser8s, and both dies' bump networks and the forwarded clock are in
place. lustrel_rx then frames the captured des8 words in Icarus. It framed the
transistor words at every corner with no word error after framing.

The lane compares 32 words (256 or 264 bits after alignment), and its deck runs
with a truncation tolerance of 14. Each corner trains its own codes. Training
centres each slicer's sampling instant rather than its clock edge (section 8),
and the model and the transistors are compared at the lane's clock edge plus
that instant. The eye width is taken over one UI on either side of the best
phase. The lane's errors, eyes, model error and energy at the locked corners
stand in the first table of this section. Its codes, bit slip and CPU are given
in the following table, from the same CI `signoff run` on a clean clone of
commit 8d84d8a (schematic with the extracted pair, codes from the model and the
logic). The lane deck took 2.6 to 3.4 CPU s per simulated bit.

.. list-table::
   :header-rows: 1
   :widths: 20 30 12 38

   * - Corner
     - Codes (delay, trim0, trim1)
     - Slip
     - CPU of the bench before its margin decks (s)
   * - typical
     - 41, 16, 16
     - 7
     - 1574
   * - slow
     - 42, 2, 2
     - 7
     - 1443
   * - slow_cold
     - 14, 16, 17
     - 8
     - 1499
   * - fast
     - 60, 16, 16
     - 0
     - 1823

Before the slicer pair was drawn, the lane ran with the schematic slicer. Its
figures at typical from the CI run of that time are given in the following
table, from `signoff sim signoff/lustrel.toml lane --corner typical`
(schematic, with the model's figures marked model).

.. list-table::
   :header-rows: 1
   :widths: 44 16 14 26

   * - Figure
     - Value
     - Limit
     - Source
   * - PRBS7 errors at 2 Gb/s, bits compared
     - 0 of 264
     - 0, at least 254
     - schematic
   * - Codes trained by lustrel_rx on the model: delay, trim0, trim1
     - 41, 0, 0
     -
     - model, logic
   * - Lanes trained on the model
     - 16 of 16
     -
     - model, logic
   * - Bit slip found by lustrel_rx on the transistor words, words checked, errors
     - 7, 8, 0
     -
     - schematic, logic
   * - Eye height at slicer 0's and slicer 1's phase, transistors
     - 151.5, 150.1 mV
     -
     - schematic
   * - Same, model with the same bits and phases
     - 152.3, 150.9 mV
     -
     - model
   * - Model error on eye height (magnitude)
     - 0.51 %
     - 20
     - both
   * - Phase of slicer 0 and slicer 1 after the data crossing, transistors
     - 199, 192 ps
     -
     - schematic
   * - Same, model at the trained code
     - 260, 259 ps
     -
     - model
   * - Eye height at the best phase, eye width
     - 171.3 mV, 341 ps
     -
     - schematic
   * - Energy per bit
     - 1.88 pJ/bit
     - 8 (stretch 4)
     - schematic
   * - Forwarded clock at clk_rx
     - 174 mVpp
     - sized for 150
     - schematic
   * - TX and RX die-rail noise
     - 6.2 and 4.3 mVpp
     -
     - schematic
   * - CPU per simulated bit of the lane deck, whole bench
     - 4.7 s, 1906 s
     - 1.5 s per bit
     - ngspice, one thread

5.2 Driver to slicer
--------------------

The link bench (`signoff sim signoff/lustrel.toml link --corner C`,
benches/link.py) drives the victim and both aggressor tx_drv through the
interposer into rx_term and the slicer pair, with 127 compared bits a case and
both dies' bump networks. It measures the blocks and trains the lane on the
model at its corner as the lane bench does, and clocks the slicers through the
forwarded clock lane at that code and trims. The data leave through ser8's own
2:1 stage, so they reach the slicer with the lane's timing. The slicer outputs
load des8's first two flip-flops, which run, and their decisions are counted
against the bits sent in every case. Each case is judged on the eye sampled at
each slicer's clock edges plus its sampling instant, the worse slicer taken,
and the eye at its best free phase is printed beside it. Each ripple tone
slides one clock period over the compared bits (126.97 MHz and 1015.7 MHz). Its
figures are given in the following table, from CI's `signoff run` on a clean
clone of commit 8d84d8a, with the slicer pair extracted and the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 13 13 19

   * - Figure
     - typical
     - slow
     - slow_cold
     - Limit
   * - Trained code
     - 41
     - 42
     - 14
     -
   * - Eye height at the sampling instants, aggressors switching (mV)
     - 154.6
     - 141.4
     - 144.4
     - 60 at the slow corners
   * - Same at the best free phase (mV)
     - 169.0
     - 150.8
     - 157.8
     -
   * - Eye width at the sampling instants, aggressors switching (UI)
     - 0.978
     - 0.965
     - 0.969
     - 0.6 at the slow corners
   * - Eye-height loss with aggressors switching, sampled / free (%)
     - 0.08 / 0.08
     -
     -
     - 15
   * - Same with the untwisted bundle (%)
     - 3.68 / 1.15
     -
     -
     -
   * - Twist gain, sampled / free (percentage points)
     - 3.60 / 1.07
     -
     -
     - 1
   * - Eye-height loss with 50 mVpp at 125 MHz, sampled / free (%)
     - 8.94 / 2.54
     -
     -
     - 20
   * - Eye-height loss with 50 mVpp at 1 GHz, sampled / free (%)
     - 1.72 / 1.64
     -
     -
     - 20
   * - Ripple on the TX / RX die rail, 125 MHz (mVpp)
     - 50.9 / 47.7
     -
     -
     -
   * - Sampling clock shift under ripple, 125 MHz / 1 GHz (ps pp)
     - 172 / 15
     -
     -
     -
   * - Wrong decisions in every case
     - 0 of 127
     - 0 of 127
     - 0 of 127
     -
   * - CPU of the bench, of it the block runs and training (s)
     - 2346, 725
     - 894, 655
     - 938, 674
     -

The eye width at the sampling instants is the span over which every instant of
a slicer can move together with the eye still open. Under 125 MHz ripple the
sampled eye loses 8.9 % at typical against 2.5 % at its best free phase,
because the slicer edges move 172 ps peak to peak while the data crossings stay
put. The loss was 13.9 % before training measured the trained code's edges,
which now centres the sample. The untwisted bundle costs 3.7 % on the sampled
eye against 1.1 % on the free eye, so the twist gain is larger on the sampled
eye.

The ripple cases at slow, slow_cold and fast, on the eye sampled at the
slicers' own instants at the code trained on the model at each corner, are
given in the following table, from `make ripple` (`signoff sim
signoff/lustrel.toml link_ripple --corner slow,slow_cold,fast`, schematic with
the extracted pair, on the working tree of commit 0a7aa71). No row reads them,
and no decision was wrong in the 127 of any case.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 16 18 16 12

   * - Corner
     - Code
     - Loss at 125 MHz / 1 GHz, sampled eye (%)
     - Same, free-phase eye (%)
     - Slicer clock shift at 125 MHz / 1 GHz (ps pp)
     - Sampled eye under 125 MHz (mV)
     - CPU (s)
   * - slow
     - 36
     - 54.9 / 3.15
     - 3.21 / 2.32
     - 216 / 26
     - 55.2
     - 1929
   * - slow_cold
     - 42
     - 41.9 / 2.34
     - 3.88 / 2.67
     - 276 / 34
     - 81.7
     - 1707
   * - fast
     - 57
     - 7.74 / 1.22
     - 2.23 / 1.50
     - 122 / 18
     - 152.1
     - 2747

The 125 MHz losses at slow and slow_cold are those of a clock path that moves
its edges by more than 200 ps under the tone, and they are listed as
ripple_sampled_slow in signoff/pending for the quiet clock path.

5.3 Slicer pair
---------------

The slicer pair is the one block that is drawn (section 9). Each slicer is a
double-tail latch. A clocked first stage integrates the input on dp and dn, a
second stage on its own PMOS tail regenerates from the full supply, and a
push-pull output latch with keepers holds each decision for des8. The trim
capacitors load dp or dn.

The pair was first drawn as two StrongARM slicers. At slow_cold their input
pair has about 0.1 V of overdrive at the 0.70 V common mode, and the outputs
discharge through the cross-coupled NMOS stacked on it, so the extracted
StrongARM resolved 30 mV only 380 ps after its clock edge and left inputs of up
to about 23 mV unresolved before reset. The lane then made 64 errors in
272 bits at slow_cold, because the pair delivered small decisions to des8 0.74
to 0.84 ns after its clock edge. The first double-tail drawing resolved 30 mV
245 to 270 ps after its edge there (extracted, decks outside CI). The changes
are kept in Lustrel design failures (section 1), and the change of architecture
was reviewed (Lustrel plan review table, section 5). Figures of the drawn pair
are given in the following table, all from the extracted pair.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Figure
     - typical
     - slow_cold
     - Run
   * - Trimmed offset, worse slicer of 30 samples (mV)
     - 5.31
     - 7.74
     - signoff sim signoff/slicer.toml offset --corner C
   * - Untrimmed offset sigma, 60 thresholds (mV)
     - 8.1
     - 7.1
     - same runs
   * - Trim range up / down (mV)
     - 47.8 / 49.7
     - 26.5 / 29.2
     - slicer bench
   * - Trim step, code 0 to 1 (mV)
     - 3.9
     - 4.0
     - slicer bench
   * - Threshold after a 1 / after a 0 (mV)
     - -0.59 / -0.27
     - -3.79 / +3.71
     - slicer bench
   * - Resolution (mV)
     - 1
     - 10
     - slicer bench
   * - Clock to output, 200 mVpp input (ps)
     - 440
     - 600
     - slicer bench
   * - Load of the pair on each line, AC at 1 GHz (fF)
     - 99.7
     - 86.9
     - slicer bench
   * - Power of the pair (uW)
     - 1032
     - 895
     - slicer bench

The slicer bench is `signoff sim signoff/lustrel.toml slicer --corner C`. It
has no row and is not run in CI. The trim range at slow_cold is short of 4.5
sigma (32 mV), and the thresholds after a 1 and after a 0 still differ by
7.5 mV there, so L2 and L9 stand in signoff/pending as slicer_trim_cold and
slicer_memory.

The offset bench runs the RTL calibration (rtl/slicer_cal.sv) on the extracted
pair through ngspice d_cosim with Icarus, and measures every threshold after a
0 and after a 1 by slow ramps through 100 ohm of rppd. The calibration search
of the offset bench waits 0.5 ns after each code and votes on three decisions
of each slicer after two warm-up decisions (parameters of slicer_cal, whose
defaults the logic bench runs), so it ends 38 ns after its start. The trimmed
ramps start 1 ns after the slicers restart and are steep outside their band, so
a sample simulates 98.5 ns, and in CI's `signoff run` a sample took 45 to
60 CPU s at slow_cold and 45 to 68 CPU s at typical. On 12 samples the codes
equal the long search's, and 94 of their 96 thresholds agree within 0.04 mV
(the others by one 2 mV ramp step). With this search the worst trimmed offset
of 30 samples at slow_cold is 7.74 mV (`signoff sim signoff/slicer.toml offset
--corner slow_cold --samples 30`).

5.4 Delay line
--------------

The delay bench (`signoff sim signoff/lustrel.toml delay --corner C`,
benches/delay.py) measures the absolute delay of every one of the 128 codes
into the clock pins of the slicer pair, in two parallel runs of one transient
each with marker cycles that pair the edges. The load is cut from the extracted
pair's netlist. It holds the clock buffer chains of both slicers with every
extracted capacitor on their nets, and the gates they drive with their channels
held at the level each sits at while the pair runs. On codes 0, 1, 2, 32, 63,
64, 96, 126 and 127 at typical and slow it gave delays within 0.09 ps of the
whole pair, and with reltol 2e-3 and trtol 14 the full sweep at typical moved
no delay by more than 0.15 ps (codes 9 and 54) and took 1833 CPU s against 2628
with the whole pair, on the same machine.

The delay bench's figures are given in the following table, from the delay
bench at each corner in CI's `signoff run` on a clean clone of commit 0a7aa71,
whose delays equal those of the commit that repaired clk_rx. The
operating-point sweep needs source stepping at code 0 at typical, slow and
fast, and finds no point at slow_cold, where the rppd self-heating nodes of
clk_rx go NaN during Newton (operating decks of the delay bench run outside CI
at the four corners, delay_op_codes in signoff/pending). No node of dly_sc
lacks a DC path, and the earlier clk_rx passed the sweep only with dynamic gmin
stepping, which the bench accepts, so no design has met the row without help.
The delays are measured all the same.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 11 20

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Limit
   * - Range (ps)
     - 1496
     - 2235
     - 2164
     - 1001
     - 520
   * - Largest step (ps)
     - 13.2
     - 23.2
     - 20.7
     - 9.2
     - 32
   * - Monotonic
     - yes
     - yes
     - yes
     - yes
     - yes (own row)
   * - Narrowest CKO or CKOB pulse (ps)
     - 480
     - 472
     - 472
     - 487
     - 400 (own row)
   * - Largest error of the bit-weight sum (ps)
     - 122
     - 163
     - 159
     - 80
     -
   * - Codes whose operating point stands without help
     - 0
     - 0
     - 0
     - 0
     - 128 (own row)
   * - CPU (s), slow with its drift sweep
     - 1348
     - 3076
     - 1911
     - 1145
     -

The supplies of every delay deck rise from zero in 1 ns under initial
conditions, and the clock starts 6 ns later, once clk_rx's filtered rail has
settled. The parallel copies of each device size in the clock-pin load are one
device with m, and their capacitors one capacitor, which gave the same delays
to 0.001 ps. Each code is launched on the first clock edge of either sense at
least 0.5 ns after its write, or 0.1 ns after it where only bits 0 to 2 change
(those codes moved by at most 0.03 ps at slow against 0.5 ns), and held for one
period plus the delay from the bench edge to its last output edge, interpolated
between codes 0 and 127, plus 50 ps. The two top-bit taps on each node are one
instance with m=2, which gave the same delays to 0.001 ps on four codes and to
0.3 ps over all 128 at typical. The bit-weight sum of code 0 and the seven
single-bit codes falls short of the measured delay at high codes, because the
line is superlinear. The model therefore places every code by a cubic in the
code, least squares through code 0, the seven single-bit codes and code 127,
and the bench prints that fit's largest error over every code (fit error).
In CI's run of commit 6c79250 it stays within 3.8 to 4.7 ps of every code at
the four locked corners, where the bit-weight sum was up to 161 ps
short at slow and stepped 33 ps at the 31 to 32 carry against the line's
16 ps.

At slow the bench measures every code again at -40 C with the same process,
supply and passives, and prints each code's delay difference. The line is
slower hot by 91 ps at code 0, 109 ps at code 36 (the code trained at slow),
128 ps at code 64 and 161 ps at code 127 (delay bench in CI's run of commit
0a7aa71, schematic), against the 50 ps of the timing budget's drift line, which
the quiet clock path must meet (clock_drift in signoff/pending). The lane held
it by margin in both drift runs (section 6).

5.5 Forwarded clock receiver
----------------------------

The clkrx bench (`signoff sim signoff/lustrel.toml clkrx --corner C`,
benches/clkrx.sp with benches/clkrx.py) drives clk_rx from 50 ohm sources at
VTERM and loads CK and CKB with the dly_sc input inverters of its own lane and
250 fF of spine. A source in series with the RX rail steps it by -50 and
+50 mV, or carries 50 mVpp at 125 MHz and at 1 GHz, each tone slid by one clock
period over its 16 ns window so that it meets every clock phase. The post
script counts CK and CKB edges lost or added in the 10 ns after each step and
under each tone, and takes the worst cycle's duty-cycle error. Its figures at
the locked corners are given in the following table, all schematic, from
`signoff sim signoff/lustrel.toml clkrx --corner typical,slow,slow_cold,fast`.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Limit
   * - Duty-cycle error at 150 / 201 / 220 mVpp (ps)
     - 1.60 / 2.53 / 2.79
     - 1.24 / 2.66 / 3.20
     - 3.01 / 6.87 / 7.90
     - 1.21 / 1.75 / 1.81
     - 20
   * - Edges lost or added after -50 / +50 mV steps
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - Duty-cycle error from 1 ns after -50 / +50 mV steps (ps)
     - 0.96 / 1.70
     - 3.07 / 1.28
     - 4.36 / 4.62
     - 1.00 / 1.26
     - 20
   * - Duty-cycle error under 125 MHz / 1 GHz tones (ps)
     - 1.84 / 3.30
     - 3.82 / 5.46
     - 4.31 / 10.1
     - 0.94 / 1.85
     - 20
   * - Delay, input crossing to CK (ps)
     - 288
     - 393
     - 438
     - 216
     -
   * - Supply current (uA)
     - 1965
     - 1740
     - 1621
     - 2301
     -

clk_rx has no positive feedback. Each side of the second CML stage is
AC-coupled into its own self-biased inverter (8u/12.5u, biased at its trip
point by a 20k rppd), which drives a predriver and a 16u/40u driver onto the
clock spine, so neither side can latch whatever the rail does. At ss, 1.09 V
and -40 C the trip point lies close to Vtn + \|Vtp\|, and the inverter is wide
enough to keep a gain well above one at 1 GHz there. The whole block, bias and
CML included, is fed through a 10 ohm rppd with about 50 pF of NMOS gate on its
filtered rail, so the CML common mode and the inverter trip points move
together and only 0.29 of a 1 GHz rail tone reaches them. The filter drops
19.9 mV at typical. The earlier clk_rx, whose inverters were held in antiphase
by a weak cross-coupled pair, stopped after the -50 mV step at slow_cold (40
edges lost) and had 174 ps of duty-cycle error under the 1 GHz tone there (V1,
Lustrel design failures, section 1).

Every deck that holds clk_rx with the lane's latches (model, lane, link and
delay decks) starts from a defined power-up: its supplies rise from zero over
1 ns under initial conditions, and the stimuli start once the clock path has
settled. Their operating point is then set by the circuit, not found by Newton
among many bistable nodes.

5.6 Lane at 2.5 Gb/s
--------------------

The stretch bench lane_2g5 (`signoff sim signoff/lustrel.toml lane_2g5 --corner
typical`) runs the lane bench's script at a 400 ps UI with the forwarded clock
at 1.25 GHz. The line rate is set once for the bench process (lustrel/rate.py),
so its block runs, the model, the Icarus training on the model and the
transistor lane all run at that rate, and the 500 ps decks are unchanged. Its
figures at typical are given in the following table, from CI's `signoff run` on
a clean clone of commit 8d84d8a (schematic with the extracted pair).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - PRBS7 errors at 2.5 Gb/s, bits compared
     - 0 of 256 (stretch row prbs_2g5, at most 0)
   * - Codes trained on the model: delay, trim0, trim1 (passes)
     - 35, 16, 16 (42, 35, 35)
   * - Slicer 0, early / late margin (ps)
     - 196 / 190
   * - Slicer 1, early / late margin (ps)
     - 181 / 205
   * - Model's phase against the lane's edge / the span centre, worse slicer (ps)
     - 2.8 / 14.8
   * - Eye height / width at the best phase (mV, ps)
     - 162 / 388
   * - Model error on eye height (%)
     - 2.62
   * - Energy (pJ/bit)
     - 2.03
   * - CPU of the bench before its margin decks (s)
     - 1442

The row gates nothing. At 1.25 GHz the narrowest dly_sc output pulse over code
0 and the single-bit codes is about 387 ps at typical, 13 ps short of the
400 ps half-period, and the logic's flow constraints are still those of the
2 Gb/s clocks (250 MHz CKW, 125 MHz core), so nothing yet checks the logic's
timing at 312.5 and 156.25 MHz.

5.7 Crossed corners
-------------------

The clkrx bench at the crossed corners gives the figures in the following
table, all schematic, from `signoff sim benches/crossed.toml clkrx --corner
NAME`, one run per corner, 6 to 9 CPU s each. No edge is lost or added after
either step or under either tone at any of them.

.. list-table::
   :header-rows: 1
   :widths: 18 24 20 18 8 12

   * - Corner
     - Duty-cycle error at 150 / 201 / 220 mVpp (ps)
     - Duty-cycle error after -50 / +50 mV (ps)
     - Under 125 MHz / 1 GHz tones (ps)
     - Delay (ps)
     - Supply (mA)
   * - slow_cold_bcs
     - 1.3 / 1.3 / 1.9
     - 12.3 / 1.6
     - 3.4 / 9.9
     - 408
     - 1.58
   * - slow_bcs
     - 4.5 / 2.3 / 2.1
     - 7.2 / 4.2
     - 7.1 / 9.9
     - 357
     - 1.71
   * - fast_hot_low
     - 5.0 / 3.6 / 3.5
     - 5.7 / 5.2
     - 6.2 / 6.8
     - 245
     - 2.27
   * - fast_hot_low_wcs
     - 3.4 / 3.0 / 2.9
     - 3.1 / 2.7
     - 3.9 / 4.0
     - 282
     - 2.24
   * - fast_cold_wcs
     - 5.2 / 6.1 / 6.2
     - 2.1 / 3.0
     - 2.8 / 3.2
     - 252
     - 2.26
   * - sf_hot_low_wcs
     - 13.4 / 16.5 / 17.0
     - 13.3 / 13.2
     - 15.1 / 15.3
     - 335
     - 1.94
   * - fs_cold_low_bcs
     - 12.0 / 12.2 / 12.3
     - 14.0 / 11.3
     - 12.2 / 16.6
     - 301
     - 1.78

The sf and fs corners part the driver's rise and fall delays the most, and the
predriver's PMOS width sets the duty cycle between them. The worst figure,
17.0 ps at sf_hot_low_wcs, leaves 3 ps to the 20 ps limit.

The whole lane at the seven crossed corners is given in the following table,
from `make crossed BENCH=lane JOBS=4` (`signoff sim benches/crossed.toml lane
--corner NAME`, schematic with the extracted pair, on the tree of commit
84e7a87). Each corner measures its own blocks, trains on the model with
lustrel_rx and runs the transistor lane from its defined power-up, without a
shunt. Margins are those of the trained clock edge inside the error-free span
of the replayed line (section 6), and the model's phase is its sampling instant
at the trained code against the span centre, positive when the model is later.

.. list-table::
   :header-rows: 1
   :widths: 14 12 9 12 12 9 9 9 8

   * - Corner
     - Codes (delay, trim0, trim1)
     - Errors / bits
     - Margin slicer 0, early / late (ps)
     - Margin slicer 1, early / late (ps)
     - Model phase (ps)
     - Model error (%)
     - Energy (pJ/bit)
     - CPU (s)
   * - slow_cold_bcs
     - 49, 16, 17
     - 0 / 256
     - 205 / 260
     - 205 / 277
     - -2.9
     - 2.23
     - 1.914
     - 1720
   * - slow_bcs
     - 45, 2, 2
     - 0 / 256
     - 206 / 275
     - 207 / 287
     - +31.1
     - 3.50
     - 1.904
     - 1683
   * - fast_hot_low
     - 60, 3, 3
     - 0 / 264
     - 205 / 286
     - 196 / 279
     - -20.5
     - 0.94
     - 2.094
     - 1753
   * - fast_hot_low_wcs
     - 49, 3, 3
     - 0 / 264
     - 185 / 302
     - 183 / 294
     - -12.6
     - 1.00
     - 2.061
     - 1760
   * - fast_cold_wcs
     - 44, 16, 16
     - 0 / 256
     - 190 / 293
     - 186 / 304
     - -19.7
     - 1.27
     - 2.444
     - 1608
   * - sf_hot_low_wcs
     - 47, 2, 2
     - 0 / 264
     - 181 / 323
     - 178 / 314
     - -21.4
     - 1.01
     - 1.992
     - 1284
   * - fs_cold_low_bcs
     - 62, 16, 16
     - 0 / 264
     - 209 / 282
     - 203 / 296
     - -46.6
     - 1.45
     - 2.013
     - 1409

No bit was wrong at any crossed corner, and every trained edge keeps at least
178 ps to the early edge of its span and 260 ps to the late one. The model's
phase missed the 16 ps of model_phase at five of the seven corners, by up to
46.6 ps at fs_cold_low_bcs. These runs came before the skew run launched
through ser8's last stage and before training measured the trained code's edges
in the placed run (section 6), and the crossed corners have not been run since.
The row is judged at the locked corners only.

The model bench at the crossed corners is given in section 8.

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
VTERM, a delay sweep that keeps the centre of the lowest complete eye of at
least four codes, framing on the 0x00FF marker that replaces every 64th word,
and lock.
des8 is held in reset while a code is written, and the lane's FIFO is reset
after the last write. The training trace of one lane, from the logic bench on
the model's lane tables, is plotted below.

.. image:: img/training_trace.png

The logic bench (`signoff sim signoff/lustrel.toml logic`, tb/run.py) runs
lustrel_tx and lustrel_rx in Icarus around a behavioural lane driven by lane
tables that `python3 -m lustrel.model tables tests/cases/logic` writes from
stated parameters. It counts 56 checks with 0 failures and 0 unknown outputs
after reset, in 118 CPU s in CI's run of 3824512 (84 CPU s in a run of its
own). Every register read of lustrel_rx presents its address for one cycle and
then its inverse, and takes the data two cycles after the address. Its cases
are all sixteen start offsets per lane with random lane skew, a CKW-to-core
phase sweep, an eye at the end of the code range on a fast-corner table (chosen
phase 8.5 ps from the centre), the TX in reset while the sweep starts, a late
eye beside an early one, drift after lock with retraining, and a calibration
that cannot succeed. The logic is described in Lustrel logic.

The delay and trim codes are taken from training on the model at the same
corner, and the transistor lane's words are framed by lustrel_rx itself. The
slicer decides at its sampling instant, 146 to 152 ps after its clock edge at
typical, 186 to 200 ps at the slow corners and 110 to 112 ps at fast (model
block runs in CI, extracted pair), and training centres that instant in the
model's eye. The model places each code's clock edge from the skew run at code
0 and the fitted delay of dly_sc (section 5.4), and after each training it measures the
trained code's edges in the placed run, with both dies on the lane's bump
networks, and moves onto them before training again. The codes trained at
typical, slow, slow_cold and fast are 41, 42, 14 and 60 (lane bench on the
extracted pair, commit c847456 outside CI and CI's run of commit 8d84d8a).

The sampling margins on transistors are given in the following table, from
the same lane runs. Each is the distance from the trained clock edge to the
edge of the error-free span of clock phases, found by replaying the lane's
recorded line into the extracted pair with a sliding clock. The model's phase
is held against the lane's own edge and against the span centre, each plus
the sampling instant, and the worse is the figure. An edge is placed only by a
wrong decision that took the neighbouring bit which the slide reaches (the bit
before below the trained phase, the bit after above it), and any other wrong
decision within a UI of the trained phase fails the bench. Every wrong
decision of the CI run of commit 8d84d8a was of the first kind, so its margins
stand (that run's margin deck waveforms read again by the new span outside CI).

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
   * - Model against the lane's own edge, slicer 0 / 1 (ps)
     - -2.7 / -0.9
     - +1.2 / +1.9
     - +0.8 / +0.1
     - +0.9 / +1.2
   * - Model against the span centre, slicer 0 / 1 (ps)
     - +2.5 / -10.8
     - +39.5 / +28.9
     - +1.0 / -8.5
     - +1.6 / -7.0

The margin decks (lustrel/margin.py) replay the victim's two lines, recorded at
the slicer pins in the lane run, through rx_term into the extracted pair with
the trained trims, while a bench clock slides 2 ps a bit across about 500 ps on
either side of the trained phase.

The model places each slicer's clock edge within 2.7 ps of the lane's own at
every locked corner. Two block runs place it. The skew run launches a 1010
through ser8's own 2:1 stage and its local CK1G inverters, which delay the data
by 109 ps at typical against a bare mux (skew decks run outside CI at typical),
and measures the clock edges after the data crossing at code 0 on ideal rails.
Other codes add the fitted delay of dly_sc. After each training on the model,
the placed run, the same deck at the trained code with both dies fed through
the lane's bump networks, measures that code's edges, and the model is moved
onto them before training runs again (at most three trainings). The RX rail
sits 11 to 15 mV below VDD there (the placed runs of CI's run of commit
8d84d8a), as in the lane, which delays the clock path by about 50 ps at
typical. The trained codes were 45, 41, 41 (typical), 15, 43, 42 (slow), 19,
14, 14 (slow_cold) and 67, 62, 60 (fast). Training centres the lane within
10 ps at typical, slow_cold and fast, where the span is 480 to 506 ps wide (448
to 488 ps at slow). At slow the model's eye centre lies 27 to 38 ps later than
the transistor span's, and model_phase is open in signoff/pending there. The
bathtubs of typical and slow (make plots) are plotted below.

.. image:: img/bathtub.png

The limit on the model's phase is 16 ps, missed at slow (section 10).
Drift with temperature is held by margin: the lane trained at one extreme of
the slow corner and run at the other made no error in 256 bits either way,
with early margins down to 90 ps (make drift, extracted pair).

The lane trained at one temperature extreme of the slow process and supply and
run at the other is given in the following table, from `make drift` (`signoff
sim signoff/lustrel.toml lane_drift --corner slow,slow_cold`, schematic with
the extracted pair, on the tree of commit 0a7aa71 before its model comparison
was moved to the sampling instant). Each run measures the blocks and trains at
the other temperature, then runs the transistor lane at its own corner. Margins
are those of the trained clock edge inside the error-free span of the replayed
line.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 10 16 16 14

   * - Run at
     - Trained at
     - Codes (delay, trim0, trim1)
     - Errors / bits
     - Margin slicer 0, early / late (ps)
     - Margin slicer 1, early / late (ps)
     - CPU (s)
   * - slow (125 C)
     - -40 C
     - 42, 16, 17
     - 0 / 256
     - 279 / 202
     - 270 / 223
     - 2048
   * - slow_cold (-40 C)
     - 125 C
     - 36, 2, 2
     - 0 / 256
     - 90 / 375
     - 97 / 372
     - 2110

The codes trained cold leave the hot lane centred within about 40 ps, while the
codes trained hot leave the cold lane 90 ps from the early edge of its span.
The delay bench prints the drift of every code between 125 and -40 C at slow
(section 5.4).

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

The double-tail pair draws more than the StrongARM did (0.40 pJ/bit of the 1.80
at slow_cold), and the energy stays inside both the limit and the stretch goal.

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

Each bit adds its own rising or falling step only when it changes, so unequal
edges and the driver's current per edge enter the eye and the rail noise. The
skew run launches the data through ser8's own 2:1 stage and its local CK1G
inverters, as in the lane. The sampling instant is found by bisection to 2 ps.
The extracted pair, clocked by clk_rx and dly_sc at code 0, takes input steps
of 20 and 40 mV of both polarities through the line's impedance after deciding
the old level, and the instant is the latest step after its own clock edge that
the slicer still decides. The model places every code's sample at the clock
edge plus the slicer's mean instant, and training centres that sample. The lane
and link benches also measure the edges of each code that training picks in the
placed run (section 6) and train again on the moved model, which the model
bench does not. The model bench prints the worst of the sixteen lanes.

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
     - 152.1 / 146.2
     - 200.4 / 193.6
     - 194.1 / 185.6
     - 112.1 / 109.7
   * - Spread of the four cases of a slicer (ps)
     - 2.5
     - 60.7
     - 23.4
     - 10.3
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
   * - Supply-induced clock shift at the trained code (ps pp)
     - 20.5
     - 23.6
     - 37.0
     - 12.6
   * - Clock path sensitivity at the trained code (ps/mV)
     - 4.78
     - 6.84
     - 10.50
     - 2.55
   * - Trained code
     - 91
     - 74
     - 113
     - 65
   * - Slicer resolution, hysteresis (mV)
     - 1, 0
     - 4, 4
     - 6, 8.5
     - 1, 0
   * - CPU (s)
     - 466
     - 399
     - 427
     - 487

At slow the rising and falling steps part by about 60 ps, as the slicer's
hysteresis there would suggest. The model samples at the mean of the two
40 mV cases, because the line swings about 80 mV each way at the pins, and
steps of that swing with the line's own slope (0.9 V/ns at slow) put the
instant within 1.5 ps of that mean at typical and slow, while the 20 mV steps
sit up to 12 ps earlier at slow (instant decks run outside CI). The
supply-induced clock shift is taken at the model bench's own trained code as
well. Since the skew run launches through ser8's last stage, that code lies
about one UI later than the lane's at slow_cold, where the path moves
10.5 ps/mV and the shift, 37.0 ps, exceeds the 30 ps of the timing budget
(clock_supply_jitter in signoff/pending). The step responses stopped
double-counting the rail noise, which had doubled it. The sampling-instant run
takes most of the growth in CPU (275 to 345 CPU s a corner in runs of their
own). Codes a whole UI apart give the same phase, and the model keeps whichever
its phase table puts first, so its trained code differs from the code that
lustrel_rx trains on the model's lane table (section 5.1).

The limits are 25 mV and 0.3 UI. The margin scan at typical, the eye height
against sampling phase, is plotted below.

.. image:: img/margin.png

The model bench at the crossed corners gives the figures in the following
table, from the model on block runs at each corner with the repaired clk_rx and
the powered-up decks (`signoff sim benches/crossed.toml model --corner NAME`,
one corner at a time, 220 to 281 CPU s each). Both model rows are met at all
seven.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 18 22

   * - Corner
     - Eye height (mV)
     - Eye width (UI)
     - Trained code
     - Clock path (ps/mV)
   * - slow_cold_bcs
     - 138.0
     - 0.864
     - 96
     - 9.53
   * - slow_bcs
     - 133.9
     - 0.895
     - 24
     - 5.24
   * - fast_hot_low
     - 140.5
     - 0.909
     - 73
     - 3.24
   * - fast_hot_low_wcs
     - 144.0
     - 0.909
     - 15
     - 2.58
   * - fast_cold_wcs
     - 180.4
     - 0.900
     - 121
     - 3.45
   * - sf_hot_low_wcs
     - 145.4
     - 0.870
     - 99
     - 5.38
   * - fs_cold_low_bcs
     - 149.8
     - 0.902
     - 33
     - 5.09

At fast_hot_low and fast_hot_low_wcs the extracted pair's untrimmed threshold
is +15 mV (1 mV at typical), and full trim moves it by about 66 mV, to 72 to
90 mV, beyond the 72 mV top of the slicer run's first trim ladder, so that run
failed. The trim ladder now climbs to 144 mV, and the model's figures at
typical and slow_cold are unchanged. The +15 mV offset is a systematic one of
the drawn pair, not a mismatch, and it uses 15 mV of the upward trim range
there (Lustrel design failures, section 1).

9 Layout
========

The slicer pair is drawn by layout/rx_slicer.py from the kit's PCells and
standard cells, with slicer 1 a mirror of slicer 0 and each input pair split
ABBA. It passes the kit's KLayout DRC and matches its schematic in LVS (192
devices, 20 ports) on 3182 um², with 679 fF of extracted wiring capacitance
(`signoff run signoff/slicer.toml`). Every bench of the lane simulates it
extracted. The layout is plotted below.

.. image:: img/rx_slicer_layout.png

signoff/slicer.toml judges the pair alone. `make layout` places the kit's
devices as KLayout PCells and the kit's gates from its standard-cell GDS, draws
the wires by hand-written coordinates and writes the GDS to build/layout/,
which is not committed. DRC, LVS and extraction alone are run by `signoff run
signoff/slicer.toml --only drc,lvs,pex`. Every bench in signoff/lustrel.toml
simulates the extracted pair (capacitance only), except the delay bench, which
keeps only the pair's clock buffer chains from the same extracted netlist, and
the schematic keeps no estimated wire loads.

Both logic tops are routed by the stock OpenROAD flow with no violation, and
both meet setup and hold at the slow and fast corners with a 5 % derate. The
SDC files carry 60 ps of clock uncertainty on every clock for setup and hold
(the model's supply-induced clock shift of at most 37.0 ps peak to peak with a
margin of 1.5), port loads and driving cells from the kit cells at each port,
and ser8's capture window from the ser8 bench at slow and fast, which takes a
data edge up to 16 to 63 ps after the CK250 falling edge. lustrel_rx is built
from sixteen copies of one hardened rx_lane in a row. The flow bench runs in
CI. Its figures from the final reports are given in the following table, from
the flow bench in CI's run of commit 6c79250 (routed layout, 42.5 CPU-minutes
on eight threads), after the eight-entry TX FIFO, the synchronisers and the
SDC above. lustrel_tx is placed at 50 % utilisation.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - lustrel_tx
     - lustrel_rx
     - rx_lane
   * - setup slack, slow and fast (ns)
     - 0.23, 1.25
     - 0.14, 1.00
     - in lustrel_rx
   * - hold slack, slow and fast (ns)
     - 0.20, 0.04
     - 0.09, 0.05
     - in lustrel_rx
   * - route violations
     - 0
     - 0
     - 0
   * - maximum slew, capacitance and fanout violations
     - 0, 0, 2
     - 0, 0, 0
     - 0, 0, 0
   * - antenna violations after routing (nets)
     - 0
     - 0
     - 0
   * - area (um²) and cells
     - 270,669 and 10,284
     - 1,226,200 and 65,169 with the lanes
     - in lustrel_rx

The two fanout violations of lustrel_tx are word bits at 12 and 9 against the
limit of 8. Each word bit drives eight FIFO rows, and the antenna repair after
the detailed route adds its diodes to those nets after the last design repair
(flow_fanout in signoff/pending, doc/failures.rst). An earlier run of the
bench alone on commit 5ee3fe5, before the deeper FIFO, gave every count at 0.
The routed pictures below are from an earlier run and were not redrawn after
the deeper FIFO.

Both routed tops are plotted below.

.. image:: img/lustrel_tx_routed.png

.. image:: img/lustrel_rx_routed.png

The flow bench of signoff/lustrel.toml (flow/run.py, make flow) takes both tops
through the kit's stock OpenROAD flow, so CI judges the five flow rows on every
landing. The flow runs with CORNERS slow and fast, a 5 % derate and an SDC per
top in flow/ that states the 125 MHz core clock, CK250 and the sixteen CKW
clocks, the ser8 word against the falling edge of CK250, the des8 words after
the CKW falling edge (0.15 to 0.38 ns, from the des8 bench at fast and slow)
and the Gray-pointer crossings as maximum delays of one 250 MHz period. The
script reads the flow's own reports and prints the five flow figures, the worst
over both tops, and it fails on a missing report or section. The results are
given in the following table, from the flow bench in CI's `signoff run` on
a clean clone of 3824512 (routed layout). A run of the same bench alone on
five threads gave the same slack, cells and area.

.. list-table::
   :header-rows: 1
   :widths: 18 16 12 14 14 12 14

   * - Top
     - Cells (without fill)
     - Area (um²)
     - Setup slack slow / fast (ns)
     - Hold slack slow / fast (ns)
     - Route violations
     - CPU (s)
   * - lustrel_tx
     - 6,559
     - 169,884
     - 0.37 / 1.08
     - 0.19 / 0.07
     - 0
     - 1,430
   * - lustrel_rx, 16 rx_lane blocks and the top
     - 64,037 (16 × 3,745 and 4,117)
     - 1,194,482
     - 0.15 / 1.07
     - 0.25 / 0.09
     - 0
     - 1,740

The bench took 54.2 CPU-minutes and 16.8 minutes in CI on eight threads beside
the ngspice benches, and 38.0 CPU-minutes and 13.7 minutes alone on five
threads, where detailed routing took most of it (604 of 842 s on lustrel_tx,
960 of 1,362 s on lustrel_rx). In CI placement grew from 77 to 470 CPU s on
lustrel_tx. Pin access looks for one access point per pin (flow/access.tcl and
DETAILED_ROUTE_ARGS in flow/common.mk), which took the same logic from 70.3 to
38.0 CPU-minutes with lustrel_tx's slack unchanged. Port budgets follow the
clock tree: the SDCs count the core port delays from the mean clock arrival,
and the timing repair runs after the tree (SKIP_CTS_REPAIR_TIMING with
flow/tree_timing.tcl). lustrel_tx has its pins grouped per lane (ser_word on
the north edge, tx_data on the south edge in the lane's sixteenth, shared ports
on the west) and 60 % core utilisation. lustrel_rx is built hierarchically.
flow/run.py hardens rx_lane once (flow/lustrel_rx/rx_lane/, slice ports on its
top edge and core ports on its bottom edge) and the top places it sixteen
times, locked in one row (flow/lustrel_rx/lanes.tcl), with its own grid joining
the lanes' TopMetal1 stripes.

Each rx_lane registers its own read word for the page being read, and rx_regs
selects among the sixteen registered words one cycle later, so every read of
lustrel_rx takes two cycles (Lustrel logic, section 3) and the read multiplexer
that missed setup at slow by 0.83 ns across the 3.9 mm row of lanes is gone.
The page 0 word is still taken from the live address over flags of every lane,
and its slack fell by 0.12 ns between the global and the detailed route, so the
top's repair aims 0.3 ns past zero (SETUP_SLACK_MARGIN). The worst setup path
at slow is now lane[14] to aligner.deskew[29] at 0.15 ns. The final reports
list no slew, capacitance or antenna violation after routing, but they list
fanout violations, which no row judges yet: one of 10 against 8 on lustrel_tx,
two of 16 against 8 at the first CKW tree buffers in rx_lane, and four of 9 to
10 against 8 at top buffers of lustrel_rx. The antenna cells that the kit's
closing notes ask for at the edges of a hardened block are not placed yet, and
the route's antenna check cannot see inside the lane's abstract. In rx_align
the latest marker offset is found by value, because a compare per lane
synthesised as a 16-stage chain of 17.4 ns at slow, and the logic bench gives
the same 56 checks without failure after it.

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
  items (below).
- The slicer's trim range at slow_cold (+26.5/-29.2 mV) is short of 4.5 sigma
  of its untrimmed offset (32 mV), and its thresholds after a 1 and after a 0
  differ by 7.5 mV there.
- Two word bits of lustrel_tx end at fanouts of 9 and 12 against 8, from the
  antenna diodes after the detailed route (flow_fanout in signoff/pending).
- The bit-weight sum of dly_sc is up to 163 ps short of the measured delay at
  slow. The model places codes by a fitted cubic instead, but the line itself
  is not yet additive.

By bench, `.ci/run` on a clean clone of commit 6c79250 (the run whose wall time
the README gives) took lane 116.6, link 79.3, delay 67.2, flow 42.5, the R_s
and C_s faults' model runs 33.1 and 25.3, the slicer offset samples 31.7, model
28.2, lane_2g5 26.8, the ser8 fault 6.4, des8 5.3, startup 4.6, offset 1.6,
the logic fault 1.1, logic 0.9 and clkrx 0.4 CPU-minutes, 470.9 in all. The
flow grew from 33.9 with the deeper TX FIFO and eight threads, and the lane
and link benches with the edges run's extra code 127 and codes that moved.

The release checks ran on a clean clone of commit 8fc4526 with nothing else
beside them. `signoff run signoff/slicer.toml --release` ended SIGNOFF PASS
with 6 checks passed. `signoff run signoff/lustrel.toml --release` ended
SIGNOFF FAIL, with spec failed at 33 of 35 rows and faults failed at 3 of 4
caught, because a release admits no open item. It was not run again on commit
6c79250, whose open items (delay_op_codes, model_phase at fast, flow_fanout and
the C_s fault) would fail it the same way. Its open items then were those that CI
listed, each in signoff/pending with its best figure and its attempts:
delay_op_codes (best figure 0 codes after three attempts), model_phase (39.5 ps
at slow against 16, two attempts) and the C_s fault, a listed miss whose model
bench stops at three corners. The stretch row prbs_2g5 was met at typical (0
errors in 256 bits).

A run of a few hundred bits shows only that the bits compared arrived without
error, and ngspice's devices are silent in transient. The channel is the
project's own model, and no compliance with a standard is claimed.
