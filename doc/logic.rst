.. ------------------------------------------------------------------------------
.. logic.rst    training logic of the Lustrel slice
.. ------------------------------------------------------------------------------

=====================
Lustrel logic
=====================

1 Design
========

The logic is written in SystemVerilog as two tops for the sixteen data lanes of
a slice. lustrel_tx sits on the packet-core die and lustrel_rx on the port
chiplet. Both run their core at 125 MHz on one 16-bit word per lane per cycle,
and bit 0 of every word is sent first.

lustrel_tx holds one PRBS7 generator (x^7 + x^6 + 1) per lane, each started at
its own phase. Slot 63 of every 64 carries the marker word 0x00FF on every lane
at once, and the generators hold through that slot. The run of eight ones never
occurs in PRBS7, so the marker is found at any bit offset. The training pattern
is sent from reset until the pattern register selects mission data. Mission
words are taken from tx_data whenever tx_ready is high, which it is in every
slot but the marker slot, so the marker stays in place during traffic. A
dual-clock FIFO of eight entries moves the words to CK250, where the 16:8 stage
presents the low byte and then the high byte to ser8.

Each lane of lustrel_rx takes the des8 word on the rising edge of its own CKW,
pairs two words into a 16-bit word and writes it into an eight-entry FIFO with
Gray-coded pointers. The core side starts reading at half full and then reads
on every cycle, because both sides run at the same word rate. A self-synchronising
PRBS7 checker and a marker search work on the unframed words, a 16-position bit
slip frames them, and an eight-word delay line aligns the lanes. A sequencer per
lane runs calibration, the delay sweep, framing and lock, and a common block
aligns the lanes on their markers.

des8 places slicer 1 (D1, rising edge of CKSB) on its even word bits and slicer 0
(D0, rising edge of CKS) on its odd word bits, as read from circuits/des8.sp.
Pairing keeps the parity, so bits 1, 3 .. 15 of a paired word are slicer 0 and
bits 0, 2 .. 14 are slicer 1. The 16-position slip covers both the bit slip and
the choice of which des8 word starts a pair.

2 Pins
======

The pins of lustrel_tx are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 8 12 62

   * - Pin
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - core clock, 125 MHz, frequency-locked to CK250 / 2
   * - rst_n
     - in
     - 1
     - reset, active low, asynchronous assert, released per clock domain
   * - ck250
     - in
     - 1
     - CK250 from tx_div
   * - tx_data
     - in
     - 16 x 16
     - mission word per lane, taken while tx_ready is high
   * - tx_ready
     - out
     - 1
     - high in mission mode outside the marker slot
   * - ser_word
     - out
     - 16 x 8
     - word to ser8, launched on the rising edge of CK250
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - 
     - 4, 32, 1, 32
     - register port in the clk domain, read data one cycle after the address

The pins of lustrel_rx are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 8 12 62

   * - Pin
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - core clock, 125 MHz, from the forwarded clock lane
   * - rst_n
     - in
     - 1
     - reset, active low
   * - ckw
     - in
     - 16
     - CKW of each lane's des8, 250 MHz
   * - w
     - in
     - 16 x 8
     - des8 word, taken on the rising edge of the lane's CKW
   * - code
     - out
     - 16 x 7
     - dly_sc CODE0 to CODE6
   * - trim0, trim1
     - out
     - 16 x 5
     - rx_slicer TRIM0 and TRIM1, bit 4 the sign (high raises the threshold)
   * - cal
     - out
     - 16
     - rx_slicer CAL, high for the whole offset search
   * - des_rstb
     - out
     - 16
     - des8 RSTB, low while a code is written and while a lane is disabled
   * - rx_data
     - out
     - 16 x 16
     - aligned words, zero while rx_valid is low
   * - rx_valid
     - out
     - 16
     - high for a locked lane outside the marker slot
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - 
     - 8, 32, 1, 32
     - register port in the clk domain, read data two cycles after the address

3 Registers
===========

The receive registers are listed in the following table. L is the lane number.
Training starts by itself one cycle after reset with every lane enabled and
nothing skipped.

Every read of lustrel_rx takes two cycles. reg_addr must be valid at the first
rising edge of clk after it is presented and may change after it, and reg_rdata
holds the word after the second edge. At the first edge each rx_lane registers
its own word of the page being read and rx_regs registers the page 0 word with
the lane and page, and at the second edge rx_regs selects among these
registered words. A write is seen by a read presented in the next cycle,
except for START. The lanes take START one cycle after the write, so its effect
(cleared LOCK, FAILURES, RETRAIN and SLIPS bits, the new state in STATUS) is
seen by a read presented two cycles after the write. An address left undriven
or unknown reads as zero, as an unmapped address does.

