# Lustrel

Lustrel is a die-to-die link lane in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C). One slice carries sixteen 2 Gb/s NRZ data lanes and a forwarded half-rate clock from the packet-core die to a port chiplet over 4 mm twisted differential pairs on a silicon interposer. The transmitter is a capacitive pre-emphasis driver, the receiver samples with two half-rate double-tail slicers with capacitive trim DACs, and the forwarded clock is placed in each lane's eye by a switched-capacitor delay line.

## 1 Block diagram

The lane data path and the forwarded clock are shown below.

```
 TX die                                     interposer                RX die
 16:8 stage -> ser8 (8:4, 4:2, 2:1) -> tx_drv -> pad_esd -> 4 mm pair -> pad_esd -> rx_term
   250 MHz      static latches        C_s || R_s   150 fF    twisted      150 fF     R_t to VTERM
                  ^ tx_div                                                     |
   CK1G ----------+-> 2:1 mux (1010) -> tx_drv -> clock pair -> clk_rx -> dly_sc (per lane)
                                                                               |
                                         rx_slicer (2 double-tail + latch, trim) <-+
                                              -> des8 (1:8) -> 8 bit at 250 MHz -> logic
```

## 2 Results

Every figure below comes from ngspice runs of the schematics on the kit's models, from the peak-distortion model built on such runs, or from the logic in Icarus, and each says which and names its run. The slicer pair is simulated from its extracted layout in every bench, and the rest of the lane from its schematics. Rows still open are listed in `signoff/pending`, and `.ci/run` prints that list and the CPU time of every bench.

### 2.1 Trained lane

