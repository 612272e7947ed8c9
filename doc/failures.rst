.. ------------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=======================
Lustrel design failures
=======================

1 Failures and fixes
====================

Each failure met while the blocks and benches were designed is kept below with its
cause and its fix. Runs named are ngspice runs of the schematics unless they
are marked extracted.

The failures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Block
     - Failure
     - Cause
     - Fix
   * - ser8
     - 9 word errors in the startup bench at slow.
     - The local clock nets (ck250 and so on) had the names of the ports
       (CK250), and ngspice ignores case, so each local buffer drove its own
       input.
     - Local clock nets renamed with _inv and _local suffixes.
   * - ser_mux
     - Inverted output, seen in the netlist before simulation.
     - Two output inverters after the AOI sum node.
     - One output inverter.
   * - tx_div
     - CK1G to CK500 of 483 ps at typical, eating the setup time of the last
       ser8 stage at slow.
     - Divider flops clocked through an extra buffer stage with weak drivers.
     - Flops clocked straight from the CK1G pair, 2 um NAND and 3u/6u then
       12u/24u drivers, giving 383 ps.
   * - startup bench
     - All 10 words wrong on the first run.
     - RSTB was released 9 ps before a CK1G edge at the pin, so the reset
       synchroniser took one more edge than the alignment expected.
     - Release moved half a period from the edges. The run shows that a wrong
       divider phase is caught as word errors.
   * - tx_drv
     - C_s bottom plate on a stray net, seen before simulation.
     - Wiring slip in the netlist.
     - Bottom plate on the final inverter output.
   * - rx_slicer
     - Clock-to-output of about 460 ps at typical.
     - Kickback through the series switches pulled the gate common mode down,
       and the output latch had three gates in series.
     - Push-pull output latch, stronger clock buffer and wider switches, giving
       326 ps.
   * - rx_slicer
     - Decision threshold depended on the previous output.
     - The output stage loaded the two decision nodes differently after a 1
       than after a 0.
     - Inverters placed between the decision nodes and the output stage. A
       residual +1.7 mV threshold at code 0 remains at typical.
   * - rx_slicer
     - Trim span of only ±12 mV.
     - MOS capacitor units of 0.3 um by 0.13 um were too small.
     - Unit length raised to 0.45 um, giving ±46 mV at typical.
   * - rx_slicer
     - Outputs stuck near mid-supply at slow_cold.
     - Incomplete precharge and little overdrive on the input pair at a 0.70 V
       common mode, with the switch NMOS off.
     - Larger precharge and equaliser devices, 6u/12u switches and a 6 um input
       pair. Resolution is still 10 mV at slow_cold (see section 2).
   * - rx_slicer
     - CAL isolation failed at slow_cold.
     - Weak tie switches could not hold the gates against signal coupled through
       the large open series switches.
     - Tie switches widened to 2u/4u.
   * - des8
     - No setup margin for D1 with a 479 ps slicer at slow_cold.
     - D1 was moved onto CKS half a cycle after its own sampling edge.
     - D0 and D1 are each captured a full cycle after their sampling edge and D1
       is then retimed onto CKS.
   * - dly_sc
     - Runt first pulses at start-up.
     - Switches on the bottom plates let the floating plates pump charge.
     - Top-plate NMOS switches.
   * - dly_sc
     - Operating point failed with the switches off.
     - The top plates floated with no DC path.
     - A 0.15 um keeper parks each plate at VSS while its tap is off.
   * - dly_sc
     - Step 63 to 64 of 1.6 ps against about 12 ps elsewhere.
     - The top bit used one double-width tap, which loads a node less than two
       unit taps.
     - Every bit built from the same unit tap, two of them for the top bit.
   * - dly_sc
     - Steps 47 to 48 and 79 to 80 negative.
     - Bit 4 sat on odd nodes only, where a tap adds about 7 % less delay.
     - The lower bits go on pairs of adjacent nodes, so each bit has as many odd
       as even nodes.
   * - clk_rx
     - Slow settling of the AC-coupled inputs, which moved the first delays.
     - The bench clock started at a sine peak, and the 20 kohm feedback and
       coupling cap settled slowly.
     - Clock started at its zero crossing, coupling cap cut to 100 fF and
       feedback to 20 kohm, giving about 2 ns of settling.
   * - delay bench
     - The full 128-code sweep ran past the 30-minute bench limit at typical.
     - About 20 s of ngspice per code on 680 transistors.
     - The delay bench measured the 22 codes around every carry, with the full
       sweep as a make target. It now measures all 128 codes in two parallel
       runs of one marker-paired transient each.
   * - channel model
     - Pulse response from the inverse FFT was noise.
     - The transform reached 500 GHz, past the ladder section cutoff near
       200 GHz, where the chain matrix loses precision.
     - The model stops at 100 GHz, and both waveforms pass the same 10 ps
       Gaussian filter before they are compared.
   * - sizing tables
     - fT about four times too high in the first table.
     - The PSP operating-point cgg is intrinsic only.
     - fT uses cgg plus the gate overlap capacitances.
   * - lane bench
     - First lane run stopped in the delay run with an unknown subcircuit.
     - The delay deck includes leaf cells and kit buffers that signoff supplies
       to a deck bench but not to a command bench.
     - The lane strips those includes and lists the kit cells it uses in its
       bench entry.
   * - lane bench
     - 30 ns of the skew run took 7 minutes.
     - A 5 ps step limit, two extra ser8 instances and 18 ms per Newton
       iteration on about 2,500 PSP transistors.
     - 20 ps step limit with KLU, aggressor drivers fed from kit buffers, and the
       clock lane's own mux pair. The same run took 2 minutes.
   * - lane bench
     - Operating point of code 38 failed in the lane's delay run.
     - A tap that is switched on holds its plate by leakage alone, so the
       matrix is singular at DC.
     - The delay runs start from rest (uic) and measure the last four cycles,
       which match the full sweep's delays to within 0.2 ps at typical.
   * - lane bench
     - Whole-lane operating point failed at slow_cold (timestep too small).
     - Floating nodes in the delay line taps and the mux sum nodes at DC.
     - 1 Tohm from every node to ground (rshunt), 1 pA per volt.
   * - dly_sc
     - Operating point failed at ss, 1.26 V, 125 C from code 1 upward.
     - A switched-on tap's plate had no DC path, because an NMOS switch cannot
       pass a high level.
     - Transmission-gate tap switches. All 128 codes reach their operating
       point with no shunt, initial condition or stepping (delay bench,
       op_codes).
   * - dly_sc
     - Code 127 stopped passing 500 ps pulses at typical and slow.
     - With full-swing plates the 0.5u/0.75u stage was too weak.
     - Stage inverters of 0.75u/1.5u.
   * - dly_sc
     - Range at fast of 810 ps against the 950 ps the code range needs.
     - 0.8u/1.6u stage with 1.5 fF units.
     - 0.75u/1.5u stage with 2.0 fF units, 999 ps at fast.
   * - dly_sc
     - Code 32 measured 7.8 ps above code 31, and code 127 came out 90 ps short.
     - The code lines settled slowly once they drove the PMOS gates of the
       transmission gates too.
     - Larger code buffers, and a 0.5 ns wait after each code write in the
       delay runs.
   * - delay bench
     - clk_rx pulses of 682 and 373 ps after the clock was held quiet between
       launched edges.
     - clk_rx is AC-coupled, so its first pulses after a hold are distorted.
     - A running clock, with marker cycles that stretch both phases so edges
       are paired by count.
   * - delay bench
     - CKOB edges left the line after the next code write.
     - CKOB was measured on the cycle after CKO.
     - CKOB measured on the same cycle as CKO.
   * - model bench
     - Edge delay runs paired edges one period off at slow.
     - The first marker came before the first output edge where the expected
       delay bound was tight (code 0 is about 2.2 ns at slow).
     - Edge delay run bounded by a 4 ns code-0 delay.
   * - model bench
     - First slicer ladder gave every decision one level late.
     - The input changed 200 to 250 ps after a CKS edge, so each decision saw
       the next level.
     - Each ladder level held for two clock periods.
   * - lane bench
     - All 264 compared bits counted in error at typical.
     - des8 was released at 10.3 ns, so the first compared word held the idle
       line from before the first TX word and the forward-only alignment met
       the complement.
     - des8 released at 14.3 ns and three words dropped, giving a shift of 8.
   * - lane bench
     - 4.8 CPU s per simulated bit at typical against 1.5.
     - About 3,350 PSP devices once the aggressors carry their own ser8s (L8)
       and dly_sc its transmission gates, at about 48 ms per Newton
       iteration on a loaded machine.
     - Attempts: parent subcircuits, only the needed vectors saved and 311
       simulated bits (6.98 s per bit); sine clock sources that set no
       breakpoints (4.80 s per bit, adopted); trtol of 20 (16 % fewer
       iterations on a 20 ns deck, not adopted without a whole-lane run).
       Still unmet, listed as lane_cpu.
   * - offset bench
     - Residual offset of 2 to 10 mV after the RTL search, on the side of the
       original offset and larger than one trim step.
     - The offset seen with CAL high, each gate held at VTERM through the
       2u/4u tie switches, differs from the offset seen through the series
       switches and R_t, because kickback settles through a different
       impedance.
     - Not fixed yet. The gates need the same impedance in both modes, or
       calibration through the data path, with the slicer repairs (L4). The
       30 samples of CI still meet offset_trimmed (9.8 mV at worst), and the
       case is listed as offset_cal_path.
   * - rx_slicer
     - The model's dly_sc edge run found no operating point at slow_cold once
       the trim decode was built from kit gates (gmin and source stepping
       failed, transient operating point stalled).
     - The SR latch and keepers behind each StrongARM are bistable while
       their slicer is in reset, and Newton landed between the two states
       (about 0.5 V on D0 and D1 in the slicer alone).
     - A nodeset of both outputs low in every deck with a slicer; the model
       bench then completes at slow_cold (eye 142 mV, 0.84 UI).
   * - rx_slicer
     - At slow_cold the threshold after a run of ones and after a run of
       zeros differs by 5.0 mV (slicer bench, schematic), against 1 mV.
     - Not a load imbalance. Inputs within about 2.5 mV are not resolved
       before reset at ss, 1.14 V, -40 C, so the SR latch keeps the previous
       decision. The op and on nodes reach 0.8 V only 340 ps after the clock
       edge and regenerate with about 100 ps time constant.
     - Not fixed. Tried and not kept: an isolating inverter pair before the
       SR latch (4.0 and 4.1 mV), no precharge of the x nodes (4.0 mV), a
       4u regenerative pair (3.3 and 8.9 mV), a 24u tail (4.9 and 3.75 mV).
       A faster latch at slow_cold (preamplifier or double tail) is needed.
   * - rx_slicer layout
     - DRC errors CntB.a1 and CntB.b where the tap rail met the kit gates.
     - The rail's own contacts merged with the contacts of the kit cells'
       rails.
     - No rail contacts under the kit cells.
   * - rx_slicer layout
     - A pin via off the 5 nm grid.
     - Its centre came from a computed midpoint.
     - Via points placed on the grid.
   * - rx_slicer layout
     - M1.b spacing errors between via pads on lengthened rises.
     - A pad was drawn at both ends of each rise.
     - No pad at the top of a lengthened rise.
   * - rx_slicer layout
     - The first drawing gave op about 42 fF, with op and on 5 fF apart.
     - The core PMOS sat in a separate row, so op and on ran long and
       unequal tracks.
     - Core PMOS in well islands beside their NMOS, paired nets rising equally
       far: 16.0 and 16.1 fF (extraction).
   * - rx_slicer (extracted)
     - At slow_cold the drawn pair's D0 and D1 never reached a full level on
       a 30 mV input, and D1 stayed low on a positive one.
     - With the drawn wiring (op and on 16 fF, xp and xn 12 fF, opb 22 fF)
       op fell below 0.5 V only about 100 ps before reset, and the 0.5u/1u
       first SR stage rose to 0.4 V in that time, so no decision reached the
       output stage.
     - Input pair 12u with a 24u tail, first SR stage 1u/2u. Both outputs now
       follow a 30 mV input, 0.74 to 0.84 ns after the clock edge. Larger
       output drivers or clock buffers moved that by less than 40 ps.
   * - lane, VTERM
     - Raising VTERM from 0.70 to 0.80 V made the drawn pair resolve at
       slow_cold, but the model's delay-line run then found no operating
       point there, at clk_rx's bias node.
     - clk_rx's first stage is DC-coupled at VTERM and was sized for 0.70 V.
     - Not kept. VTERM stays 0.70 V and the slicer was made faster instead.
   * - delay-line decks
     - With the drawn pair as the clock load, Newton stalled again at
       slow_cold despite the nodeset on the slicer outputs. Starting every
       deck with gmin stepping (.options noopiter) then failed at typical and
       fast in CI.
     - The latches of the extracted pair.
     - A delay-line transient that fails is run once more with gmin stepping
       first. The delay bench's operating-point sweep holds dly_sc alone,
       whose outputs drive only gates, and meets its operating point at all
       128 codes with no stepping at typical, fast and slow_cold (decks of
       the CI run without the slicer).
   * - lane (extracted slicer)
     - 64 errors in 272 bits at slow_cold, 0 in 264 at slow (lane bench
       outside CI); the model's slicer ladder found no threshold at the slow
       corners in CI.
     - The drawn pair leaves inputs within about 23 mV unresolved at
       slow_cold and delivers decisions 0.74 to 0.84 ns after the clock edge
       on small inputs. The ladder reached only 6 mV.
     - The ladder reaches 40 mV (model eye 124 and 90 mV at slow and
       slow_cold, resolution 10 and 30 mV). The lane errors are not fixed and
       prbs_corners stands in signoff/pending.
   * - offset bench
     - At slow_cold the calibration votes saw only ones and ran to code +15.
     - Part of it was the bench: its slicer clocks stop between votes, so D
       still held the last code's decision when a vote began. The rest is the
       slicer: from a run of zeros the drawn pair first decides a one at
       +23 mV there, because smaller inputs are not resolved before reset and
       the SR latch keeps the last decision.
     - The bench drops four decisions of each slicer after every restart, as
       the product's slicers run through the settling wait. The slicer part
       is not fixed, so offset_trimmed_drawn is unmet at slow_cold.
   * - rx_slicer layout
     - Doubling the Metal2 track pitch raised the wiring from 632 to 753 fF.
     - The Metal1 and Metal3 rises to the taller track stack outweigh the
       coupling saved between tracks.
     - Pitch kept at 0.42 um.
   * - lustrel_rx
     - Every code of the delay sweep counted as errored.
     - The saturation test of the error sum failed when the error count was
       zero.
     - Saturate when the sum passes 0xFE0.
   * - lustrel_rx
     - CAL stayed high into a restarted training.
     - slicer_cal had no abort.
     - A START during a search resets the search.
   * - logic testbench
     - Lanes whose sample sat near a bit boundary received doubled bits.
     - Line bits changed at multiples of the UI, not in the middle of the
       closed part of the eye.
     - Bit boundaries placed at the eye start less half the closed part.
   * - RX clock path
     - 50 mVpp of ripple at 125 MHz on both die rails moves CKS by 185 ps peak
       to peak at typical (link bench), against 30 ps in the timing budget.
     - About 2 ns of CMOS delay in clk_rx and dly_sc at about 4 ps per mV, with
       no counterpart in the data path.
     - Not fixed. A regulated or filtered RX clock supply, or delay cells with
       supply-compensated bias, would move it. The model carries the measured
       sensitivity; listed as clock_supply_jitter.
   * - rx_slicer (extracted)
     - The drawn StrongARM resolved 30 mV only 380 ps after its clock edge at
       slow_cold, and smaller inputs not at all before reset.
     - At 0.70 V of input common mode the input pair has about 0.1 V of
       overdrive at ss, 1.14 V, -40 C, and op and on discharge through the
       cross-coupled NMOS stacked on it. The drawn wiring doubled the load.
       A wider cross-coupled pair moved the split by 5 ps.
     - Double-tail latch: the first stage only integrates on dp and dn, and
       a second stage on its own PMOS tail regenerates from the full supply.
       30 mV resolved 245 to 270 ps after the edge at slow_cold on the
       first double-tail drawing (extracted).
   * - rx_slicer layout
     - The first double-tail drawing had a systematic offset of -12 mV at
       typical.
     - dp ran two tracks from rb (2.2 fF against 0.35 fF for dn to ra), and
       the equaliser's clock contact sat beside a dn strip.
     - Tracks in the order dp, ra, rb, dn with a gap on each side of the
       latch pair, and the equaliser after both precharge devices: -2 mV at
       typical and +3 mV at slow_cold.
   * - rx_slicer trim
     - At slow_cold the trim reached only about +20 mV at code 15 and was
       not monotonic at the 7 to 8 carry, and a larger unit gave less range.
     - The channel charge of the trim gates leaves through the select line
       while dp falls, and one nand2_1 was too weak for bit 3's eight units.
     - Bits 2 and 3 behind nand2_2 cells (two in parallel for bit 3), unit
       0.45u: +29.5 and -29 mV at slow_cold and codes 7 and 8 in order
       (extracted, ramp decks outside CI).
   * - rx_slicer
     - With the second stage clocked from ckb, the dead band at slow_cold was
       about 12 mV wide and the tail drew crowbar current through za and zb.
     - ckb falls one gate before ck rises, so the second stage fought the
       reset devices, and it stopped at the same time as the first stage.
     - The second-stage tail follows ck one inverter later. Between a rising
       and a falling ramp of 2 mV/ns the thresholds at slow_cold moved from
       16 to 10 mV apart (extracted, ramp decks); the slicer bench gives
       7.5 mV of hysteresis there.
   * - clkrx bench
     - Every clk_rx duty-cycle figure labelled 150, 201 and 220 mVpp was
       taken at 300, 402 and 440 mVpp.
     - Each side's source was set to swing/2000 V, twice the stated
       differential amplitude.
     - swing/4000 a side. The post script checks the measured input
       amplitude, and a test catches the factor of two.
   * - clk_rx
     - At a true 150 mVpp the AC-coupled, self-biased conversion does not
       follow the clock at ss, 1.14 V, -40 C with bcs passives, and it stops
       after a -50 mV step of its rail at slow_cold (40 edges lost) and at
       ss, 125 C with bcs passives (32 edges lost).
     - The self-biased inverters are too weak on a 150 mVpp clock at ss cold,
       and only the weak cross-coupled pair holds them in antiphase, so the
       pair latches once the bias moves.
     - Not fixed. Listed as clkrx_edges and crossed_clk_rx.
   * - clk_rx
     - A conversion with no positive feedback (inputs biased at the trip
       point of a shorted replica inverter, each output blended from both
       phases) met the static duty cycle, but the model bench's skew and
       edge decks found no operating point with it at slow_cold and at every
       crossed corner.
     - The weak, contending drivers of the blend nodes leave Newton no
       single state to converge to in the large decks. Every blended variant
       tried (1u/2u drivers, self-bias, a nodeset, a 5 mV input offset)
       failed alike, while the committed circuit and variants with plain
       drivers converged.
     - Not kept. The circuit stays as it was, and the blend is recorded here
       for the next attempt.
   * - clk_rx
     - Under 50 mVpp at 1 GHz on its rail the duty-cycle error is 22 ps at
       typical and 77 ps at slow.
     - Edges half a period apart see rails 50 mV apart, so the error is the
       tone times the delay's rail sensitivity, the cause of
       clock_supply_jitter.
     - Not fixed. A quiet clock path is the fix, listed as
       clkrx_duty_ripple.
   * - link bench
     - The link decks failed their operating point with the blended clk_rx.
     - As for clk_rx above.
     - The blended clk_rx was not kept.
   * - link bench
     - After one case failed, the queued cases still ran to the end.
     - The thread pool waited for every job before the first error was
       raised.
     - The bench waits for the first exception and cancels the cases that
       have not started.
   * - offset bench
     - The shortened calibration search was not done 47 ns after its start
       in any sample.
     - After the untrimmed ramp the bench wrapper kept clocking the slicers
       to the end of its 8 ns core cycle, so go was seen 5.8 ns late.
     - The wrapper stops within one slicer cycle of sweep falling, and a
       known-answer test runs the search in Icarus right after a sweep.
   * - delay bench
     - With 0.3 ns from a code write to the launched edge, codes 126 and 127
       came out up to 12 ps off at slow.
     - Edges in flight during a large code change disturb the edges behind
       them, and the bit-6 lines settle to 1 % only 0.61 ns after a write at
       slow.
     - 0.5 ns from write to launch, and code 127 measured in the sweep, not
       after a 0 to 127 write.
   * - delay bench
     - KLU ran the delay deck more than 2.5 times slower per simulated ns
       than the default solver.
     - Not found.
     - The delay deck keeps the default solver.
   * - model bench
     - The first shorter bound on the edge run made 7 of 8 codes late at
       slow_cold, which cost a second run.
     - The bound counts from the bench clock edge, which includes 0.57 ns of
       clk_rx. slow_cold needs 2.65 ns at code 0 and 3.69 ns at code 64.
     - 3.2 ns plus 17 ps a code, with any late code run again with a wider
       bound.
   * - model bench
     - A 100 ps step limit in the slicer run cut its CPU by 28 % but moved
       the slow_cold resolution from 6 to 3.5 mV and the model eye from
       139.1 to 146.0 mV.
     - The slow regeneration of small inputs depends on the step.
     - The 20 ps limit stays.
   * - lustrel_rx
     - The latest-offset search of rx_align had -9.62 ns of setup slack at
       slow after synthesis.
     - A compare per lane synthesised as a chain of 16 stages, 17.4 ns at
       slow against an 8 ns period.
     - The latest offset is found by value (8 presence bits and a priority
       encoder). +0.21 ns after synthesis, logic bench unchanged.
   * - lustrel_rx
     - Synthesis gave 128,376 cells, of which 47,916 were buf_1.
     - Both of the flow's ABC scripts end in a buffering pass.
     - ABC_AREA and REMOVE_ABC_BUFFERS for lustrel_rx. lustrel_tx keeps the
       speed script, because the area script raised it from 5,430 to 8,924
       cells.
   * - stock flow
     - lustrel_tx took 55 CPU-minutes through the flow against the 30 that
       both tops may take in CI.
     - Pin access costs about 6.5 CPU-minutes a pass for 7,400 instances
       and runs three times, and detailed routing took 41 CPU-minutes.
     - Pin access looks for one access point per pin (a lane's pin-access
       call fell from 120 to 14 CPU-s, and its first routing pass from 180
       to 65 CPU-s), so both tops take 38.0 CPU-minutes alone on five
       threads and 54.2 in CI, and the flow bench runs in CI (row below).
   * - model bench
     - The slicer run failed at fast_hot_low and fast_hot_low_wcs with a
       threshold outside its ladder.
     - The trim ladder ended at 72 mV, and full trim puts the extracted
       pair's threshold at 72 to 90 mV there (+15 mV untrimmed plus about
       66 mV of shift, against about 46 mV of shift at typical).
     - The trim ladder climbs to 144 mV, with the earlier levels in their
       places. Figures at typical and slow_cold unchanged.
   * - rx_slicer
     - Both drawn slicers have an untrimmed threshold of +15 mV at
       fast_hot_low and fast_hot_low_wcs (1 mV at typical, 4 mV at
       slow_cold; model bench, extracted).
     - Not confirmed. The extracted wiring is 24.0 fF on ra against 22.0 fF
       on rb, and 17.6 fF on dp against 18.7 fF on dn, which counts most
       where the first stage's gain is lowest (fast, hot, low supply).
     - Not fixed. Calibration covers it with 15 mV of the upward trim range.
       Balancing the ra and rb wiring in layout/rx_slicer.py is the
       candidate.
   * - stock flow
     - The floorplan's repair_timing on lustrel_tx ran 880 passes with the
       worst slack held at -11.2 ns.
     - It works on wire-load estimates with ABC's buffers in and the reset
       net still unbuffered.
     - REMOVE_ABC_BUFFERS for both tops. The floorplan takes 15 s.
   * - lustrel_rx
     - The die was sized for 55 % utilisation and placed the cells at 34 %.
     - initialize_floorplan runs before remove_buffers, so the utilisation
       counted ABC's buffers.
     - ABC's speed script (49,132 cells, against 64,000 with the area
       script) and CORE_UTILIZATION 72, which places them at 49 %.
   * - lustrel_rx
     - Setup slack -0.21 ns at the rx_data ports after global routing,
       hold -2.2 ns on core_reset before repair.
     - The port budgets ignore the latency of the 15-level core clock tree.
     - Not fixed. The post-tree repair of the kit's closing notes
       (SKIP_CTS_REPAIR_TIMING with the SDC sourced after the tree) is the
       next step.
   * - delay bench
     - With KLU the first time step of the dly_sc decks failed at the bias
       node of clk_rx, with and without gmin stepping first.
     - Not found.
     - The decks keep the default sparse solver.
   * - delay bench
     - With the slicers' clock pins alone as the load, Newton from the
       nodeset failed on two of three typical decks after about 50 CPU s.
     - The held gates leave the clock chains' operating point without the
       latches that steered it before.
     - Those decks start with gmin stepping, and plain Newton is the retry.
   * - delay bench
     - A 50 ps step limit moved code 0 by 66 ps and code 127 by 17 to 27 ps.
     - The line's edges are not resolved at that step.
     - MAX_STEP stays at 20 ps. Convergence in the step at 10 ps has not
       been checked.
   * - offset bench
     - reltol 2e-3 in a mismatch sample (typical, sample 2) moved slicer 0's
       untrimmed threshold from -8.55 to -4.53 mV and both trim codes by
       one.
     - A marginal decision flipped.
     - The offset decks keep the default tolerance.
   * - delay bench
     - At slow the CKOB delay of code 126 after code 96 was 2.83 ps lower
       than after code 125 (0.01 ps at typical).
     - A 0.5 ns settle after a large code write is short at slow.
     - None needed by the bench, whose sweep steps one code at a time.
   * - clk_rx
     - Without the cross-coupled pair, the 1u/2u self-biased inverters lost
       35 edges at slow_cold after the -50 mV step (clkrx bench).
     - Biased at its trip point, Vtn + \|Vtp\| is close to the 1.09 V rail at
       ss, -40 C, so the inverter's gain at 1 GHz is about 1 (it swings only
       0.3 to 0.85 V).
     - 6u/10.5u self-biased inverters in fingers, in the filtered candidate
       below.
   * - clk_rx
     - A 36u/0.13u PMOS drawn as one finger took 82 ps into 255 fF, and 45
       ps as four fingers. Widening one finger from 24u to 36u gained
       nothing.
     - The kit's model of a single wide finger is slow.
     - Every switching device wider than 2.5 um is drawn in fingers in the
       candidate.
   * - clk_rx
     - With only the CMOS part behind a supply filter, the duty-cycle error
       under the 125 MHz tone was 25 ps at slow_cold.
     - The CML common mode stayed on the raw rail while the inverters' trip
       point followed the filtered one, shifted in phase.
     - The whole block sits behind the filter in the candidate.
   * - clk_rx
     - A candidate with no latch (each side AC-coupled into a self-biased
       6u/10.5u inverter and two drivers, the whole block behind a 10 ohm
       rppd and a 4000 um² NMOS decap) met clkrx_edges, clkrx_duty and
       clkrx_duty_ripple at the four locked and seven crossed corners (worst
       duty 19.7 ps and under the tones 19.0 ps at sf_hot_low_wcs; 9.4 ps
       under 1 GHz at slow_cold, against 174), but the model bench's edges
       deck at slow_cold, its skew deck at slow_cold_bcs and three link
       decks at typical found no operating point with it.
     - Those decks hold many bistable nodes and find their operating point
       by chance. A 5 % width change in one inverter, or a gate capacitor
       across an ideal rail, flipped the result.
     - Every deck that holds clk_rx with the lane's latches starts from a
       defined power-up: supplies ramped from zero under initial
       conditions, stimuli 6 ns later in the block runs, 2 ns in the lane
       deck and 20 ns in the link decks. The model bench then met its rows
       at typical, slow_cold and slow_cold_bcs, and the lane and link
       benches at typical.
   * - clk_rx
     - The decap on the filtered rail left it unfiltered, 51.7 ps of
       duty-cycle error under the 1 GHz tone at slow_cold.
     - Its drain was wired to vf, and the kit's pin order is drain, gate,
       source, bulk.
     - The gate on vf and the rest on VSS. vf then carries 0.29 of the
       1 GHz rail tone.
   * - clk_rx
     - With the CML tails drawn as six fingers of 2u, the duty-cycle error
       settled at 125 ps after the -50 mV step at slow_cold, with no edge
       lost.
     - Six fingers of the 2u/0.5u reference carried two thirds of the
       current of one 12u finger, and the CML swung 0.26 V a side.
     - 18u tails as nine fingers of the reference.
   * - clk_rx
     - The recorded sizes (inverter 6u/10.5u, predriver 4u/10u, driver
       12u/30u) gave 20.8 to 23.8 ps of duty-cycle error at sf_hot_low_wcs.
     - The driver's own rise and fall skew is +22 to +26 ps at sf and about
       zero at fs. A larger driver alone left slow_cold_bcs at -35 to -40 ps
       after the -50 mV step, because the inverter swings only 0.2 to
       0.88 V on a 1.09 V rail there.
     - Inverter 8u/12.5u, predriver 5u/12u and driver 16u/40u together
       (17.0 ps worst at sf_hot_low_wcs). A 40k feedback rppd settled too
       slowly from power-up and a 10k one failed slow_cold_bcs, so 20k
       stays.
   * - stock flow
     - lustrel_tx took 48.7 CPU-minutes, 37 of them in detailed routing,
       with 482 hold buffers on its input ports.
     - Pins on all four sides pulled the cells into a ring (286 mm of
       wire), and the port budgets ignored the clock tree's latency.
     - Pins grouped per lane, 60 % utilisation, port budgets from the mean
       clock arrival with the timing repair after the tree. 19.5
       CPU-minutes and no port buffers.
   * - lustrel_rx
     - Flat, its 59,941 cells held 3.57 m of wire after global routing and
       were not routed.
     - Sixteen copies of the lane's logic placed as one netlist.
     - rx_lane hardened once and placed sixteen times, locked in one row.
       The macro placer had found no valid tiling, and global placement
       diverged with routability-driven placement on (67 % of tiles
       overflowed), so it is off for the top.
   * - lustrel_rx
     - Setup misses by 0.83 ns at slow on the register read path, and two
       rows of eight lanes around a 200 um band stopped global routing
       with congestion.
     - The rx_regs read multiplexer gathers about 66 status bits of every
       lane across the 3.9 mm die (1.49 m of global wire in one row).
     - Each rx_lane registers its own read word for the page being read
       and rx_regs selects among the sixteen registered words a cycle
       later, so every read takes two cycles. Setup at slow +0.15 ns (flow
       bench).
   * - lustrel_rx
     - Synthesis of the top stopped because rx_lane had no parameter named
       OVERRIDE.
     - Constants declared inside rx_lane are passed to each lane instance
       as parameters, and the top reads rx_lane as a black box from its
       Liberty view, which has none.
     - The page values are literals in rx_lane.
   * - lustrel_rx
     - With the registered read, setup missed by 0.06 ns at slow from
       reg_addr[0] to the page 0 read word, a nand3_1 driving 0.14 pF at a
       1.87 ns slew.
     - The repair after the clock tree left +0.065 ns against its 0.05 ns
       margin, and detailed routing lost 0.12 ns that the global route had
       not shown.
     - SETUP_SLACK_MARGIN of 0.3 ns for the top gave +0.20 ns on that path,
       and the worst path is now elsewhere at +0.15 ns.
   * - stock flow
     - Both tops with the registered read took 70.3 CPU-minutes against the
       70 of the flow's budget line.
     - Pin access took 113 to 177 CPU-s a call and runs three times a
       design (global route, detailed route, reroute after antenna repair),
       and detailed routing passes took up to 3 CPU-minutes each.
     - One access point per pin, 38.0 CPU-minutes.
   * - stock flow
     - Antenna repair with a 30 % ratio margin after global routing found
       no net on lustrel_tx or rx_lane, yet the check after detailed routing
       still found 1 and 2.
     - The detailed route's wires differ from the global estimate by more
       than the margin.
     - Not kept. The stock repair after detailed routing stays, and it
       clears them.
   * - delay bench
     - With the repaired clk_rx the operating-point sweep of dly_sc needed
       source stepping at code 0, so delay_op_codes counts no code.
     - clk_rx is AC-coupled, so both its outputs sit low at DC. The sweep
       had passed with the latched outputs of the earlier clk_rx, and ideal
       static levels on CKI and CKIB need source stepping as well, so it had
       passed by chance.
     - Not fixed. The sweep now reports the failure in its own row and the
       delays are still measured. A first attempt with the sweep's supplies
       as one-point PWL sources failed outright, because source stepping
       does not scale them, so they are plain DC sources.
   * - delay bench
     - The operating-point sweep of dly_sc still needs source stepping at
       code 0 at typical, slow and fast, and finds no point at slow_cold
       even by a transient (operating decks of the delay bench, run by hand
       at the four locked corners). dly_sc alone with ideal static clock
       levels fails gmin stepping in 12 of 16 decks (four corners, both
       inputs low, both high and complementary) at code 0 and at code 127.
     - No node lacks a DC path: 1 nA into any probed node of the solution
       moves it by at most 3 uV, and the plates of off taps by 1.5 to 2.9 uV.
       The first Newton step from zero goes NaN in a kit code buffer, and
       dynamic gmin stepping stops near 1 nS in the default sparse solver's
       pivoting, so the outcome flips with edits that leave the DC solution
       unchanged (a bare capacitor in place of the cap_cmim model, 24 stages
       against 16, 20 or 28). At slow_cold the rppd self-heating nodes of
       clk_rx go NaN. The 128 codes counted before came after dynamic gmin
       stepping with the earlier clk_rx, which the bench accepts, while the
       row's text asks for no stepping.
     - Not fixed. Reversed cap_cmim plates let gmin stepping complete on the
       typical deck but 13 of 16 static decks still failed, so they were not
       kept. delay_op_codes stays open for the line of CML stages with
       resistor loads on every node.
   * - offset bench
     - One decision per slicer in the calibration vote moved slow_cold
       sample 2's trim0 code from 1 to 0 (trimmed offset 5.735 to 7.743 mV),
       and trtol 14 moved codes on all four typical samples compared.
     - Both change which marginal decisions the search sees.
     - Neither is taken. The mismatch samples keep their settings.
   * - lane bench
     - The die rails ring up to about 1.64 V at 3.2 ns after the supplies
       ramp from zero in 1 ns.
     - The bump inductance against the die decap.
     - The TX reset is released at 5.3 ns and the RX reset at 16.3 ns, and
       the rails are within the normal switching noise about 8 ns before
       the compared window. The divider run sees the same power-up.
   * - dly_sc, delay bench
     - Third attempt at delay_op_codes. The operating-point sweep still
       needs source stepping at code 0 at slow and fast (dynamic gmin at
       typical with reversed plates) and finds no point at slow_cold
       (operating decks of the delay bench run by hand at the four locked
       corners, with current and with reversed cap_cmim plates).
     - Neither kit model limits its junction voltages during Newton (no
       limiting in the PSP or r3_cmc model code), so a chain of four or
       more sg13_lv inverters behind a fixed source goes NaN on the first
       Newton step from zero, and every CMOS line then needs stepping.
       Whether dynamic gmin stepping completes depends on the plate
       orientation (7 of 16 static decks with ideal code levels complete,
       16 of 16 with reversed plates) and on the depth of the code path (2
       of 15 behind the two-stage kit buffer, 3 of 3 behind one inverter).
       The node that ngspice names first as NaN is only the first in its
       node list, so the kit code buffer named before was not the cause.
     - Not fixed, and no circuit was changed. Reversed plates still fail
       at slow, fast and slow_cold, and the code path cannot lose a stage
       inside dly_sc without loading one buffer with every switch gate of a
       bit. After three attempts the row stays open for the line of CML
       stages. The bench still counts a sweep that completed dynamic gmin
       stepping, although the row's text asks for none.
   * - eye measure
     - The lane bench printed transistor eye widths of 330 to 366 ps over
       the four corners, while the eye was open 481 to 491 ps.
     - The width search looked only half a UI to either side of the best
       phase, which sits about 400 ps after the data crossing, so the
       span was cut there.
     - The search reaches one UI to either side, with a known-answer test
       (the old search gives 258 ps on a 500 ps eye).
   * - model
     - The model's rail noise and supply-induced clock jitter were about
       twice what the driver draws (8.31 against 4.28 mVpp at typical).
     - One linear pulse response added two current edges on every run of
       ones, where the driver draws none.
     - Rising and falling step responses, each bit adding its own edge
       current only when it changes.
   * - model block runs
     - A source altered while the instant transient was paused was passed
       over by 100 ps time steps, and a 50 ps step limit did not converge in
       nine bisection passes.
     - ngspice keeps no breakpoint of an altered source after a resume.
     - The input step ramps over 100 ps (five of the 20 ps steps) and the
       crossing is taken from the pin waveform, and each case's landing
       error is corrected on its next pass.
   * - model block runs
     - The sampling instant came out 141.7 and 141.5 ps at typical with one
       flip-flop on each slicer output.
     - Clock pins lighter than in the lane gave a faster pin edge.
     - des8's clock-side flip-flops on CKS and CKSB, as in the skew run:
       152.0 and 146.5 ps.
   * - link bench
     - At the lane's trained code 49 the slicer edge sat 16 ps before the
       next data crossing, and the samples landed 107 and 115 ps after it.
     - The data were launched from bench sources through a buf_4, about
       250 ps ahead of ser8's 2:1 stage in the lane.
     - The data leave through ser8's own 2:1 stage and its local CK1G
       inverters, with the CK1G load of the serialisers left out.
   * - margin decks
     - The early edge of slicer 0's error-free span was not reached at
       typical.
     - The span of the extracted pair is about one UI wide, and 256 bits at
       1 ps a bit reach only about 250 ps each side.
     - The clock slides 2 ps a bit, about 500 ps each side.
   * - margin decks
     - The replayed line as a PWL source took 112,707 time points against
       6,416 on an RC test deck, and the XSPICE file source then took 1.8
       times the CPU.
     - A PWL sets a breakpoint at every 5 ps point, and the XSPICE source
       sets the truncation tolerance to 1.
     - An XSPICE file source with xtrtol and trtol of 14.
   * - margin decks
     - Slicer 0's span centre came out 20 ps late, and the slide started
       142 ps off the trained phase.
     - A buf_4 drove CKS in 49 ps against the lane's 75 ps, and the delay
       from the bench sine to the CKS pin is about 200 ps, not the 60 ps
       first assumed.
     - buf_2 drivers with 5 fF on CKSB (75 and 68 ps as in the lane), and a
       three-cycle probe deck that measures the delay at the corner.
   * - margin span
     - Slicer 1's early edge moved 32 ps between two deck set-ups.
     - Edges were taken against decisions whose bit could not be wrong at
       that phase.
     - Each edge is taken against the decisions whose bit differs from its
       neighbour on that side.
   * - sampling instant
     - At slow the instant run was not bracketed in 16 passes.
     - Rising and falling steps and the two amplitudes part by up to 60 ps
       there (164 against 225 ps on slicer 0), and the cases after the
       first were searched within 6 ps of it.
     - Every case is bisected over the whole 0 to 240 ps bracket, done in
       eight passes at slow (305 CPU s) and typical (344 CPU s).
   * - lane bench
     - The model error on eye height read 574 % at slow_cold.
     - It compared model and transistors at each slicer's clock edge, which
       training now places near a data crossing (4.3 mV of eye there)
       because it centres the sampling instant.
     - Both are compared at the clock edge plus the slicer's sampling
       instant, 143.5 mV on transistors at slow_cold.
   * - lane bench
     - The model's phase printed 4.5 to 21.1 ps from the span centre while
       the trained clock edge sat 17 to 81 ps early of that centre.
     - The figure held the model's edge against the centre of the span of
       the lane's clock edges, and training on the model centres the
       model's own phase there, so the model's error on the edge dropped
       out of the difference.
     - The figure is the worse of the model's phase against the lane's own
       edge plus the sampling instant and against the span centre, each
       printed per slicer with the lane's centring error. A unit test holds
       a lane edge 100 ps off a model that sits on the span centre.
   * - model skew run
     - With the honest figure the model's edge came out 50 to 60 ps off the
       lane's at typical, first late, then early (lane bench at typical,
       skew decks run by hand from its run folder).
     - The skew run launched its 1010 through a bare ser_mux clocked from the
       CK1G buffer, while the lane's data leave through ser8's local CK1G
       inverters, 89 ps at typical, and a mux with a slower select (109 ps
       later in all). The skew run's RX rail was also an ideal source, while
       the lane's sits 14.3 mV low behind its bump network at typical, which
       delays the clock path by about 50 ps at 4 to 5 ps/mV. A delay-bench
       run of the trained code (code 44) gave the skew deck's own edge there
       within 0.04 ps, so the bit-weight sum was not the cause at typical.
     - The skew run launches through ser8's own 2:1 stage and its CK1G
       inverters (ser8_last, cut from ser8.sp). After each training the
       trained code's edges are measured in the placed run, the skew deck
       at that code with both dies on the lane's bump networks, and the
       model is moved onto them. At code 44 at typical the placed run put
       the edges at 137.3 and 130.9 ps against the lane's 140.7 and 132.4.
   * - model phase at slow
     - With the model's edge within 3 ps of the lane's own, model_phase was
       still 39.5 ps at slow (lane bench in the CI run of commit 8d84d8a).
       The lane and the model sampled 27 to 38 ps late of the span centre.
     - Two causes, read from that run and its delay bench. The model placed
       codes by the bit-weight sum, which steps 33 ps at the 31 to 32 carry
       and 85 ps at 63 to 64 where the line steps 16 ps, so training took
       the middle code of a span whose lower half was 16 ps short. The
       sampling instant was the mean of the 20 mV and 40 mV steps, 6 to
       12 ps earlier at slow than steps of the line's own 80 mV swing and
       0.9 V/ns slope (instant decks run by hand at typical and slow).
     - The model places every code by a cubic in the code fitted to codes
       0, the single bits and 127 (within 4.7 ps of every code of the
       delay bench at the four locked corners), and samples at the mean of
       the 40 mV steps. Lane runs of commit f709912 outside CI: model_phase
       12.0 (typical), 2.1 (slow), 8.5 (slow_cold) and 17.4 ps (fast),
       every bit right. The row is still missed at fast, where slicer 1
       decides 5.4 ps sooner after its edge than its 40 mV steps and
       training takes the lower middle code, so its sample lands 13.6 ps
       early of its span centre (third attempt, doc/design_review.rst).
   * - link bench
     - On the unit tests' synthetic case with CKSB in phase with CKS the
       bench gave full eyes (160 mV), no wrong decision and 128 decisions
       compared, although both slicers took the even bits and 63 of the 127
       bits were never decided.
     - Each slicer's decisions were counted against its own bits, and
       nothing held the two slicers to different bits.
     - The bench fails unless the two slicers take bits of opposite parity
       that together cover every compared bit. Unit tests with both clocks
       in phase (fails) and with the half-rate clocks (passes).
   * - margin span
     - On the unit test's synthetic slide, an ideal sampler with a span of
       -154 to 344 ps, 2 % of the decisions flipped at random moved the span
       without a message in 929 of 1000 seeded cases.
     - The nearest wrong decision of any kind placed each edge.
     - Only a wrong decision whose bit differs from the neighbour that the
       slide reaches (the bit before below the trained phase, the bit after
       above it) places an edge, and any other wrong decision within a UI of
       the trained phase fails the bench. Of the same 1000 cases 916 now
       fail and 20 keep the span. In the other 64 every flip within a UI
       that made a decision wrong took that neighbour's value, which cannot
       be told from the spread of an edge, and the span still moves (seed 13
       of the unit test's 20 is kept as a listed miss).
   * - lustrel_tx
     - The TX FIFO overflowed and dropped a word after every reset, at each
       of sixteen clk phases against CK250 (tx_phase case of the logic bench
       on the earlier RTL).
     - Four entries were too few. Each pointer synchroniser delays one
       side's view of the other, about three words in all, so the write
       side saw a full FIFO before the read side had started.
     - Eight entries, read from half full, with no slip at any phase.
   * - lustrel_tx, rx_lane
     - The TX FIFO underflow flag was read from CK250 into the clk register
       read with no synchroniser, and the RX FIFO flags were left
       unconnected, so no RX slip could be seen.
     - The SDC bounded every path between two clocks to 4 ns, which hid the
       unsynchronised flag.
     - Two-flop synchronisers for every crossing flag, per-lane RX flags in
       SLIPS held until START, and SDC bounds on the named crossing paths
       only.
   * - lane_train
     - A lane that framed but never saw 128 clean words in a row stayed in
       the lock phase for ever (lock_fail case of the logic bench on the
       earlier RTL, still in LOCK_CHECK when the case stopped at 43.6 us).
     - Every word error returned the lane to LOCK_SEED, and every state
       change cleared the time-out timer.
     - One 512-cycle time-out over LOCK_SEED and LOCK_CHECK together.
   * - rx_regs
     - With the register address undriven after reset, reg_rdata carried
       12,800 unknown bits over 400 CK250 edges (reset case of the logic
       bench on the earlier RTL).
     - The second read stage indexed the lane words with an unknown page.
     - The second stage is a case on the page with a default of zero.
   * - slicer run (extracted)
     - At tt, 1.26 V, 27 C the model bench stopped before training. Slicer 1
       decided a 1 at -72 mV, the first level after both trims went to full
       scale, so the trimmed ladder could not bracket its threshold.
     - The deck writes both trim codes through one sg13g2_buf_1 on all ten
       trim pins, so the trim node takes about 2 ns to rise. Slicer 1's next
       edge came 1.0 ns after the write, while its select lines were still
       falling (tp1_3 from 0.77 to 0.05 V over that evaluation). Their
       channel charge pulled dp1 down, and the tn1 lines, which dip to
       0.49 V while the slow edge has a magnitude bit high and the inverted
       sign not yet low, pushed dn1 up on their way back. So dp1 sat 36 mV
       under dn1 as the clock rose and 102 mV under it 50 ps later. At
       1.2 V the two sides were 3 mV apart and the decision was right (slicer deck run by hand from the model bench's run folder
       at both supplies). In the lane the code is static after training, and
       slicer_cal waits 64 cycles after each trim write, so the circuit is
       not at fault.
     - The trimmed ladder's first level is held for one more level ahead of
       it, and the two decisions of each slicer on that level are dropped
       (blocks.WARM_LEVELS), as the calibration drops those of its settling
       wait. In make crossed BENCH=model on commit 33082b1 every one of the
       nine crossed corners trained. At typical_high slicer 1's warm-up
       decision was still a 1, and its trimmed ladder then turned between 36
       and 54 mV.
   * - rx_slicer output latch (extracted)
     - Both outputs sat up to 76 mV above VDD, more than 20 mV above it for
       17 % of the slicer run at tt, 1.26 V, 27 C, and fell to 288 mV under
       VSS while switching from 0 to 1.
     - D and DB are driven only in evaluation. In reset both drivers are off
       and each output is held by its 0.3u/0.3u keeper alone. When ra falls
       at reset, opd rises from VSS to VDD and the gate charge of the 3u
       pull-up lands on D (1.25 to 1.333 V), and the keeper pulls it back
       only slowly. In evaluation opd falls before the pull-up conducts and
       takes a low D under VSS. The rails are ideal sources, and the same
       deck gave 74 mV at 1.2 V, 84 mV with each des_dff replaced by 1.5 fF
       and 136 mV on the schematic pair, so neither the supply nor the
       bench's load is the cause. The excursions stay far from mid-rail,
       and no decision changed.
     - Not built. D and DB need a stiff hold in reset: a 1u/0.13u keeper cut
       the time more than 20 mV above VDD from 13.4 to 2.7 % and the peak
       from 136 to 75 mV on the schematic pair, and a static NAND latch
       would remove the excursion. Either moves the output timing on which
       the drawn pair's resolution, memory (L9, open) and sampling instant
       were measured and changes its layout, so it needs a redrawn pair and
       its sign-off repeated.
   * - stock flow
     - The final report of rx_lane listed two fanout violations of 16
       against 8, at the first two CKW tree buffers, while the flow bench
       printed 0 violations.
     - The clock tree left no buffer at the end of a branch shorter than
       its buffer distance of 100 um, so in the narrow lane three levels of
       the CKW tree collapsed into the first. The flow bench read slack and
       route violations only.
     - A buffer is placed at every branch end of 10 um or more
       (`-branching_point_buffers_distance 10` in flow/common.mk). The flow
       bench prints the slew, capacitance, fanout and antenna counts of
       every top and of rx_lane, and own rows hold each at 0.
   * - stock flow
     - lustrel_tx ended with one fanout violation of 10 and lustrel_rx with
       four of 9 to 10, all on nets that repair_design had left at 8 or
       fewer loads.
     - The antenna repair of the global route places sg13g2_antennanp
       diodes beside the gates that it protects, up to five on one net, and
       each diode is a load against the fanout limit.
     - repair_design runs once more after the antenna repair, and the cells
       that it moves are legalised and rerouted (flow/fanout.tcl). The limit
       stays at the Liberty's 8.
   * - stock flow
     - The lane pins of lustrel_rx had no antenna protection on the lane's
       side, and the top's antenna check could not see it.
     - The abstract of rx_lane carries no antenna areas, so the top routes
       wire of any length to a lane input with no view of the gates behind.
     - Each of the 41 data inputs of rx_lane gets an sg13g2_antennanp at its
       pin before repair_design (flow/lustrel_rx/rx_lane/port_diodes.tcl).
       The two clock inputs are left to their trees' root buffers.
   * - lane at supply
     - Trained at the typical corner (codes 41, 16, 16) and run at the
       typical process and temperature at 1.14 V, the lane made 32 errors
       in 264 bits, each a bit after two equal bits that took their value
       (make supply, schematic with the extracted pair).
     - The RX clock path moves about 4 ps per mV of rail, so the clock
       edges moved about 240 ps later than at 1.2 V, to the boundary with
       the next bit. Slicer 1's edge lay 4.6 ps outside its error-free span.
     - Not fixed. The quiet clock path (2 ps/mV at every selectable code)
       is the fix, and make supply is its test. Listed as lane_supply in
       signoff/pending.
   * - lane bench
     - At 1.14 V the bench stopped at framing, and then at the model
       comparison, and printed no error count or margin.
     - lustrel_rx finds no marker in words with many errors, and the model
       error cannot be taken on a closed eye. Either failure ended the bench
       before its figures.
     - Errors and bits are printed first. A failed framing or model
       comparison is printed and held back until the other figures and the
       margin decks are printed, and the bench then fails with it.
   * - Makefile
     - On a fresh clone make lane stopped with 'layout of rx_slicer: there
       is no file build/layout/rx_slicer.gds'.
     - The lane target ran signoff sim without building the drawn slicer
       pair, which every bench with a transistor block simulates from its
       extraction.
     - Every target that simulates a transistor block builds the layout
       first (lane, bench, crossed, drift, ripple, supply, plots, test and
       signoff). make lane on a fresh clone with an empty HOME then ran to
       its end.
   * - lustrel_tx flow
     - With the synchronisers, the eight-entry FIFO and the full SDC merged,
       setup at slow was -0.11 ns from the rst_n port to CK250's reset
       synchroniser (flow bench outside CI).
     - The 4 ns crossing bound counted from the port, whose input budget of
       2.4 ns after the mean arrival of clk was charged to the crossing.
     - CK250's reset synchroniser takes the core's synchronised reset, so
       the reset crossing is a bounded register-to-register path. Setup at
       slow came back to +0.33 ns.
   * - lustrel_tx flow
     - One long Metal2 input of a FIFO row kept its antenna violation
       through every repair after the detailed route, and each repair pass
       added a diode to that word bit, which ended at a fanout of 13
       (flow bench outside CI).
     - At 60 % utilisation the deeper FIFO left no room beside the gate for
       the diode.
     - The die is opened to 50 % utilisation, which cleared the antenna
       violation but left two word bits at fanouts of 9 and 12, again from
       the diodes after the detailed route. A design repair to a fanout of
       6 after the global route, to leave room for two diodes, buffered so
       widely that setup at slow fell to -1.61 ns on lustrel_tx and -1.48 ns
       on lustrel_rx with eight capacitance violations, and it was taken
       out. Not fixed after these three attempts. Listed as flow_fanout in
       signoff/pending.