.. list-table::
   :header-rows: 1
   :widths: 12 12 6 70

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CONTROL
     - RW
     - [0] START, restarts training of the enabled lanes and reads 0,
       [1] SKIP_CAL, [2] SKIP_SWEEP, [3] MISSION
   * - 0x01
     - ENABLE
     - RW
     - [15:0] lane enable mask, reset 0xFFFF
   * - 0x02
     - LOCK
     - RO
     - [15:0] lock per lane, [16] lanes aligned, [17] alignment failed
   * - 0x03
     - FAILURES
     - RO
     - [15:0] calibration fail per lane (either slicer), [31:16] training failed
   * - 0x04
     - RETRAIN
     - RO
     - [15:0] retrain request per lane, cleared by START
   * - 0x05
     - SLIPS
     - RO
     - [15:0] RX FIFO overflow per lane, [31:16] RX FIFO underflow per lane,
       each set by a slip while the lane's FIFO runs and held until START
   * - 0x10 + L
     - STATUS
     - RO
     - [4:0] state, [11:5] code, [16:12] trim0, [21:17] trim1, [25:22] slip,
       [28:26] deskew, [29] fail slicer 0, [30] fail slicer 1, [31] time-out
   * - 0x20 + L
     - EYE
     - RO
     - [6:0] lowest code of the kept eye, [14:8] highest code, [20:16] state
       that timed out or failed framing
   * - 0x30 + L
     - ERRORS
     - RO
     - [15:0] word errors after lock in training mode, [31:16] marker errors in
       mission mode
   * - 0x40 + L
     - OVERRIDE
     - RW
     - [6:0] code used with SKIP_SWEEP, [11:7] trim0 and [16:12] trim1 used
       with SKIP_CAL

The transmit registers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 6 70

   * - Address
     - Name
     - Access
     - Fields
   * - 0x0
     - PATTERN
     - RW
     - [1:0] 0 training pattern, 1 mission data, 2 PRBS7 with no marker
   * - 0x1
     - STATUS
     - RO
     - [0] FIFO overflow, [1] FIFO underflow, each held until reset

4 Training
==========

Each lane runs the states below in order. Every code write holds des8 in reset,
writes the code, releases des8 and then resets the FIFO, so a runt on the
delay line can never advance a des8 divider and the FIFO starts from a known
fill. A state that runs past its time-out ends the lane in FAIL with its
time-out flag set and the state recorded in EYE. LOCK_SEED and LOCK_CHECK
share one time-out, counted from the first entry into LOCK_SEED, because
every word error returns the lane to LOCK_SEED.

The states and their time-outs are listed in the following table. Times are in
core cycles of 8 ns.

.. list-table::
   :header-rows: 1
   :widths: 6 18 56 20

   * - Code
     - State
     - Action
     - Time-out
   * - 1
     - CODE_HOLD
     - des_rstb low, code written after 2 cycles
     - 8 cycles, fixed
   * - 2
     - CODE_RELEASE
     - des_rstb high
     - 2 cycles, fixed
   * - 3
     - FIFO_FLUSH
     - FIFO and pairing held in reset
     - 2 cycles, fixed
   * - 4
     - FIFO_FILL
     - wait for the FIFO and four checked words
     - 64
   * - 5
     - CAL_RUN
     - offset search of both slicers
     - 16383
   * - 6
     - SWEEP_COUNT
     - count check errors and markers over the window
     - 130
   * - 7
     - SWEEP_JUDGE
     - classify the code, keep or extend the eye, next code
     - 1 cycle
   * - 8
     - FRAME_SEARCH
     - first marker sets the slip
     - 256
   * - 9
     - FRAME_VERIFY
     - next marker 64 words later at the same offset
     - 256, 4 tries
   * - 10
     - ALIGN_WAIT
     - wait for every enabled lane to frame and for the alignment
     - 65535
   * - 11, 12
     - LOCK_SEED, LOCK_CHECK
     - reference seeded from the lane, clean words counted
     - 512, both states together
   * - 13
     - LOCKED
     - training words checked, or marker slots in mission mode
     - none
   * - 31
     - FAIL
     - stopped until START
     - none

4.1 Offset calibration
----------------------