The lane bench (`signoff sim signoff/lustrel.toml lane --corner C`, `benches/lanebench.py`) runs the model's block runs at the corner, writes a lane table from the model, trains sixteen lanes of lustrel_rx on it in Icarus, and runs the whole transistor lane with the delay and trim codes found for an odd lane, CAL released. The victim sends the training pattern with a marker inside the compared window, both aggressor lanes send their own PRBS7 phases through their own ser8s, and both dies' bump networks and the forwarded clock are in place. lustrel_rx then frames the captured des8 words in Icarus. Its figures at typical are given in the following table, from `signoff sim signoff/lustrel.toml lane --corner typical` (schematic, with the model's figures marked model).

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 2 Gb/s, bits compared | 0 of 264 | 0, at least 254 | schematic |
| Codes trained by lustrel_rx on the model: delay, trim0, trim1 | 41, 0, 0 | | model, logic |
| Lanes trained on the model | 16 of 16 | | model, logic |
| Bit slip found by lustrel_rx on the transistor words, words checked, errors | 7, 8, 0 | | schematic, logic |
| Eye height at slicer 0's and slicer 1's phase, transistors | 151.5, 150.1 mV | | schematic |
| Same, model with the same bits and phases | 152.3, 150.9 mV | | model |
| Model error on eye height (magnitude) | 0.51 % | 20 | both |
| Phase of slicer 0 and slicer 1 after the data crossing, transistors | 199, 192 ps | | schematic |
| Same, model at the trained code | 260, 259 ps | | model |
| Eye height at the best phase, eye width | 171.3 mV, 341 ps | | schematic |
| Energy per bit | 1.88 pJ/bit | 8 (stretch 4) | schematic |
| Forwarded clock at clk_rx | 174 mVpp | sized for 150 | schematic |
| TX and RX die-rail noise | 6.2 and 4.3 mVpp | | schematic |
| CPU per simulated bit of the lane deck, whole bench | 4.7 s, 1906 s | 1.5 s per bit | ngspice, one thread |

The table above is from the CI run before the slicer was drawn (schematic slicer). With the drawn double-tail pair extracted, the same bench in CI's `signoff run` on a clean clone gives the figures in the following table. Codes and model error come from the model and the logic, and each corner trains its own codes. The lane compares 32 words (256 or 264 bits after alignment) and its deck runs with a truncation tolerance of 14.

| Corner | Errors / bits | Codes (delay, trim0, trim1) | Slip | Model error, height / width (%) | Eye height / width (mV, ps) | Energy (pJ/bit) | CPU of the bench before its margin decks (s) |
|---|---|---|---|---|---|---|---|
| typical | 0 / 256 | 41, 16, 16 | 7 | 1.35 / 2.04 | 169 / 489 | 2.15 | 1574 |
| slow | 0 / 256 | 42, 2, 2 | 7 | 2.20 / 3.22 | 151 / 482 | 1.91 | 1443 |
| slow_cold | 0 / 256 | 14, 16, 17 | 8 | 1.79 / 2.84 | 157 / 484 | 1.77 | 1499 |
| fast | 0 / 256 | 60, 16, 16 | 0 | 1.23 / 1.47 | 184 / 492 | 2.51 | 1823 |

The table above comes from CI's `signoff run` on a clean clone of commit 8d84d8a (schematic with the extracted pair). Training centres each slicer's sampling instant rather than its clock edge (section 2.2), and the model and the transistors are compared at the lane's clock edge plus that instant. The eye width is taken over one UI on either side of the best phase. The lane deck took 2.6 to 3.4 CPU s per simulated bit.

The sampling margin is measured on transistors. The lane run records the victim's two lines at the slicer pins, and short decks (`lustrel/margin.py`) replay them through rx_term into the extracted pair, with the trained trims, while a bench clock slides 2 ps a bit across about 500 ps on either side of the trained phase. The error-free span of clock phases gives the margin on each side of the trained edge. The model's sampling phase at the trained code is held against two phases of the lane, each its own clock edge plus the slicer's sampling instant: the trained edge as measured in the lane run, and the centre of the span. The worse of the two differences on the worse slicer is the figure of own row model_phase (at most 16 ps). The figures are given in the following table, from `signoff sim signoff/lustrel.toml lane --corner C` on the tree of commit c847456 (extracted pair, the rest schematic), outside CI, and CI's run of commit 8d84d8a gave the same figures.

| Corner | Code | Errors / bits | Slicer 0, early / late margin (ps) | Slicer 1, early / late margin (ps) | Model against the lane's edge, slicer 0 / 1 (ps) | Model against the span centre, slicer 0 / 1 (ps) | model_phase (ps) |
|---|---|---|---|---|---|---|---|
| typical | 41 | 0 / 256 | 255 / 245 | 243 / 263 | -2.7 / -0.9 | +2.5 / -10.8 | 10.8 |
| slow | 42 | 0 / 256 | 282 / 206 | 251 / 197 | +1.2 / +1.9 | +39.5 / +28.9 | 39.5 |
| slow_cold | 14 | 0 / 256 | 253 / 252 | 232 / 249 | +0.8 / +0.1 | +1.0 / -8.5 | 8.5 |
| fast | 60 | 0 / 256 | 251 / 250 | 236 / 253 | +0.9 / +1.2 | +1.6 / -7.0 | 7.0 |

The model places each slicer's clock edge within 2.7 ps of the lane's own at every locked corner. Two block runs place it. The skew run launches a 1010 through ser8's own 2:1 stage and its local CK1G inverters, which delay the data by 109 ps at typical against a bare mux (skew decks run by hand at typical), and measures the clock edges after the data crossing at code 0 on ideal rails. Other codes add the bit-weight sum of dly_sc. After each training on the model, the placed run, the same deck at the trained code with both dies fed through the lane's bump networks, measures that code's edges, and the model is moved onto them before training runs again (at most three trainings). The RX rail sits 11 to 15 mV below VDD there (the placed runs of the CI run), as in the lane, which delays the clock path by about 50 ps at typical. The trained codes were 45, 41, 41 (typical), 15, 43, 42 (slow), 19, 14, 14 (slow_cold) and 67, 62, 60 (fast). Training now centres the lane within 10 ps at typical, slow_cold and fast, where the span is 480 to 506 ps wide (448 to 488 ps at slow). At slow the model's eye centre lies 27 to 38 ps later than the transistor span's, and model_phase is open in `signoff/pending` there. The bathtubs of typical and slow are plotted in `doc/img/bathtub.png` (`make plots`).

The drawn StrongARM pair before it made 64 errors in 272 bits at slow_cold, because it delivered small decisions to des8 0.74 to 0.84 ns after its clock edge. lustrel_rx framed the transistor words at every corner with no word error after framing. The double-tail pair draws more than the StrongARM did (0.40 pJ/bit of the 1.80 at slow_cold), and the energy stays inside both the limit and the stretch goal.

The energy of the typical run in the same CI run is split as given in the following table. VTERM current is charged at VDD, and the clock lane, tx_div and clk_rx are charged at one sixteenth.

| Account | Energy (pJ/bit) |
|---|---|
| ser8 | 0.18 |
| tx_drv | 0.25 |
| rx_slicer | 0.47 |
| des8 | 0.24 |
| dly_sc at code 41 | 0.78 |
| VTERM of the lane | 0.11 |
| clock lane, tx_div and clk_rx, one sixteenth | 0.10 |
| Total | 2.15 |

A run of a few hundred bits shows no low error rate. It only shows that the bits compared arrived without error, and ngspice's devices are silent in transient.

### 2.2 Model

The model bench (`signoff sim signoff/lustrel.toml model --corner C`, `lustrel/model.py` and `lustrel/blocks.py`) measures the victim's rising and falling step responses and both crosstalk step responses for the even and odd twist patterns, the clock-to-data skew (data launched through ser8's own 2:1 stage and its local CK1G inverters, as in the lane), the dly_sc delay of code 0 and of each bit alone, each slicer's sampling instant, the slicer's offset, trim step and resolution, and the noise of the slicer input and of the clock path, all at the corner. Each bit adds its own rising or falling step only when it changes, so unequal edges and the driver's current per edge enter the eye and the rail noise. The sampling instant is found by bisection to 2 ps: the extracted pair, clocked by clk_rx and dly_sc at code 0, takes input steps of 20 and 40 mV of both polarities through the line's impedance after deciding the old level, and the instant is the latest step after its own clock edge that the slicer still decides. The model places every code's sample at the clock edge plus the slicer's mean instant, and training centres that sample. The lane and link benches also measure the edges of each code that training picks in the placed run (section 2.1) and train again on the moved model, which the model bench does not. It evaluates all sixteen lanes and prints the worst. Its figures are given in the following table, all from the model, from CI's `signoff run` on a clean clone of commit 8d84d8a.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Eye height at an estimated 1e-15, worst lane (mV) | 163.0 | 138.8 | 142.1 | 179.4 |
| Eye width at an estimated 1e-15 (UI) | 0.936 | 0.899 | 0.879 | 0.961 |
| Sampling instant after the clock edge, slicer 0 / 1 (ps) | 152.1 / 146.2 | 200.4 / 193.6 | 194.1 / 185.6 | 112.1 / 109.7 |
| Spread of the four cases of a slicer (ps) | 2.5 | 60.7 | 23.4 | 10.3 |
| Assumed noise at the slicer input (mV rms) | 0.128 | 0.148 | 0.114 | 0.112 |
| Assumed clock jitter (ps rms) | 0.328 | 0.581 | 0.396 | 0.204 |
| Sixteen-lane rail noise (mVpp) | 4.28 | 3.44 | 3.52 | 4.92 |
| Supply-induced clock shift at the trained code (ps pp) | 20.5 | 23.6 | 37.0 | 12.6 |
| Clock path sensitivity at the trained code (ps/mV) | 4.78 | 6.84 | 10.50 | 2.55 |
| Trained code | 91 | 74 | 113 | 65 |
| Slicer resolution, hysteresis (mV) | 1, 0 | 4, 4 | 6, 8.5 | 1, 0 |
| CPU (s) | 466 | 399 | 427 | 487 |

