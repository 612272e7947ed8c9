.. ------------------------------------------------------------------------------
.. design_review.rst    plan review findings and their coverage
.. ------------------------------------------------------------------------------

=========================
Lustrel plan review table
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and
were given only the specification and the plan. Each finding below names the case
that fails, the fix taken into the design, and the run or test that covers it. A
covering test that belongs to a part not built yet is marked so, and the part
stands in signoff/pending until it is built.

The findings of the first review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - serious
     - PRBS7 alone cannot frame words, so a lane whose divider starts late locks
       at a bit offset and delivers rotated words.
     - A 0x00FF marker word in every 64th slot on every lane, and framing on the
       marker.
     - Logic bench (tb/run.py), case offsets: all sixteen start offsets per lane
       with random lane skew, counter data checked word by word, and a pattern
       with no marker that must time out with its flag set. The lane bench
       frames the transistor des8 words with lustrel_rx (T1).
   * - R2
     - serious
     - Eight-bit words into a four-entry FIFO overflow before they are read.
     - 16-bit words paired in the CKW domain, eight entries, read from half full.
     - Logic bench, cases offsets and phase: CKW phase stepped over 8 ns in
       0.5 ns steps, also during a delay sweep, with no word lost or repeated.
   * - R3
     - serious
     - A divider per lane with no reset starts in one of four phases, so lanes
       capture different words.
     - One tx_div per slice with its reset released synchronously to CK1G; ser8
       captures on the falling edge of CK250.
     - startup bench (tx_div and ser8 from reset, words compared) at typical and
       slow, row startup_words. Flow slack on the ser8 ports comes with the logic.
   * - R4
     - serious
     - Calibration with the TX sending leaves the trimmed offset anywhere in a
       36 mV band.
     - rx_slicer series input switches that CAL opens while both gates are tied
       to VTERM.
     - slicer bench prints cal_isolation at typical. The offset bench runs the
       RTL search with tx_drv sending PRBS7 through the channel and prints
       prbs_trimmed_mv (7.2 mV at typical, the same codes as a quiet search).
   * - R5
     - serious
     - Ripple injected ahead of the bump network barely reaches the die at 1 GHz.
     - 50 mVpp in series between the decap node and each die rail, 1 GHz tone
       offset by one cycle over the run.
     - link bench with the rail ripple printed. Not built yet (ripple rows
       pending).
   * - R6
     - serious
     - A delay code written on a running clock leaves a runt that advances a des8
       divider.
     - des8 has a reset that is held while a code is written.
     - Logic bench, case typical: the lane model puts a runt on any code write
       with des8 running, and the sweep holds des8 in reset around every write.
   * - R7
     - serious
     - A 520 ps range can split an eye at the range end, so the centred code is
       70 ps off.
     - 7-bit dly_sc spanning one UI plus the widest eye at fast, step at most
       32 ps, no pulse under 400 ps.
     - delay bench measures all 128 codes at every corner and prints range_ps,
       max_step_ps and min_pulse_ps (rows delay_range and delay_step). Logic
       bench, case fast_end: eye at the end of the code range on a fast-corner
       table, chosen phase 8.5 ps from the eye centre.
   * - R8
     - serious
     - A code trained on a model with no clock path lands at an arbitrary phase.
     - The sampling phase is computed from the dly_sc delay against code and the
       clock-to-data skew at the same corner.
     - model bench prints the phase of both slicers at all 128 codes. The lane
       bench prints each slicer's transistor phase beside the model's at the
       trained code (phase_lane_slicerN_ps, phase_model_slicerN_ps).
   * - R9
     - serious
     - clk_rx sized for 220 mVpp sees 151 mVpp at slow.
     - clk_rx sized and checked at 150 mVpp.
     - lane bench prints clock_mvpp. The clkrx bench prints the duty-cycle error
       at 150, 201 and 220 mVpp.
   * - R10
     - minor
     - 300 simulated bits leave 253 compared bits.
     - The lane simulates 400 bits.
     - lane bench prints bits, rows prbs_typical_bits and prbs_corners_bits (at
       least 254).
   * - R11
     - minor
     - The budget counted the trimmed offset at one edge only.
     - Offset and sensitivity counted at both edges.
     - Model known-answer test (tests/test_model.py): a 12 mV offset shrinks
       the eye by 24 mV.

2 Second review
===============

A second review of the plan and the specification worked five further cases by
reading, with no simulation. Each case that held is kept below with its fix and
its coverage. Where the fix belongs to a part not built yet, the rule is given
here and the case stands in signoff/pending under the key shown.

