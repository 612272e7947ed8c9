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
     - Logic bench over all sixteen start offsets per lane. Not built yet, listed
       in signoff/pending under logic.
   * - R2
     - serious
     - Eight-bit words into a four-entry FIFO overflow before they are read.
     - 16-bit words paired in the CKW domain, eight entries, read from half full.
     - Logic bench sweeping the CKW-to-core phase. Not built yet, listed under
       logic.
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
     - slicer bench prints cal_isolation at typical. The offset bench case with
       PRBS7 on the line during calibration is not built yet (offset rows pending).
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
     - Transistor bench stepping codes under reset, and the logic delay sweep.
       Not built yet, listed under logic.
   * - R7
     - serious
     - A 520 ps range can split an eye at the range end, so the centred code is
       70 ps off.
     - 7-bit dly_sc spanning one UI plus the widest eye at fast, step at most
       32 ps, no pulse under 400 ps.
     - delay bench prints range_ps, the steps at every carry (carry_step_ps) and
       min_pulse_ps at every corner, row delay_range. Every step (row
       delay_step) needs the full sweep, make delay_sweep, which is run by hand
       and listed in signoff/pending. The logic case with the eye at the range
       end comes with the logic.
   * - R8
     - serious
     - A code trained on a model with no clock path lands at an arbitrary phase.
     - The sampling phase is computed from the dly_sc delay against code and the
       clock-to-data skew at the same corner.
     - lane bench prints sampling_phase_ps beside phase_predicted_ps from its
       block runs. The model's own phase comes with the model.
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
     - lane bench prints bits, row prbs_typical_bits (at least 254).
   * - R11
     - minor
     - The budget counted the trimmed offset at one edge only.
     - Offset and sensitivity counted at both edges.
     - Model known-answer test. Not built yet, listed under model.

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
     - A lane case that trains at one supply and temperature extreme and runs
       at the other. Not built yet, listed as review_drift.
   * - S2
     - serious
     - The RX bench rail scaled for three lanes carries one receiver, so its
       switching noise is about a third of a full slice's. The TX rail lacks
       the two aggressor ser8 currents.
     - The lane bench scales each die's bump network to the lanes that load it:
       three lanes on the TX die, one receiver on the RX die (R and L times 16,
       decap divided by 16).
     - lane bench, which prints rail_tx_mvpp and rail_rx_mvpp. The aggressor
       ser8 currents are not drawn yet, listed as review_tx_rail.
   * - S3
     - serious
     - With the TX still in reset, a constant zero stream satisfies the PRBS7
       checker at every code, so the sweep keeps a code near the range centre.
     - A code counts as error-free only when the markers of its window were
       received.
     - Logic bench releasing RX before TX. Not built yet, listed as
       review_marker_floor.
   * - S4
     - serious
     - The widest error-free run can be a late eye near 2.6 ns at slow, where
       supply ripple moves the sample by about 95 ps against 30 ps budgeted.
     - Keep the lowest-code complete eye. The lane bench already picks the
       lowest code that centres the sample.
     - lane bench prints delay_code. The logic rule and a jitter budget at the
       largest selectable delay are not built yet, listed as
       review_lowest_eye.
   * - S5
     - serious
     - des8 changes its word on the CKW edge that the logic captures on, so a
       clock-tree delay near the des8 delay mixes old and new bits.
     - des8 changes its word on the falling edge of CKW and the logic captures
       on the rising edge.
     - des8 bench prints ckw_to_word_ps_min and ckw_to_word_ps_max, row
       des8_word_edge. Constraining the lustrel_rx inputs with those delays
       comes with the logic, listed as review_rx_constraint.