At slow the rising and falling steps part by about 60 ps, as the slicer's hysteresis there would suggest, and the mean of the four cases is taken. The supply-induced clock shift is taken at the model bench's own trained code. Since the skew run launches through ser8's last stage, that code lies about one UI later than the lane's at slow_cold (113 against 14), where the path moves 10.5 ps/mV and the shift, 37.0 ps, exceeds the 30 ps of the timing budget (clock_supply_jitter in `signoff/pending`). The step responses stopped double-counting the rail noise, which had doubled it. The sampling-instant run takes most of the growth in CPU (275 to 345 CPU s a corner in runs of their own). Codes a whole UI apart give the same phase, and the model keeps whichever its phase table puts first, so its trained code differs from the code that lustrel_rx trains on the model's lane table (section 2.1). The margin scan at typical is plotted in `doc/img/margin.png`.

### 2.3 Driver to slicer

The link bench (`signoff sim signoff/lustrel.toml link --corner C`, `benches/link.py`) drives the victim and both aggressor tx_drv through the interposer into rx_term and the slicer pair, with 127 compared bits a case and both dies' bump networks. It measures the blocks and trains the lane on the model at its corner as the lane bench does, and clocks the slicers through the forwarded clock lane at that code and trims. The data leave through ser8's own 2:1 stage, so they reach the slicer with the lane's timing. The slicer outputs load des8's first two flip-flops, which run, and their decisions are counted against the bits sent in every case. Each case is judged on the eye sampled at each slicer's clock edges plus its sampling instant, the worse slicer taken, and the eye at its best free phase is printed beside it. Each ripple tone slides one clock period over the compared bits (126.97 MHz and 1015.7 MHz). Its figures from CI's `signoff run` on a clean clone of commit 8d84d8a are given in the following table, with the slicer pair extracted and the rest schematic.

| Figure | typical | slow | slow_cold | Limit |
|---|---|---|---|---|
| Trained code | 41 | 42 | 14 | |
| Eye height at the sampling instants, aggressors switching (mV) | 154.6 | 141.4 | 144.4 | 60 at the slow corners |
| Same at the best free phase (mV) | 169.0 | 150.8 | 157.8 | |
| Eye width at the sampling instants, aggressors switching (UI) | 0.978 | 0.965 | 0.969 | 0.6 at the slow corners |
| Eye-height loss with aggressors switching, sampled / free (%) | 0.08 / 0.08 | | | 15 |
| Same with the untwisted bundle (%) | 3.68 / 1.15 | | | |
| Twist gain, sampled / free (percentage points) | 3.60 / 1.07 | | | 1 |
| Eye-height loss with 50 mVpp at 125 MHz, sampled / free (%) | 8.94 / 2.54 | | | 20 |
| Eye-height loss with 50 mVpp at 1 GHz, sampled / free (%) | 1.72 / 1.64 | | | 20 |
| Ripple on the TX / RX die rail, 125 MHz (mVpp) | 50.9 / 47.7 | | | |
| Sampling clock shift under ripple, 125 MHz / 1 GHz (ps pp) | 172 / 15 | | | |
| Wrong decisions in every case | 0 of 127 | 0 of 127 | 0 of 127 | |
| CPU of the bench, of it the block runs and training (s) | 2346, 725 | 894, 655 | 938, 674 | |

The eye width at the sampling instants is the span over which every instant of a slicer can move together with the eye still open. Under 125 MHz ripple the sampled eye loses 8.9 % at typical against 2.5 % at its best free phase, because the slicer edges move 172 ps peak to peak while the data crossings stay put. The loss was 13.9 % before training measured the trained code's edges, which now centres the sample. The slow and fast corners under ripple are in section 2.7. The untwisted bundle costs 3.7 % on the sampled eye against 1.1 % on the free eye, so the twist gain is larger on the sampled eye.

### 2.4 Slicer pair

The slicer pair is the one block that is drawn. Each slicer is a double-tail latch: a clocked first stage integrates the input on dp and dn, a second stage on its own PMOS tail regenerates from the full supply, and a push-pull output latch with keepers holds each decision for des8. The trim capacitors load dp or dn. `layout/rx_slicer.py` (`make layout`) places the kit's devices as KLayout PCells and the kit's gates from its standard-cell GDS, and draws the wires by hand-written coordinates, with slicer 1 a mirror of slicer 0 and each input pair split ABBA. The GDS is written to `build/layout/` and is not committed. signoff/slicer.toml judges the pair alone. DRC in the kit's KLayout deck is clean and LVS matches its 192 devices and 20 ports, on an area of 3182 um² with 679 fF of extracted wiring capacitance (`signoff run signoff/slicer.toml --only drc,lvs,pex`). Every bench in signoff/lustrel.toml simulates the extracted pair (capacitance only), except the delay bench, which keeps only the pair's clock buffer chains from the same extracted netlist, and the schematic keeps no estimated wire loads. The layout is plotted in `doc/img/rx_slicer_layout.png`.