slicer_cal searches the sign-magnitude trim code of both slicers at once with
CAL high. The sign is decided at trim code 0, then each magnitude bit from bit 3
down is set on trial and kept while the slicer still needs to move the same way.
A majority of ones means the threshold is below zero and must rise. A kept
trial at magnitude 15 means the offset lies beyond the trim range and sets that
slicer's fail flag. The lane goes on training with the saturated code, and the
flag stays readable in FAILURES and STATUS. slicer_cal carries its own
timescale because the offset bench runs it in ngspice d_cosim.

4.2 Delay sweep
---------------

The sweep steps the code up from 0. A code passes when its window holds no
check error and at least one marker, and it fails when the window holds any
error. A window with neither is a silent line, for example a TX still in reset.
It breaks the run of passing codes without closing an eye. A run of passing
codes is a complete eye only when a failing code lies on both sides of it, so
an eye cut by code 0, by code 127 or by a silent line is never kept. The first
complete eye of at least four codes ends the sweep, and the code at its centre
(rounded down) is written. The lowest complete eye is kept, not the widest. A
sweep that ends at code 127 without a complete eye is run once more, and a
second miss fails the lane.

Bits within 22 bits after the start of a marker are left out of the error
count, because the held generator makes the check recurrence fail across the
marker.

4.3 Framing, alignment and lock
-------------------------------

The first marker found in the unframed words sets the slip, and the next
marker must arrive 64 words later at the same offset. When every enabled lane
has framed, the alignment block waits for 16 cycles with no marker on any lane
and then records the cycle at which each lane's marker arrives. The spread must
stay under 8 words. Each lane is delayed by the difference to the latest lane,
and a common slot counter is started on the next aligned marker. Lock needs 128
consecutive clean words against a reference seeded from the lane, with the
marker slot compared against 0x00FF.

The windows and counts are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Setting
     - Value
   * - calibration settling wait after each trim write
     - 64 cycles
   * - calibration vote per step
     - 4 words, 32 decisions per slicer, ones > 16
   * - sweep window per code
     - 66 words
   * - shortest eye kept
     - 4 codes
   * - sweep passes before a lane fails
     - 2
   * - largest lane spread at alignment
     - 7 words
   * - clean words for lock
     - 128

4.4 Drift after lock
--------------------

The lane has no edge sampler, so the sample cannot be tracked under mission
traffic without moving it through live data. The logic therefore follows a
retrain rule. In mission mode every marker slot is compared with 0x00FF, and a
wrong marker counts in ERRORS and sets the lane's RETRAIN bit. The system must
then return the TX to the training pattern and write START, and it must also
retrain after any supply or temperature change that can move the sample by
more than half the trained eye less one code step. Retraining resets des8 only
while the training pattern is sent. The drift case of the testbench holds 120 ps
of drift with no error and raises RETRAIN on every lane at 300 ps.

5 Timing
========

Both tops are fully synchronous within each clock domain. The clock domains
and their crossings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Domain
     - Frequency
     - Crossing
   * - lustrel_tx clk
     - 125 MHz
     - to CK250 through an eight-entry Gray FIFO, read every other cycle
   * - CK250
     - 250 MHz
     - ser_word launched on the rising edge, captured by ser8 on the falling edge
   * - CKW, per lane
     - 250 MHz
     - w taken on the rising edge, to clk through an eight-entry Gray FIFO
   * - lustrel_rx clk
     - 125 MHz
     - register port, sequencers and outputs

des8 changes w 220 to 257 ps after the falling edge of CKW at typical, 157 to
180 ps at fast and 324 to 376 ps at slow (des8 bench, schematic). The flow
constrains w as an input delay of 0.15 to 0.38 ns against the falling edge of
CKW (flow/lustrel_rx/lustrel_rx.sdc), which leaves the logic about 1.6 ns of
setup to the rising edge. ser_word must reach ser8 within half a CK250 period of the rising
edge.

Every flag that crosses is taken through a two-flop synchroniser
(rtl/flag_sync.sv). The TX FIFO's underflow flag is set on CK250 and read in
the clk domain, and each RX FIFO's overflow flag is set on CKW and held per
lane in the clk domain. The SDC files bound only the named crossing paths to
one 4 ns period without clock latency, as listed in the following table. Any
other path between two clocks is timed as a synchronous path, so a crossing
added without a synchroniser shows up as a timing path. A name in the list
that finds no cell stops the flow.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - SDC
     - From
     - To
   * - lustrel_tx.sdc
     - crossing.write_gray, crossing.memory, crossing.read_gray,
       crossing.underflow, port rst_n
     - crossing.write_gray_r1, crossing.rdata, crossing.read_gray_w1,
       underflow_sync.stages, ser_reset.stages
   * - rx_lane.sdc
     - crossing.write_gray, crossing.memory, crossing.read_gray,
       crossing.overflow, sequencer.fifo_reset and port rst_n
     - crossing.write_gray_r1, crossing.rdata, crossing.read_gray_w1,
       overflow_sync.stages, ckw_reset.stages
   * - lustrel_rx.sdc
     - core_reset.stages
     - each lane's CKW (the rst_n pin of the lane block)