The cases of the second review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - S1
     - serious
     - A lane trained on slow silicon at 1.14 V and then run at 1.26 V moves
       its sample by 130 ps to 300 ps, because clk_rx and dly_sc have no
       counterpart in the data path. The timing budget has no drift entry.
     - The timing budget must carry a drift term, and the sequencer must track
       or retrain after lock without resetting des8 under traffic.
     - Logic bench, case drift: after lock the eye moves by 120 ps and then
       300 ps under mission traffic. lustrel_rx checks every marker slot and
       flags a lane for retraining on a bad marker (retrain rule in
       doc/logic.rst), and the retrained sample is centred again. The model
       prints the supply-induced clock shift (supply_jitter_ps). A transistor
       lane trained at one extreme and run at the other is not run, listed as
       review_drift.
   * - S2
     - serious
     - The RX bench rail scaled for three lanes carries one receiver, so its
       switching noise is about a third of a full slice's. The TX rail lacks
       the two aggressor ser8 currents.
     - The lane bench scales each die's bump network to the lanes that load it:
       three lanes on the TX die, one receiver on the RX die (R and L times 16,
       decap divided by 16).
     - lane bench, which prints rail_tx_mvpp and rail_rx_mvpp, with both
       aggressor lanes as lane_tx instances whose ser8s draw on the TX rail
       (L8).
   * - S3
     - serious
     - With the TX still in reset, a constant zero stream satisfies the PRBS7
       checker at every code, so the sweep keeps a code near the range centre.
     - A code counts as error-free only when the markers of its window were
       received.
     - Logic bench, case typical, with the TX held in reset for 12 us after
       the sweep starts.
   * - S4
     - serious
     - The widest error-free run can be a late eye near 2.6 ns at slow, where
       supply ripple moves the sample by about 95 ps against 30 ps budgeted.
     - Keep the lowest-code complete eye.
     - Logic bench, case late_eye. The lane bench prints the code that
       lustrel_rx trained on the model (delay_code). A jitter budget at the
       largest selectable delay is not built, listed as review_lowest_eye.
   * - S5
     - serious
     - des8 changes its word on the CKW edge that the logic captures on, so a
       clock-tree delay near the des8 delay mixes old and new bits.
     - des8 changes its word on the falling edge of CKW and the logic captures
       on the rising edge.
     - des8 bench prints ckw_to_word_ps_min and ckw_to_word_ps_max, row
       des8_word_edge. The input delays are stated in doc/logic.rst, section
       5. The flow that applies them is not built, listed as
       review_rx_constraint.

3 Review of the first lane
==========================

The first lane was reviewed from its netlists, benches, waveforms, figures and
CI run. Each finding is kept below with its fix and the run that covers it. The
slicer's repairs (L2, L4 and L9) were made on the schematic and then carried
into the drawn pair, which every bench now simulates from its extraction
(capacitance only). On the extracted double-tail pair L2 and L9 are met at
typical and not at slow_cold; the slicer bench was not run on it at slow and
fast. What is not met stands in signoff/pending.