The pair was first drawn as two StrongARM slicers. At slow_cold their input pair has about 0.1 V of overdrive at the 0.70 V common mode, and the outputs discharge through the cross-coupled NMOS stacked on it, so the extracted StrongARM resolved 30 mV only 380 ps after its clock edge and left inputs of up to about 23 mV unresolved before reset. The lane then made 64 errors in 272 bits at slow_cold. The first double-tail drawing resolved 30 mV 245 to 270 ps after its edge there (extracted, decks outside CI). The changes are kept in `doc/failures.rst`, and the change of architecture was reviewed (`doc/design_review.rst`, section 5). Figures of the drawn pair are given in the following table, all from the extracted pair.

| Figure | typical | slow_cold | Run |
|---|---|---|---|
| Trimmed offset, worse slicer of 30 samples (mV) | 5.31 | 7.74 | `signoff sim signoff/slicer.toml offset --corner C` |
| Untrimmed offset sigma, 60 thresholds (mV) | 8.1 | 7.1 | same runs |
| Trim range up / down (mV) | 47.8 / 49.7 | 26.5 / 29.2 | slicer bench |
| Trim step, code 0 to 1 (mV) | 3.9 | 4.0 | slicer bench |
| Threshold after a 1 / after a 0 (mV) | -0.59 / -0.27 | -3.79 / +3.71 | slicer bench |
| Resolution (mV) | 1 | 10 | slicer bench |
| Clock to output, 200 mVpp input (ps) | 440 | 600 | slicer bench |
| Load of the pair on each line, AC at 1 GHz (fF) | 99.7 | 86.9 | slicer bench |
| Power of the pair (uW) | 1032 | 895 | slicer bench |

The slicer bench is `signoff sim signoff/lustrel.toml slicer --corner C`. It has no row and is not run in CI. The trim range at slow_cold is short of 4.5 sigma (32 mV), and the thresholds after a 1 and after a 0 still differ by 7.5 mV there, so L2 and L9 stand in signoff/pending as slicer_trim_cold and slicer_memory. The offset bench runs the RTL calibration (rtl/slicer_cal.sv) on the extracted pair through ngspice d_cosim with Icarus, and measures every threshold after a 0 and after a 1 by slow ramps through 100 ohm of rppd. The calibration search of the offset bench waits 0.5 ns after each code and votes on three decisions of each slicer after two warm-up decisions (parameters of slicer_cal, whose defaults the logic bench runs), so it ends 38 ns after its start. The trimmed ramps start 1 ns after the slicers restart and are steep outside their band, so a sample simulates 98.5 ns, and in CI's `signoff run` a sample took 45 to 60 CPU s at slow_cold and 45 to 68 CPU s at typical. On 12 samples the codes equal the long search's, and 94 of their 96 thresholds agree within 0.04 mV (the others by one 2 mV ramp step). With this search the worst trimmed offset of 30 samples at slow_cold is 7.74 mV (`signoff sim signoff/slicer.toml offset --corner slow_cold --samples 30`).

### 2.5 Delay line

The delay bench (`signoff sim signoff/lustrel.toml delay --corner C`, `benches/delay.py`) measures the absolute delay of every one of the 128 codes into the clock pins of the slicer pair, in two parallel runs of one transient each with marker cycles that pair the edges. The load is cut from the extracted pair's netlist: the clock buffer chains of both slicers with every extracted capacitor on their nets, and the gates they drive with their channels held at the level each sits at while the pair runs. On codes 0, 1, 2, 32, 63, 64, 96, 126 and 127 at typical and slow it gave delays within 0.09 ps of the whole pair, and with reltol 2e-3 and trtol 14 the full sweep at typical moved no delay by more than 0.15 ps (codes 9 and 54) and took 1833 CPU s against 2628 with the whole pair, on the same machine. Its figures are given in the following table, from the delay bench at each corner in CI's `signoff run` on a clean clone of commit 0a7aa71, whose delays equal those of the commit that repaired clk_rx. The operating-point sweep needs source stepping at code 0 at typical, slow and fast, and finds no point at slow_cold, where the rppd self-heating nodes of clk_rx go NaN during Newton (operating decks of the delay bench run by hand at the four corners, delay_op_codes in `signoff/pending`). No node of dly_sc lacks a DC path, and the earlier clk_rx passed the sweep only with dynamic gmin stepping, which the bench accepts, so no design has met the row without help. The delays are measured all the same.

| Figure | typical | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| Range (ps) | 1496 | 2235 | 2164 | 1001 | 520 |
| Largest step (ps) | 13.2 | 23.2 | 20.7 | 9.2 | 32 |
| Monotonic | yes | yes | yes | yes | yes (own row) |
| Narrowest CKO or CKOB pulse (ps) | 480 | 472 | 472 | 487 | 400 (own row) |
| Largest error of the bit-weight sum (ps) | 122 | 163 | 159 | 80 | |
| Codes whose operating point stands without help | 0 | 0 | 0 | 0 | 128 (own row) |
| CPU (s), slow with its drift sweep | 1348 | 3076 | 1911 | 1145 | |

The supplies of every delay deck rise from zero in 1 ns under initial conditions, and the clock starts 6 ns later, once clk_rx's filtered rail has settled. The parallel copies of each device size in the clock-pin load are one device with m, and their capacitors one capacitor, which gave the same delays to 0.001 ps. Each code is launched on the first clock edge of either sense at least 0.5 ns after its write, or 0.1 ns after it where only bits 0 to 2 change (those codes moved by at most 0.03 ps at slow against 0.5 ns), and held for one period plus the delay from the bench edge to its last output edge, interpolated between codes 0 and 127, plus 50 ps. The two top-bit taps on each node are one instance with m=2, which gave the same delays to 0.001 ps on four codes and to 0.3 ps over all 128 at typical. The bit-weight sum of code 0 and the seven single-bit codes falls short of the measured delay at high codes, because the line is superlinear, so the model's phase of a high code is off by up to that figure.