Static timing at the slow Liberty corner on the flow's synthesised netlists
of lustrel_tx and rx_lane (commit 5ccae7f, OpenROAD report_checks between each
pair of clocks with these SDC files) found no path between two clocks outside
the named ones. lustrel_rx was not checked this way, because its lane blocks
exist only after the flow has hardened them.

The TX FIFO holds eight entries. The two pointer synchronisers delay each
side's view of the other by about three words in all, and with four entries
the FIFO overflowed and dropped a word after every reset, at each of the
sixteen clk phases of the tx_phase case of the logic bench. With eight
entries, read from half full, that case finds no slip at any phase.

6 Testbench
===========

The self-checking bench (tb/lustrel_tb.sv) runs both tops in Icarus around a
behavioural model of each lane (tb/lane_model.sv). The model keeps every bit
that ser8 takes from lustrel_tx and delays the lane by its skew in bits. Its
des8 starts its divider in a random one of four CKS cycles after every release
of des_rstb, so the word boundary moves by two line bits, and odd offsets come
from skew and code. CKW runs at a settable phase against the core clock, and w
changes 220 to 260 ps after its falling edge. A code written while des8 runs
adds one CKS cycle to its divider, as a runt would. Each slicer decision comes from
the lane table. A slicer whose phase at the present code lies inside the open
eye returns the line bit, and one outside it returns a random bit. With CAL high
a slicer returns a one with the probability that its noise takes the input
above its threshold at the present trim code. Every random draw is seeded.
Every register read of lustrel_rx presents its address for one cycle and then
its inverse, which names an unmapped page and another lane, and takes the data
two cycles after the address, so a read that still depends on the address in
its second cycle returns a wrong word. A later CKW phase stalls the lane's word
clock once, and an earlier one shortens each low half of CKW by up to one UI
until it is taken up. The model can flip one bit in every Nth des8 word, and
the harness can stretch one low half of the TX core clock.

Lane tables are written by lustrel/lanetable.py and read by the model through
+table=PATH. A table holds, for each lane and each delay code, the absolute
sampling time of both slicers in ps after the start of a line bit, and for each
trim code the threshold of both slicers in mV. The open eye is given by its
start, folded into one UI, and its width. The case tables in tests/cases/logic
are generated by ``python3 -m lustrel.model tables tests/cases/logic`` from the
parameters in lustrel/lanetable.py (``python3 -m lustrel.lanetable`` writes the
same files).

The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Case
     - Finding
     - Table
     - Checks
   * - offsets
     - R1, R2
     - typical
     - sixteen runs with forced codes in which every lane takes every start
       offset modulo 16 with random extra skew and every CKW phase from 0 to
       7.5 ns, counter data word by word and lane by lane, and a run with no
       marker that must time out in FRAME_SEARCH on every lane
   * - phase
     - R2
     - typical
     - CKW phase of every lane stepped by 0.5 ns sixteen times (8 ns) under
       mission traffic, no word lost or repeated
   * - typical
     - S3, R2, R6
     - typical
     - whole training from reset with the TX in reset for the first 12 us and
       the CKW phase stepped through the sweep, trims within one trim step of
       zero, sample within 16 ps of the eye centre, eye opened after the TX
       release, no code written while des8 runs, no FIFO slip in SLIPS or the
       TX STATUS, counter data
   * - fast_end
     - R7
     - fast_end
     - fast corner with eyes cut at both ends of the code range, sample within
       16 ps of the centre
   * - late_eye
     - S4
     - late_eye
     - a late eye spanning more codes than the early one, the lowest complete
       eye kept
   * - drift
     - S1
     - drift
     - 120 ps of drift under traffic with no word outside the eye and no
       retrain request, then 300 ps raising RETRAIN, a retrain centring again
   * - cal_fail
     - 
     - cal_fail
     - offsets beyond the trim range on lanes 3 and 12, exactly their fail
       flags set
   * - slip
     - X6
     - typical
     - after lock and under traffic, lane 2's CKW stalled for 40 ns and lane 9's
       run 40 ns ahead, exactly underflow on lane 2 and overflow on lane 9
       in SLIPS, no slip before, SLIPS clear after a retrain, then the TX core
       clock stalled for 64 ns and the TX FIFO underflow seen in its STATUS
   * - tx_phase
     - X6
     - typical
     - TX core clock moved 0.5 ns against CK250 sixteen times (8 ns) with
       the TX reset at each step, no overflow or underflow in the TX STATUS
   * - lock_fail
     - X7
     - typical
     - one bit flipped in every 96 des8 words of lane 6 from alignment on,
       so it never sees 128 clean words in a row, lane 6 in FAIL with its
       time-out flag and LOCK_SEED or LOCK_CHECK in EYE 512 to 514 cycles
       after alignment, every other lane locked
   * - reset
     - Z6
     - typical
     - X or Z on any output bit of both tops at 400 CK250 edges after reset,
       once with both register addresses at zero and once with them undriven