The findings of the review of the first lane are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - L1
     - serious
     - The lane costs 3.3 CPU s per simulated bit and its fault reran the
       whole lane, so CI took about 80 minutes with few rows met.
     - Faults aimed at short benches (the ser8 pair swap now at the startup
       bench, the logic fault at the logic bench; the model fault is a listed
       miss, fault_model_row). Every command bench prints cpu_s, and .ci/run prints the CPU by
       bench. The lane's clock sources are sines, which set no breakpoints.
     - .ci/run prints its wall time and CPU by bench. The lane deck is at 2.4
       CPU s per simulated bit at typical on this machine (CI run of commit
       72be3e6), over its 1.5, listed as lane_cpu in signoff/pending.
   * - L2
     - serious
     - The trim span at slow_cold (+25/-20 mV) leaves about one slicer in 3,000
       outside the trim range.
     - Trim unit 0.3u/0.45u to 0.4u/0.45u, with the 5-bit code kept. On the
       double-tail pair the trim loads dp and dn, with a 0.45u unit and
       nand2_2 select drivers for bits 2 and 3.
     - slicer.toml offset bench, 30 samples (extracted double-tail pair):
       untrimmed sigma 8.1 and 7.1 mV at typical and slow_cold, so 4.5 sigma
       is 37 and 32 mV. Slicer bench (extracted): trim range +47.8/-49.7 mV
       at typical and +26.5/-29.2 mV at slow_cold. Met at typical; slow_cold
       is listed as slicer_trim_cold. Row offset_trimmed_drawn is met at both
       corners (5.3 and 7.8 mV at worst).
   * - L3
     - serious
     - The narrowest CKO or CKOB pulse was 319 ps at slow.
     - Stronger dly_sc stages (0.75u/1.5u) with transmission-gate taps.
     - delay bench, row delay_min_pulse of the project's own: the narrowest
       pulse over all 128 codes is 473, 456, 458 and 484 ps at typical, slow,
       slow_cold and fast (CI's signoff run).
   * - L4
     - serious
     - The CAL input switches add about 105 fF to each line.
     - Input switches 2u/8u (1.8 kohm at slow_cold, about 50 ps on the gate),
       and tie switches of the same size, so that kickback settles through
       the same impedance in calibration and through the line.
     - Slicer bench prints cin_ff and cal_isolation. Each line carries
       108 fF before and 81 fF after at typical (schematic, StrongARM with a
       6u input pair). The drawn StrongARM needed a 12u pair (112 fF
       extracted); the double-tail pair has a 6u pair and loads each line
       with 99.7 fF at typical and 86.9 fF at slow_cold (extracted, AC at
       1 GHz), with cal_isolation 1. The lane at typical gave 171.3 mV and
       341 ps at the best phase with the schematic slicer and 167.4 mV and
       341 ps with the drawn StrongARM (CI).
   * - L5
     - minor
     - The TX slice, interposer and RX slice existed only as strings in the
       lane script.
     - Parent subcircuits lane_tx, clock_tx, interposer, interposer_flat,
       lane_rx and clock_rx, used by the lane, link and model benches.
     - Lane at typical before and after: eye 169 and 169 mV, clock at clk_rx
       174 and 174 mVpp.
   * - L6
     - serious
     - 50 mVpp of RX rail ripple moves the sample by about 100 ps at slow,
       against 30 ps budgeted for supply jitter.
     - The model carries the clock path's measured sensitivity at the trained
       code, and the link bench prints the clock shift under ripple.
     - model bench prints clock_ps_per_mv and supply_jitter_ps (33 ps at
       typical, 84 ps at slow_cold). link bench prints clock_shift_ps_125m
       (185 ps at typical). Unmet against the budget, listed as
       clock_supply_jitter.
   * - L7
     - serious
     - A switched-on tap holds its plate through an NMOS that cannot pass a
       high level, so the operating point fails at a crossed corner.
     - Transmission-gate taps, so every node of dly_sc has a DC path.
     - delay bench, row delay_op_codes of the project's own: 128 of 128
       codes without shunt, initial condition or stepping at every corner
       with the earlier clk_rx, also run at ss 1.26 V 125 C and ff 1.14 V
       125 C. With the repaired clk_rx (V1) the sweep needs source stepping
       at code 0, so the row is open in signoff/pending. The whole lane has
       no shunt since its deck starts from a defined power-up (V2).
   * - L8
     - minor
     - The aggressor lanes drew only their drivers' current from the TX rail.
     - Both aggressors are lane_tx instances with their own ser8s fed by
       their own PRBS7 phases.
     - lane bench prints rail_tx_mvpp (6.2 mVpp at typical, against 4.9 mVpp
       before).
   * - L9
     - serious
     - At slow_cold the slicer's threshold depends on its last decision.
     - Not a load imbalance: inputs near the threshold are not resolved
       before reset, and the output latch keeps the last decision. The
       double-tail pair with its second stage clocked after ck narrowed the
       band from about 23 mV (drawn StrongARM) to 7.5 mV at slow_cold.
     - Slicer bench prints threshold_after1_mv, threshold_after0_mv and
       hysteresis_mv: 0.31 mV at typical and 7.5 mV at slow_cold (extracted
       double-tail pair). The model bench prints hysteresis_mv of the drawn
       pair at every corner. Listed as slicer_memory.

4 Review of the training plan
=============================

The plan for training and corners was reviewed for faults between the model,
the logic, the lane and CI. The findings are kept below with the run that
covers each.

The findings of the review of the training plan are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - T1
     - serious
     - A bit slip taken from the model is right one time in sixteen.
     - Only the delay and trim codes come from the model. The transistor
       lane's des8 words are framed by lustrel_rx in Icarus, on a marker
       placed inside the compared window.
     - lane bench prints slip, framed_words and framed_errors.
   * - T2
     - serious
     - Timing the sample at the crossing of CKS and CKSB puts it up to 90 ps
       from the edge that fires a slicer.
     - Each slicer is timed by its own rising edge, CKS for slicer 0 and CKSB
       for slicer 1, in the delay runs, the skew run and the lane.
     - lane bench prints phase_lane_slicerN_ps beside phase_model_slicerN_ps.
   * - T3
     - serious
     - The CPU budget did not close.
     - CPU printed by every bench and by .ci/run, block runs shortened.
     - .ci/run prints CPU by bench. The CI run of commit 72be3e6 took 47.7
       minutes and 331 CPU-minutes on this machine, inside 80 and 530, with
       the benches over the quiet clock path's column listed by their own
       rows.
   * - T4
     - serious
     - A signed model error meets its limit by being negative.
     - lane.model_error_pct is the magnitude, and the signed value is printed
       as model_error_signed_pct.
     - tests/test_model.py compares a model above and below the transistors.
   * - T5
     - minor
     - A delay folded into one period loses whole periods.
     - Bit-weight and delay runs measure the absolute delay of one launched
       edge.
     - delay bench prints bitweight_error_ps (118, 173, 163 and 83 ps at
       typical, slow, slow_cold and fast).
       The bit-weight sum falls short of the measured delay at high codes,
       listed as dly_sc_bit_weights.


5 Review of the double-tail slicer
==================================

The drawn StrongARM pair could not resolve small inputs inside its 500 ps
half-cycle at slow_cold with VTERM at 0.70 V, so rx_slicer became a pair of
double-tail latches: an integrating first stage on dp and dn, a regenerating
second stage on its own PMOS tail, the output latch behind it, and the trim
capacitors on dp and dn. The change was reviewed from the netlists, the
drawing and short decks of the reviewer's own, on the first double-tail
drawing. Each finding is kept below with its fix and the run that covers it.

The findings of the review of the double-tail slicer are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - D1
     - critical
     - At slow_cold the extracted pair left D0 at 0.76 V 60 ps before the
       next edge on a -10 mV input after a +10 mV one, because dp and dn
       carry 18 fF of wiring and the second stage stopped with the first.
     - The second-stage tail follows ck one inverter later, so it keeps
       regenerating while dp and dn precharge. At slow_cold the thresholds
       of a rising and a falling ramp moved from 16 to 10 mV apart
       (extracted, ramp decks), and the slicer bench gives 7.5 mV of
       hysteresis.
     - slicer.toml offset bench at slow_cold, 30 samples, trimmed offset at
       most 7.8 mV. Lane bench at slow_cold (prbs_corners).
   * - D2
     - serious
     - At slow_cold code +7 gave a +19 mV threshold and code +8 +16 mV
       (schematic), so the search could settle a step away.
     - Bits 2 and 3 behind nand2_2 select drivers, two in parallel for bit 3.
       Codes 7 and 8 give 19.4 and 20.9 mV at slow_cold (extracted).
     - Ramp decks outside CI. No bench sweeps all 31 codes; the offset
       benches measure every trimmed threshold after a 0 and after a 1.
   * - D3
     - minor
     - The slicer drew 0.51 to 0.58 pJ/bit at typical (extracted), mostly
       crowbar current while the second stage ran ahead of the first.
     - Second-stage tail one inverter after ck, so it starts once the first
       stage has begun.
     - Lane bench energy split (rx_slicer row), every corner in CI.
   * - D4
     - minor
     - The input switch comment gave 50 ps of gate settling; the gate follows
       the line with about 90 ps (schematic) and 180 ps (extracted,
       slow_cold).
     - Comment corrected. The 2u/8u switches are kept for the line load.
     - Lane bench, PRBS7 through the extracted pair at every corner.
   * - D5
     - minor
     - On the schematic at slow_cold inputs of 0.4 mV at the gate kept the
       last decision.
     - Covered by the fix of D1.
     - Slicer bench prints hysteresis_mv; model bench prints the drawn
       pair's resolution and hysteresis.
   * - D6
     - minor
     - The extracted loads are unequal (dp0 and dn0 17.8 and 18.9 fF, ra0 and
       rb0 23.9 and 22.0 fF).
     - Not changed. The systematic offset is -2 mV at typical and +3 mV at
       slow_cold and is trimmed.
     - slicer.toml offset bench at typical and slow_cold.


6 Review of the trained lane and the drawn slicer
=================================================

The trained lane with the extracted double-tail pair was reviewed from its
netlists, benches and CI figures, with runs outside CI at typical, at the sf
and fs crossed corners, with the codes of one temperature extreme run at the
other, and with a step test of the slicer's sampling instant. Each finding is
kept below with its fix and the run that covers it, or with the work still to
come as its reason.

The findings of the review of the trained lane are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - V1
     - critical
     - At ss, 1.14 V, -40 C with bcs passives a 20 mV step down of the RX
       rail stopped the forwarded clock, because the AC-coupled, self-biased
       conversion to CMOS with its cross-coupled pair latched.
     - clk_rx has no positive feedback. Each side is AC-coupled into its own
       8u/12.5u self-biased inverter, a predriver and a 16u/40u driver, and
       the whole block sits behind a 10 ohm rppd with about 50 pF of NMOS
       gate on its filtered rail. The model, lane, link and delay decks
       start from a defined power-up, because with many bistable nodes their
       operating point had been found by chance.
     - clkrx bench at every locked corner in CI, own rows clkrx_edges,
       clkrx_duty and clkrx_duty_ripple: no edge lost, worst 7.9 ps and
       10.1 ps under the 1 GHz tone at slow_cold. make crossed BENCH=clkrx
       at the seven crossed corners: no edge lost, worst 17.0 ps at
       sf_hot_low_wcs. The model bench met its rows at slow_cold_bcs, where
       the skew run's 20 mV step had stopped the clock.
   * - V2
     - serious
     - At sf, 1.14 V, 125 C with wcs passives the whole-lane deck found no
       operating point.
     - The lane deck starts from a defined power-up: its supplies rise from
       zero over 1 ns under initial conditions, both resets are held through
       it, and the bench clocks rest at a rail until they start. It has no
       shunt.
     - lane bench at the four locked corners in CI. Outside CI the lane ran
       at sf_hot_low_wcs without a shunt (signoff sim benches/crossed.toml
       lane, 0 errors in 256 bits, 1.875 pJ/bit, model error 0.95 %). With
       the sampling instant in the training, make crossed BENCH=lane ran all
       seven crossed corners with 0 errors in 256 to 264 bits each (datasheet
       section 5.7).
   * - V3
     - serious
     - The slicer decides 106 to 183 ps after its clock edge, so a model and
       a lane that time each slicer by its edge place the sample off centre.
     - A block run finds each slicer's sampling instant after its own clock
       edge by bisection to 2 ps, with steps of 20 and 40 mV of both
       polarities into the extracted pair through the line's impedance,
       clocked by clk_rx and dly_sc at code 0. The model places every code's
       sample at edge plus instant, and training centres it. The lane bench
       replays its recorded line into the extracted pair with a sliding
       clock and prints the margin on each side of the trained sample.
     - Own row model_phase in the lane bench. Outside CI the lane gave
       9.2, 14.3, 21.1 and 4.5 ps at typical, slow, slow_cold and fast
       against 16, so the row is open in signoff/pending with its figures.
   * - V4
     - serious
     - The lane trained at slow_cold and run at slow made 36 errors in 272
       bits.
     - Drift is held by margin. make drift trains the lane at one
       temperature extreme of the slow process and supply and runs it at
       the other, and the delay bench prints every code's delay difference
       between 125 and -40 C at slow.
     - make drift outside CI: 0 errors in 256 bits both ways, margins of
       202 to 279 ps (trained cold, run hot) and 90 to 375 ps (trained hot,
       run cold). The drift figures of the delay bench come from CI.
   * - V5
     - serious
     - The ripple rows measure the eye at its best free phase, while the
       slicer clock edges wander 185 ps peak to peak at typical under
       125 MHz ripple.
     - The link bench trains its codes on the model at each corner, judges
       every case at each slicer's clock edges plus its sampling instant,
       prints the free-phase eye beside it and counts the decisions against
       the bits sent.
     - Locked ripple and crosstalk rows at typical on the sampled eye. make
       ripple at slow, slow_cold and fast gives 54.9, 41.9 and 7.7 % at
       125 MHz, listed as ripple_sampled_slow until the quiet clock path.
   * - V6
     - serious
     - CI took 114 of its 120 minutes and 716 CPU-minutes.
     - Each bench cut where its CPU went: the mismatch rows judged once
       (V7), a shorter calibration search, each delay code held for its
       measured delay, the link slicer loaded by des8's first flip-flops,
       shorter skew and edge block runs, 256 compared bits and a looser
       truncation tolerance in the lane deck, and clk_rx loaded by the
       dly_sc input inverters in its own bench.
     - .ci/run prints its wall time and the CPU of every bench. The README
       (section 3) gives the last run's figures, inside the budget of the
       timing work on this machine.
   * - V7
     - minor
     - The lane configuration's 30 offset samples repeated the drawn slicer
       configuration's at typical.
     - The mismatch rows are judged once, on the drawn pair at typical and
       slow_cold. The lane configuration keeps the out-of-range case and
       the calibration with PRBS7 on the line.
     - Locked rows offset_trimmed_drawn, offset_untrimmed_drawn (slicer.toml)
       and offset_trimmed_line, offset_out_of_range (lustrel.toml).
   * - V8
     - minor
     - The model's eye width is 0.91 UI at typical against 0.67 UI on
       transistors, because one linear pulse cannot show unequal edges.
     - Rising and falling step responses replace the pulse. The width gap
       itself came from the eye measure, which searched only half a UI
       from its best phase and cut the transistor eye at about 340 ps.
     - Lane bench prints the model's width beside the transistors' at
       every corner: 1.4 to 3.3 % apart in the lane runs outside CI.


7 Review of the plan for CI, the clock and the timing margins
=============================================================

The plan for CI, the clock and the timing margins was reviewed by reading and
arithmetic against the specification, the lock and the design. Each finding is
kept below with its fix and the run that covers it, or with the work still to
come as its reason.

The findings of that review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - W1
     - serious
     - A 380 CPU-minute budget with the flow cannot be reached with the
       listed levers.
     - Budget of 500 CPU-minutes and 75 minutes on 8 cores with the flow.
       The flow bench is in CI with one pin-access point per pin, and
       .ci/run took 65.7 minutes and 446 CPU-minutes with it, the flow
       54.2 of them.
     - .ci/run prints its wall time and each bench's CPU, the flow bench
       among them.
   * - W2
     - serious
     - The model reads code 0 and each bit alone, and the bit-weight sum of
       the line is 83 to 173 ps off, so the 16 ps phase line cannot be met.
     - Not built yet. The next delay line is to be additive within 8 ps.
     - Delay bench prints bitweight_error_ps at every corner. Open, listed
       as dly_sc_bit_weights.
   * - W3
     - serious
     - A sampling instant from a coarse step sweep is used by both the model
       and the margin, so a wrong instant is never caught.
     - The instant is found by bisection to 2 ps, and the margin is measured
       on transistors by the replayed line and a sliding clock, so the
       model's phase is judged against a span that the instant does not set.
     - Own row model_phase, open in signoff/pending.
   * - W4
     - serious
     - 2 ps/mV at the trained code names no code.
     - Not built yet. 2 ps/mV at every code that training can select, by a
       line set by resistors and switched capacitors or by a clean supply.
     - Open, listed as clock_supply_jitter.
   * - W5
     - serious
     - Tracking after lock does not exist, and drift has no budget line.
     - Drift is held by margin, with 50 ps between -40 and 125 C at any
       selectable code. The delay bench prints the drift of every code at
       slow, and make drift runs the lane both ways.
     - make drift, recorded in the datasheet section 6. The 50 ps line is
       judged with the quiet clock path.
   * - W6
     - minor
     - A 1 GHz tone locked to the clock meets one clock phase only.
     - Each clkrx tone slides one clock period over its 16 ns window
       (1.0625 GHz and 132.8 MHz), and the worst cycle is taken. Each link
       tone slides one clock period over the 127 compared bits (126.97 MHz
       and 1015.7 MHz).
     - clkrx bench, dcd_ps_tone_125m and dcd_ps_tone_1g at every
       locked corner; link bench ripple cases.
   * - W7
     - minor
     - make crossed named five corners in the Makefile and ran them one
       after another.
     - make crossed runs one signoff sim over every corner that
       benches/crossed.toml lists, side by side, with sf and fs added.
     - make crossed BENCH=clkrx and BENCH=model, recorded in the
       datasheet sections 5.7 and 8.
   * - W8
     - minor
     - A release check is a whole run of about two hours.
     - One release check, at the end of the timing work.
     - signoff run signoff/slicer.toml --release ended SIGNOFF PASS on
       the tree of commit d4fe4de. The lane configuration's ended SIGNOFF
       FAIL on commit e7e13ea on its three open items (datasheet section 10).

8 Review of the repaired clock receiver and the logic through the flow
======================================================================

The repaired clock receiver, the lane at more corners and the logic through the
flow were reviewed from their netlists, SDC files, RTL and CI figures, with
runs outside CI. Each finding is kept below with its fix and the run that
covers it, or with the work still to come as its reason.

The findings of that review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - X1
     - serious
     - The RX clock path still moves 1.9 to 8.1 ps/mV at the trained code,
       and the eye sampled at the slicer edges loses up to 34 % under
       50 mVpp at 125 MHz at slow_cold.
     - Not built yet. The quiet clock path (CML to the end of each dly_sc,
       one conversion to CMOS) is to replace it.
     - Open, listed as clock_supply_jitter.
   * - X2
     - serious
     - The link bench never counts the slicers' decisions, and at code 39
       slicer 1 decided 11 of 63 bits wrong at typical.
     - Not built yet. The link bench is to clock the slicers at the trained
       code and count their decisions in every case.
     - Open.
   * - X3
     - serious
     - The met row delay_op_codes went to signoff/pending when clk_rx was
       repaired.
     - Not fixed. Runs of the operating decks at the four locked corners
       found no node of dly_sc without a DC path; Newton fails numerically
       in the default sparse solver, and at slow_cold in clk_rx's rppd
       self-heating nodes. The earlier 128 codes came after dynamic gmin
       stepping (doc/failures.rst).
     - Delay bench op_codes at every locked corner. Open, listed as
       delay_op_codes.
   * - X4
     - serious
     - lustrel_rx missed setup at slow by 0.83 ns from reg_addr through the
       rx_regs read multiplexer across the 3.9 mm row of lanes.
     - Each rx_lane registers its read word, rx_regs selects among the
       registered words, and every read takes two cycles (doc/logic.rst).
       Setup at slow is +0.15 ns.
     - Flow bench rows at slow and fast; logic bench reads with the address
       held for one cycle only.
   * - X5
     - serious
     - No SDC sets clock uncertainty, output load or input drive, and the
       ser8 capture window is an allowance.
     - 60 ps of clock uncertainty for setup and hold on every clock, from
       the model's worst supply-induced clock shift (37.0 ps at slow_cold)
       with a margin of 1.5; set_load and set_driving_cell from the kit
       cells at each port; the ser8 capture window from the ser8 bench at
       slow and fast (22 and 63 ps at slow, 16 and 28 ps at fast, schematic)
       in place of the allowance.
     - Flow rows with the full SDC.
   * - X6
     - serious
     - The crossing bounds cover every path between two clocks, the TX FIFO
       underflow flag reaches reg_rdata with no synchroniser, and the RX
       FIFO flags are unconnected.
     - Two-flop synchronisers on every flag that crosses (flag_sync), per
       lane RX overflow and underflow flags held until START in the SLIPS
       register, and SDC bounds on the named crossing paths only. The TX
       FIFO went from four to eight entries, because four slipped after
       every reset (doc/failures.rst).
     - Logic bench cases slip and tx_phase, and the typical case's check of
       no slip; flow rows after the change.
   * - X7
     - serious
     - The lock phase never times out when errors keep arriving after
       framing.
     - One 512-cycle time-out over LOCK_SEED and LOCK_CHECK together, ending
       in the failed state with its flag.
     - Logic bench case lock_fail (lane 6 fails 514 cycles after alignment,
       every other lane locks).
   * - X8
     - medium
     - The flow bench reads slack and route violations only, and ignores
       fanout, slew, capacitance and antenna violations.
     - The flow bench prints the slew, capacitance, fanout and antenna
       violation counts of each top from the flow's own reports and fails on
       a missing section. Fanout was repaired by a buffer at every branch of
       the clock trees and a second design repair after the antenna diodes,
       and rx_lane's data inputs carry antenna diodes (doc/failures.rst).
     - Own rows flow_slew, flow_cap, flow_fanout and flow_antenna at 0, and
       unit tests of the report readers.
   * - X9
     - minor
     - clk_rx has no squelch or clock detect, and a small tone on the idle
       pair makes full-swing edges.
     - Not built yet. It comes with the quiet clock path.
     - Open.
   * - X10
     - minor
     - The self-biased inverters of clk_rx draw crowbar current.
     - Not built yet. The quiet clock path removes the CMOS conversion from
       clk_rx.
     - Open.

9 Review of the plan for the quiet clock path
=============================================

The plan for the quiet clock path (clk_rx driving a CML spine, dly_sc as a line
of CML stages with switched cap_cmim, one conversion to CMOS) was reviewed by
reading, arithmetic, a one-pole model of a limiting CML stage at 1 GHz and
short operating-point runs of a switch and a pair. The path is not built yet,
so every finding below stands open with that work as its reason.

The findings of that review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - Y1
     - critical
     - Nodes whose time constant nears the 500 ps half-period do not
       settle, so eight stages sized for 950 ps at fast miss the bit-weight
       sum by 141 to 508 ps.
     - Not built yet. Each stage carries the taps of one bit only, at most
       8 LSB, with every node under about 170 ps at slow.
     - Open, listed as dly_sc_bit_weights.
   * - Y2
     - serious
     - A PMOS switch conducts well only near the top of the swing, and a
       plate parked at VSS pulls its node below conduction at a code write.
     - Not built yet. PMOS switches, plates parked at VDD and a swing near
       0.3 to 0.35 V.
     - Open.
   * - Y3
     - serious
     - rppd drifts 3 % between -40 and 125 C, 46 to 73 ps with the CMOS
       conversion, against the 50 ps drift line.
     - Not built yet. About 7 % of each load is rhigh.
     - Open, listed as clock_drift.
   * - Y4
     - minor
     - The low-code steps of an eight-stage line reach 16.6 ps at slow.
     - Not built yet. One-bit stages give about 11.8 ps.
     - Open.
   * - Y5
     - minor
     - 355 CPU-minutes in 50 minutes needs 7.1 of 8 cores busy.
     - The budget with the quiet clock path is 343 CPU-minutes and 54
       minutes. .ci/run prints its wall time and the CPU of every bench.
     - Open until the path is built.

10 Review of the timing work at the sampler
===========================================

The sampling instant, the transistor margins, the link bench at the sampler,
the registered status read and the flow bench were reviewed from their code,
RTL and CI figures, with runs outside CI on a clean clone. Each finding is
kept below with its fix and the test or run that covers it, or with the work
still to come as its reason.

The findings of that review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - Z1
     - serious
     - The lane trained at typical and run at 1.26 V makes 3 errors in 264
       bits, and at 1.14 V its late margin falls to 51 ps.
     - Not fixed. The supply runs are built (bench lane_supply, make
       supply). With the codes trained at 1.2 V the lane made 32 errors in
       264 bits at 1.14 V and none at 1.26 V, where its early margins fell
       to 43 and 41 ps (datasheet section 6). The quiet clock path is to fix
       it.
     - make supply, open as lane_supply in signoff/pending.
   * - Z2
     - serious
     - The model_phase figure held the model's edge against the centre of
       the span of the lane's edges, so the model's error on the edge
       dropped out, and a lane edge 100 ps off the model printed 0.
     - The figure is the worse of the model's phase against the lane's own
       edge plus the sampling instant and against the span centre, per
       slicer, with the centring error printed. The skew run launches
       through ser8's own 2:1 stage and CK1G inverters, and the trained
       code's edges are measured with both dies on their bump networks
       (doc/failures.rst). The model places every code by a cubic fitted
       to codes 0, the single bits and 127, and samples at the mean of the
       40 mV steps (third attempt).
     - Unit test with the 100 ps case; model_phase at every locked corner
       in CI, still open in signoff/pending where missed (at fast after the
       third attempt).
   * - Z3
     - serious
     - At tt, 1.26 V, 27 C the model bench stops before training, because
       slicer 1's first decision after both trims switch to full scale is
       wrong.
     - The bench drove every trim pin from one buffer, so the select lines
       were still moving at the next edge. The trimmed ladder now starts
       after two warm-up decisions, as the calibration discards its settling
       decisions. The outputs above the rail come from the output latch's
       keepers, and their fix is recorded but not built (doc/failures.rst).
     - Unit test of the dropped warm-up decision; make crossed BENCH=model
       at all nine crossed corners, the two typical-process supply corners
       among them, with no stop (datasheet section 4.1).
   * - Z4
     - medium
     - The link bench does not check that the two slicers decide bits of
       opposite parity covering every compared bit.
     - The bench fails unless the two slicers' bits have opposite parity
       and together cover every compared bit.
     - Unit tests with both clocks in phase (fails) and half-rate (passes);
       the CI link runs of 8d84d8a read again cover 127 of 127 bits.
   * - Z5
     - minor
     - A span edge of the margin decks is set by any wrong decision, and a
       wrong decision inside the span passes.
     - Only a wrong decision that took the neighbouring bit which the slide
       reaches places an edge, and any other within a UI fails the bench. A
       flip that takes that neighbour's value still moves the span, and is
       kept as a listed miss of the unit test.
     - Unit tests with flips inside the span (fail) and a clean slide; the
       CI margin runs of 8d84d8a read again give the same spans.
   * - Z6
     - minor
     - rx_regs returns an unknown word while the address is unknown after
       reset, and START's latency is not stated.
     - The second read stage is a case on the page with a default of zero.
       doc/logic.rst states that START is seen by a read presented two
       cycles after its write.
     - Reset test with both register addresses undriven.
   * - Z7
     - medium
     - make lane on a fresh clone stops because the drawn slicer's layout
       is not built first.
     - Every make target that simulates a transistor block builds the
       layout first. The README opens with the IP, its diagram and its
       results, with the set-up in its first hundred lines.
     - make lane on a fresh clone with an empty HOME ran to its end.