At slow the bench measures every code again at -40 C with the same process, supply and passives, and prints each code's delay difference. The line is slower hot by 91 ps at code 0, 109 ps at code 36 (the code trained at slow), 128 ps at code 64 and 161 ps at code 127 (delay bench in CI's run of commit 0a7aa71, schematic), against the 50 ps of the timing budget's drift line, which the quiet clock path must meet (clock_drift in `signoff/pending`). The lane held it by margin in both drift runs (section 2.7).

### 2.6 Logic

The logic bench (`signoff sim signoff/lustrel.toml logic`, `tb/run.py`) runs lustrel_tx and lustrel_rx in Icarus around a behavioural lane driven by lane tables that `python3 -m lustrel.model tables tests/cases/logic` writes from stated parameters. It counts 56 checks with 0 failures and 0 unknown outputs after reset, in 118 CPU s in CI's run of 3824512 (84 CPU s in a run of its own). Every register read of lustrel_rx presents its address for one cycle and then its inverse, and takes the data two cycles after the address. Its cases are all sixteen start offsets per lane with random lane skew, a CKW-to-core phase sweep, an eye at the end of the code range on a fast-corner table (chosen phase 8.5 ps from the centre), the TX in reset while the sweep starts, a late eye beside an early one, drift after lock with retraining, and a calibration that cannot succeed. The training trace of one lane is plotted in `doc/img/training_trace.png`, and the logic is described in `doc/logic.rst`.

Both tops are taken through the kit's stock OpenROAD flow by `flow/run.py`, the flow bench of `signoff/lustrel.toml` (`make flow`), so CI judges the five flow rows on every landing. The flow runs with CORNERS slow and fast, a 5 % derate and an SDC per top in `flow/` that states the 125 MHz core clock, CK250 and the sixteen CKW clocks, the ser8 word against the falling edge of CK250, the des8 words after the CKW falling edge (0.15 to 0.38 ns, from the des8 bench at fast and slow) and the Gray-pointer crossings as maximum delays of one 250 MHz period. The script reads the flow's own reports and prints the five flow figures, the worst over both tops, and it fails on a missing report or section. The results are given in the following table, from the flow bench in CI's `signoff run` on a clean clone of 3824512 (routed layout). A run of the same bench alone on five threads gave the same slack, cells and area.

| Top | Cells (without fill) | Area (um²) | Setup slack slow / fast (ns) | Hold slack slow / fast (ns) | Route violations | CPU (s) |
|---|---|---|---|---|---|---|
| lustrel_tx | 6,559 | 169,884 | 0.37 / 1.08 | 0.19 / 0.07 | 0 | 1,430 |
| lustrel_rx, 16 rx_lane blocks and the top | 64,037 (16 × 3,745 and 4,117) | 1,194,482 | 0.15 / 1.07 | 0.25 / 0.09 | 0 | 1,740 |

The bench took 54.2 CPU-minutes and 16.8 minutes in CI on eight threads beside the ngspice benches, and 38.0 CPU-minutes and 13.7 minutes alone on five threads, where detailed routing took most of it (604 of 842 s on lustrel_tx, 960 of 1,362 s on lustrel_rx). In CI placement grew from 77 to 470 CPU s on lustrel_tx. Pin access looks for one access point per pin (`flow/access.tcl` and DETAILED_ROUTE_ARGS in `flow/common.mk`), which took the same logic from 70.3 to 38.0 CPU-minutes with lustrel_tx's slack unchanged. Port budgets follow the clock tree: the SDCs count the core port delays from the mean clock arrival, and the timing repair runs after the tree (SKIP_CTS_REPAIR_TIMING with `flow/tree_timing.tcl`). lustrel_tx has its pins grouped per lane (ser_word on the north edge, tx_data on the south edge in the lane's sixteenth, shared ports on the west) and 60 % core utilisation (`doc/img/lustrel_tx_routed.png`). lustrel_rx is built hierarchically. `flow/run.py` hardens rx_lane once (`flow/lustrel_rx/rx_lane/`, slice ports on its top edge and core ports on its bottom edge) and the top places it sixteen times, locked in one row (`flow/lustrel_rx/lanes.tcl`), with its own grid joining the lanes' TopMetal1 stripes (`doc/img/lustrel_rx_routed.png`).

Each rx_lane registers its own read word for the page being read, and rx_regs selects among the sixteen registered words one cycle later, so every read of lustrel_rx takes two cycles (`doc/logic.rst`) and the read multiplexer that missed setup at slow by 0.83 ns across the 3.9 mm row of lanes is gone. The page 0 word is still taken from the live address over flags of every lane, and its slack fell by 0.12 ns between the global and the detailed route, so the top's repair aims 0.3 ns past zero (SETUP_SLACK_MARGIN). The worst setup path at slow is now `lane[14]` to `aligner.deskew[29]` at 0.15 ns. The final reports list no slew, capacitance or antenna violation after routing, but they list fanout violations, which no row judges yet: one of 10 against 8 on lustrel_tx, two of 16 against 8 at the first CKW tree buffers in rx_lane, and four of 9 to 10 against 8 at top buffers of lustrel_rx. The antenna cells that the kit's closing notes ask for at the edges of a hardened block are not placed yet, and the route's antenna check cannot see inside the lane's abstract. In rx_align the latest marker offset is found by value, because a compare per lane synthesised as a 16-stage chain of 17.4 ns at slow, and the logic bench gives the same 56 checks without failure after it.

### 2.7 Crossed corners

Seven crossed corners of the specification's ranges are listed in `benches/crossed.toml` and run outside CI. `make crossed BENCH=NAME` runs one `signoff sim` of a bench over all of them side by side. The corners are given in the following table.