tb/run.py runs every case and two framing checks of tb/frame_tb.sv on a word
file generated with the marker at slip 5, one clean and one with a single bit
flipped. It prints ``failures`` over all checks, ``reset_unknowns`` and
``cpu_s``, and exits non-zero when a compile or simulation fails or a line
cannot be parsed.

The results of ``signoff sim signoff/lustrel.toml logic`` on the tree of
commit 5ccae7f are given in the following table. They come from Icarus with
the lane tables, not from the schematic, and the CPU time was taken with the
machine shared by other runs. With tests/faults/logic_range_start_edge.patch
applied to a copy of that tree, the same bench fails 2 of its 70 checks
(fast_end_centre at 117.9 ps, drift_retrain_centre at 135.0 ps).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - checks
     - 70
   * - failures
     - 0
   * - reset_unknowns, address at zero and undriven
     - 0
   * - worst centre error, typical / fast_end / drift retrain
     - 12.3 / 8.5 / 10.9 ps
   * - training time, typical table with the TX released at 12 us
     - 66.8 us
   * - lock_fail, lane 6 in FAIL after alignment
     - 514 cycles
   * - CPU time of the bench (cpu_s)
     - 55 s

7 Bench tops for the lane bench
===============================

Two further tops are built and run by tb/icarus.py, whose functions raise
IcarusError on any failure.

The interfaces of the two tops are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Top
     - Call
     - Output
   * - train_tb
     - ``icarus.train(table, folder)``, +table=PATH
     - ``lane L code C trim0 T0 trim1 T1 fail F`` for every lane and
       ``trained lanes N``. F is 1 for a calibration fail, 2 for a lane that
       did not lock, 3 for both.
   * - frame_tb
     - ``icarus.frame(words, folder)``, +words=PATH
     - ``slip S``, ``words_checked N``, ``errors E``

train_tb trains all sixteen lanes from reset with the TX running and nothing
skipped. frame_tb feeds a file of des8 words (one two-digit hex word per line,
in the order captured on the rising edge of CKW, lines starting with # ignored)
into lane 0 with the other lanes disabled, the code forced and calibration and
sweep skipped. The first word is taken on the first CKW edge after the lane's
FIFO leaves reset. After the marker, each framed word is checked against PRBS7
seeded from the first word after the marker, and every 64th word against the
marker. errors counts bit errors, and S is the slip of the marker.

8 Synthesis
===========

Both tops pass ``yosys -p "read_slang rtl/*.sv --top TOP; synth -top TOP;
check -assert"`` with no latch and no error (run on commit 5aab71f, whose RTL
is that of commit 5ccae7f). The flow's own synthesis of commit 5ccae7f maps
lustrel_tx to 8,775 cells with 2,979 flip-flops and rx_lane to 3,521 cells
with 653 flip-flops. Before the TX FIFO grew to eight entries, lustrel_tx had
5,430 cells with 1,945 flip-flops (flow bench of the release check on commit
8fc4526).

Both tops are taken through the kit's stock OpenROAD flow by flow/run.py,
which is the flow bench of signoff/lustrel.toml (``make flow``). lustrel_rx is
built from one hardened rx_lane placed sixteen times in a row. Both tops
routed with no violation and positive setup and hold slack at the slow and
fast corners with a 5 % derate (flow bench, routed layout) before the
eight-entry TX FIFO, the SLIPS register and the named crossing bounds, which
have not been through the flow yet. The two-cycle read keeps the selection
among the sixteen lane words off the live address, so only the page bits and
the page 0 flags cross the row of lanes within the first cycle. In rx_align
the latest marker offset is found by value, because a compare per lane
synthesised as a 16-stage chain of 17.4 ns at slow.