| Corner | Process | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| slow_cold_bcs | ss | 1.14 | -40 | bcs |
| slow_bcs | ss | 1.14 | 125 | bcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| fast_hot_low_wcs | ff | 1.14 | 125 | wcs |
| fast_cold_wcs | ff | 1.26 | -40 | wcs |
| sf_hot_low_wcs | sf | 1.14 | 125 | wcs |
| fs_cold_low_bcs | fs | 1.14 | -40 | bcs |

The clkrx bench at the crossed corners gives the figures in the following table, all schematic, from `signoff sim benches/crossed.toml clkrx --corner NAME`, one run per corner, 6 to 9 CPU s each. No edge is lost or added after either step or under either tone at any of them.

| Corner | Duty-cycle error at 150 / 201 / 220 mVpp (ps) | Duty-cycle error after -50 / +50 mV (ps) | Under 125 MHz / 1 GHz tones (ps) | Delay (ps) | Supply (mA) |
|---|---|---|---|---|---|
| slow_cold_bcs | 1.3 / 1.3 / 1.9 | 12.3 / 1.6 | 3.4 / 9.9 | 408 | 1.58 |
| slow_bcs | 4.5 / 2.3 / 2.1 | 7.2 / 4.2 | 7.1 / 9.9 | 357 | 1.71 |
| fast_hot_low | 5.0 / 3.6 / 3.5 | 5.7 / 5.2 | 6.2 / 6.8 | 245 | 2.27 |
| fast_hot_low_wcs | 3.4 / 3.0 / 2.9 | 3.1 / 2.7 | 3.9 / 4.0 | 282 | 2.24 |
| fast_cold_wcs | 5.2 / 6.1 / 6.2 | 2.1 / 3.0 | 2.8 / 3.2 | 252 | 2.26 |
| sf_hot_low_wcs | 13.4 / 16.5 / 17.0 | 13.3 / 13.2 | 15.1 / 15.3 | 335 | 1.94 |
| fs_cold_low_bcs | 12.0 / 12.2 / 12.3 | 14.0 / 11.3 | 12.2 / 16.6 | 301 | 1.78 |

The sf and fs corners part the driver's rise and fall delays the most, and the predriver's PMOS width sets the duty cycle between them. The worst figure, 17.0 ps at sf_hot_low_wcs, leaves 3 ps to the 20 ps limit.

The model bench at the crossed corners gives the figures in the following table, from the model on block runs at each corner with the repaired clk_rx and the powered-up decks (`signoff sim benches/crossed.toml model --corner NAME`, one corner at a time, 220 to 281 CPU s each). Both model rows are met at all seven.

| Corner | Eye height (mV) | Eye width (UI) | Trained code | Clock path (ps/mV) |
|---|---|---|---|---|
| slow_cold_bcs | 138.0 | 0.864 | 96 | 9.53 |
| slow_bcs | 133.9 | 0.895 | 24 | 5.24 |
| fast_hot_low | 140.5 | 0.909 | 73 | 3.24 |
| fast_hot_low_wcs | 144.0 | 0.909 | 15 | 2.58 |
| fast_cold_wcs | 180.4 | 0.900 | 121 | 3.45 |
| sf_hot_low_wcs | 145.4 | 0.870 | 99 | 5.38 |
| fs_cold_low_bcs | 149.8 | 0.902 | 33 | 5.09 |

At fast_hot_low and fast_hot_low_wcs the extracted pair's untrimmed threshold is +15 mV (1 mV at typical), and full trim moves it by about 66 mV, to 72 to 90 mV, beyond the 72 mV top of the slicer run's first trim ladder, so that run failed. The trim ladder now climbs to 144 mV, and the model's figures at typical and slow_cold are unchanged. The +15 mV offset is a systematic one of the drawn pair, not a mismatch, and it uses 15 mV of the upward trim range there (doc/failures.rst). 

The whole lane at the seven crossed corners is given in the following table, from `make crossed BENCH=lane JOBS=4` (`signoff sim benches/crossed.toml lane --corner NAME`, schematic with the extracted pair, on the tree of commit 84e7a87). Each corner measures its own blocks, trains on the model with lustrel_rx and runs the transistor lane from its defined power-up, without a shunt. Margins are those of the trained clock edge inside the error-free span of the replayed line (section 2.1), and the model's phase is its sampling instant at the trained code against the span centre, positive when the model is later.

| Corner | Codes (delay, trim0, trim1) | Errors / bits | Margin slicer 0, early / late (ps) | Margin slicer 1, early / late (ps) | Model phase (ps) | Model error (%) | Energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| slow_cold_bcs | 49, 16, 17 | 0 / 256 | 205 / 260 | 205 / 277 | -2.9 | 2.23 | 1.914 | 1720 |
| slow_bcs | 45, 2, 2 | 0 / 256 | 206 / 275 | 207 / 287 | +31.1 | 3.50 | 1.904 | 1683 |
| fast_hot_low | 60, 3, 3 | 0 / 264 | 205 / 286 | 196 / 279 | -20.5 | 0.94 | 2.094 | 1753 |
| fast_hot_low_wcs | 49, 3, 3 | 0 / 264 | 185 / 302 | 183 / 294 | -12.6 | 1.00 | 2.061 | 1760 |
| fast_cold_wcs | 44, 16, 16 | 0 / 256 | 190 / 293 | 186 / 304 | -19.7 | 1.27 | 2.444 | 1608 |
| sf_hot_low_wcs | 47, 2, 2 | 0 / 264 | 181 / 323 | 178 / 314 | -21.4 | 1.01 | 1.992 | 1284 |
| fs_cold_low_bcs | 62, 16, 16 | 0 / 264 | 209 / 282 | 203 / 296 | -46.6 | 1.45 | 2.013 | 1409 |

No bit was wrong at any crossed corner, and every trained edge keeps at least 178 ps to the early edge of its span and 260 ps to the late one. The model's phase missed the 16 ps of model_phase at five of the seven corners, by up to 46.6 ps at fs_cold_low_bcs. These runs came before the skew run launched through ser8's last stage and before training measured the trained code's edges in the placed run (section 2.1), and the crossed corners have not been run since. The row is judged at the locked corners only.

The lane trained at one temperature extreme of the slow process and supply and run at the other is given in the following table, from `make drift` (`signoff sim signoff/lustrel.toml lane_drift --corner slow,slow_cold`, schematic with the extracted pair, on the tree of commit 0a7aa71 before its model comparison was moved to the sampling instant). Each run measures the blocks and trains at the other temperature, then runs the transistor lane at its own corner. Margins are those of the trained clock edge inside the error-free span of the replayed line (section 2.1).

| Run at | Trained at | Codes (delay, trim0, trim1) | Errors / bits | Margin slicer 0, early / late (ps) | Margin slicer 1, early / late (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| slow (125 C) | -40 C | 42, 16, 17 | 0 / 256 | 279 / 202 | 270 / 223 | 2048 |
| slow_cold (-40 C) | 125 C | 36, 2, 2 | 0 / 256 | 90 / 375 | 97 / 372 | 2110 |

The codes trained cold leave the hot lane centred within about 40 ps, while the codes trained hot leave the cold lane 90 ps from the early edge of its span. The delay bench prints the drift of every code between 125 and -40 C at slow (section 2.5).

The link bench's ripple cases on the eye sampled at the slicers' own instants, at the code trained on the model at each corner, are given in the following table, from `make ripple` (`signoff sim signoff/lustrel.toml link_ripple --corner slow,slow_cold,fast`, schematic with the extracted pair, on the working tree of commit 0a7aa71). No row reads them, and no decision was wrong in the 127 of any case.

| Corner | Code | Loss at 125 MHz / 1 GHz, sampled eye (%) | Same, free-phase eye (%) | Slicer clock shift at 125 MHz / 1 GHz (ps pp) | Sampled eye under 125 MHz (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| slow | 36 | 54.9 / 3.15 | 3.21 / 2.32 | 216 / 26 | 55.2 | 1929 |
| slow_cold | 42 | 41.9 / 2.34 | 3.88 / 2.67 | 276 / 34 | 81.7 | 1707 |
| fast | 57 | 7.74 / 1.22 | 2.23 / 1.50 | 122 / 18 | 152.1 | 2747 |

The 125 MHz losses at slow and slow_cold are those of a clock path that moves its edges by more than 200 ps under the tone, and they are listed as ripple_sampled_slow in `signoff/pending` for the quiet clock path.

### 2.8 Forwarded clock receiver

The clkrx bench (`signoff sim signoff/lustrel.toml clkrx --corner C`, `benches/clkrx.sp` with `benches/clkrx.py`) drives clk_rx from 50 ohm sources at VTERM and loads CK and CKB with the dly_sc input inverters of its own lane and 250 fF of spine. A source in series with the RX rail steps it by -50 and +50 mV, or carries 50 mVpp at 125 MHz and at 1 GHz, each tone slid by one clock period over its 16 ns window so that it meets every clock phase. The post script counts CK and CKB edges lost or added in the 10 ns after each step and under each tone, and takes the worst cycle's duty-cycle error. Its figures at the locked corners are given in the following table, all schematic, from `signoff sim signoff/lustrel.toml clkrx --corner typical,slow,slow_cold,fast`.

| Figure | typical | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| Duty-cycle error at 150 / 201 / 220 mVpp (ps) | 1.60 / 2.53 / 2.79 | 1.24 / 2.66 / 3.20 | 3.01 / 6.87 / 7.90 | 1.21 / 1.75 / 1.81 | 20 |
| Edges lost or added after -50 / +50 mV steps | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Duty-cycle error from 1 ns after -50 / +50 mV steps (ps) | 0.96 / 1.70 | 3.07 / 1.28 | 4.36 / 4.62 | 1.00 / 1.26 | 20 |
| Duty-cycle error under 125 MHz / 1 GHz tones (ps) | 1.84 / 3.30 | 3.82 / 5.46 | 4.31 / 10.1 | 0.94 / 1.85 | 20 |
| Delay, input crossing to CK (ps) | 288 | 393 | 438 | 216 | |
| Supply current (uA) | 1965 | 1740 | 1621 | 2301 | |

clk_rx has no positive feedback. Each side of the second CML stage is AC-coupled into its own self-biased inverter (8u/12.5u, biased at its trip point by a 20k rppd), which drives a predriver and a 16u/40u driver onto the clock spine, so neither side can latch whatever the rail does. At ss, 1.09 V and -40 C the trip point lies close to Vtn + |Vtp|, and the inverter is wide enough to keep a gain well above one at 1 GHz there. The whole block, bias and CML included, is fed through a 10 ohm rppd with about 50 pF of NMOS gate on its filtered rail, so the CML common mode and the inverter trip points move together and only 0.29 of a 1 GHz rail tone reaches them. The filter drops 19.9 mV at typical. The earlier clk_rx, whose inverters were held in antiphase by a weak cross-coupled pair, stopped after the -50 mV step at slow_cold (40 edges lost) and had 174 ps of duty-cycle error under the 1 GHz tone there (V1, `doc/failures.rst`).

Every deck that holds clk_rx with the lane's latches (model, lane, link and delay decks) starts from a defined power-up: its supplies rise from zero over 1 ns under initial conditions, and the stimuli start once the clock path has settled. Their operating point is then set by the circuit, not found by Newton among many bistable nodes.

### 2.9 Lane at 2.5 Gb/s

The stretch bench lane_2g5 (`signoff sim signoff/lustrel.toml lane_2g5 --corner typical`) runs the lane bench's script at a 400 ps UI with the forwarded clock at 1.25 GHz. The line rate is set once for the bench process (`lustrel/rate.py`), so its block runs, the model, the Icarus training on the model and the transistor lane all run at that rate, and the 500 ps decks are unchanged. Its figures at typical are given in the following table, from CI's `signoff run` on a clean clone of commit 8d84d8a (schematic with the extracted pair).

| Figure | Value |
|---|---|
| PRBS7 errors at 2.5 Gb/s, bits compared | 0 of 256 (stretch row prbs_2g5, at most 0) |
| Codes trained on the model: delay, trim0, trim1 (passes) | 35, 16, 16 (42, 35, 35) |
| Slicer 0, early / late margin (ps) | 196 / 190 |
| Slicer 1, early / late margin (ps) | 181 / 205 |
| Model's phase against the lane's edge / the span centre, worse slicer (ps) | 2.8 / 14.8 |
| Eye height / width at the best phase (mV, ps) | 162 / 388 |
| Model error on eye height (%) | 2.62 |
| Energy (pJ/bit) | 2.03 |
| CPU of the bench before its margin decks (s) | 1442 |

The row gates nothing. At 1.25 GHz the narrowest dly_sc output pulse over code 0 and the single-bit codes is about 387 ps at typical, 13 ps short of the 400 ps half-period, and the logic's flow constraints are still those of the 2 Gb/s clocks (250 MHz CKW, 125 MHz core), so nothing yet checks the logic's timing at 312.5 and 156.25 MHz.

## 3 Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, Python 3.11 with `venv`, GNU make, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for `make flow`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine. The first runs the whole transistor lane at the typical corner and prints its figures, and the second runs the tests and `signoff run` whole.

```
make lane
make test
```

On a clean clone of commit 8d84d8a, with an empty HOME on this 8-core machine (AMD EPYC, 2.45 GHz) and nothing else running, `.ci/run` took 64.3 minutes and 448 CPU-minutes (445 user, 3 system), inside the 80 minutes and 530 CPU-minutes of the timing work with lane_2g5 and inside CI's 120 minutes. By bench it took lane 105.6, delay 74.1, link 69.7, flow 33.9, model 29.7, the R_s and C_s faults' model runs 28.3 and 21.8, the slicer offset samples 24.6, lane_2g5 24.0, des8 7.3, the ser8 fault 5.9, startup 5.5, offset 1.2, logic 0.8, the logic fault 0.8 and clkrx 0.5 CPU-minutes, 433.6 in all. The lane, link and model benches grew against the run of commit 72be3e6 (77.4, 49.8 and 25.8), from the placed runs between trainings and a trained code that moved. The lane configuration's spec group ended OPEN with 33 of 35 rows met (delay_op_codes, and model_phase missed at slow), its faults group OPEN with 3 of 4 caught and the C_s fault a listed miss, and the slicer configuration SIGNOFF PASS. `.ci/run` prints its wall time and the CPU of every bench at its end.

The release checks ran on a clean clone of commit 8fc4526 with nothing else beside them. `signoff run signoff/slicer.toml --release` ended SIGNOFF PASS with 6 checks passed. `signoff run signoff/lustrel.toml --release` ended SIGNOFF FAIL, with spec failed at 33 of 35 rows and faults failed at 3 of 4 caught, because a release admits no open item. Its open items are those that CI lists, each in `signoff/pending` with its best figure and its attempts: delay_op_codes (best figure 0 codes after three attempts), model_phase (39.5 ps at slow against 16, two attempts) and the C_s fault, a listed miss whose model bench stops at three corners. The stretch row prbs_2g5 was met at typical (0 errors in 256 bits).

Other targets are `make tables` (gm/ID and delay tables), `make channel` (channel netlists and twist positions), `make logic_tables` (the logic bench's lane tables), `make bench BENCH=delay CORNER=slow` (one bench at one corner, `BENCH=lane_2g5` for the 2.5 Gb/s stretch), `make logic` (the logic bench), `make crossed BENCH=slicer` (one `signoff sim` of a bench over every corner that `benches/crossed.toml` lists, JOBS of them side by side, 2 unless given), `make drift` (the lane trained at one temperature extreme of slow and run at the other, both ways), `make ripple` (the link bench's ripple cases at slow, slow_cold and fast), `make flow` (the flow bench alone, as CI runs it) and `make plots`.

## 4 Files

The repository is laid out as given in the following table.

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `channel/` | channel netlists and twist positions, generated by `lustrel/channel.py` |
| `benches/` | ngspice testbenches, the model, lane, link, offset and delay bench scripts, and the crossed corners |
| `lustrel/` | channel model, peak-distortion model and its block runs, delay runs, eye measurement, PRBS7 and lane tables |
| `rtl/` | lustrel_tx and lustrel_rx in SystemVerilog |
| `tb/` | the logic testbench, its training and framing tops, and the trace plot |
| `sizing/`, `tables/` | sizing sweeps and the tables they generate |
| `layout/` | the slicer pair's gdstk drawing and its plot |
| `signoff/` | sign-off configurations (lane and drawn slicer), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `flow/` | stock OpenROAD flow settings, SDC and bench script for lustrel_tx and lustrel_rx |
| `doc/` | datasheet, review table, design failures, the logic's description and plots |
