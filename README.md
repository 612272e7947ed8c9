# Lustrel

Lustrel is a die-to-die link lane in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C). One slice carries sixteen 2 Gb/s NRZ data lanes and a forwarded half-rate clock from the packet-core die to a port chiplet over 4 mm twisted differential pairs on a silicon interposer. The transmitter is a capacitive pre-emphasis driver, the receiver samples with two half-rate double-tail slicers with capacitive trim DACs, and the forwarded clock is placed in each lane's eye by a switched-capacitor delay line (dly_sc). SystemVerilog logic trains every lane, and a peak-distortion model in Python predicts the eye of all sixteen.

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

The main results at the locked corners are given in the following table. Schematic means ngspice on the hand-written netlists with the slicer pair simulated from its extracted layout (capacitance only), as in every bench of the lane. Model means the peak-distortion model built from block runs at the same corner, and logic means lustrel_rx in Icarus. CI means `signoff run` in `.ci/run` on a clean clone of the commit named.

| Figure | typical | slow | slow_cold | fast | Limit | Run |
|---|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s / bits compared | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 | 0, at least 254 bits | lane bench, CI of 6c79250, schematic |
| Codes trained on the model (delay, trim0, trim1) | 41, 16, 16 | 40, 2, 2 | 14, 16, 17 | 59, 16, 16 | | lane bench, CI of 6c79250, model and logic |
| Eye height / width at the best phase (mV, ps) | 169 / 489 | 151 / 482 | 157 / 484 | 184 / 492 | | lane bench, CI of 6c79250, schematic |
| Slicer 0 margin, early / late (ps) | 255 / 245 | 236 / 241 | 253 / 252 | 247 / 254 | | lane bench, CI of 6c79250, schematic |
| Slicer 1 margin, early / late (ps) | 243 / 263 | 250 / 255 | 232 / 249 | 231 / 258 | | lane bench, CI of 6c79250, schematic |
| model_phase, the model's sampling phase against the lane's, worse slicer (ps) | 12.0 | 2.1 | 8.5 | 17.4, not met | 16 | lane bench, CI of 6c79250, model and schematic |
| Model error on eye height / width (%) | 1.35 / 2.04 | 2.46 / 3.22 | 1.84 / 2.84 | 1.26 / 1.45 | 20 (height) | lane bench, CI of 6c79250, model and schematic |
| Model eye height at an estimated 1e-15, worst lane (mV) | 162.8 | 138.5 | 142.1 | 179.4 | 25 | model bench, CI of 6c79250, model |
| Model eye width at an estimated 1e-15 (UI) | 0.928 | 0.887 | 0.879 | 0.961 | 0.3 | model bench, CI of 6c79250, model |
| Link eye height at the sampling instants, aggressors switching (mV) | 154.6 | 137.3 | 144.9 | | 60 at the slow corners | link bench, CI of 6c79250, schematic |
| Energy per bit (pJ/bit) | 2.15 | 1.90 | 1.77 | 2.51 | 8 (stretch 4) | lane bench, CI of 6c79250, schematic |
| Delay-line range (ps) | 1496 | 2235 | 2164 | 1001 | 520 | delay bench, CI of 6c79250, schematic with the pair's extracted clock load |
| Delay codes whose operating point stands without help | 0 | 0 | 0 | 0 | 128, not met | delay bench, CI of 6c79250, schematic |

The margins are the distances from the trained clock edge to either edge of the error-free span of clock phases, found by replaying the lane's recorded lines into the extracted pair. A run of a few hundred bits shows only that the bits compared arrived without error, and no low error rate is claimed.

The datasheet (doc/datasheet.rst) holds every other result: the bench-by-bench tables, the slicer pair, the delay line, the clock receiver, the 2.5 Gb/s stretch, the crossed corners, the drift and ripple runs, the model, the layout and the flow, the CPU of each bench and the release check.

The open rows, faults and budgets are listed in `signoff/pending`, each with its best figure, its reason and its attempts, and `.ci/run` prints that list. They are named briefly below, and the datasheet gives their details and the runs behind them, chiefly in its section 10.

- delay_op_codes: no dly_sc code reaches its operating point without help at any locked corner.
- model_phase: 17.4 ps at fast against 16, after three attempts.
- flow_fanout: two word bits of lustrel_tx at fanouts of 9 and 12 against 8, after three attempts.
- lane_supply: with the codes trained at 1.2 V the lane makes 32 errors in 264 bits at 1.14 V.
- tx_drv_cs_width: the planted C_s fault is a listed miss.
- slicer_memory and slicer_trim_cold: at slow_cold the slicer's thresholds after a 1 and after a 0 differ by 7.5 mV, and its trim range is short of 4.5 sigma.
- clock_supply_jitter, ripple_sampled_slow and clock_drift: the RX clock path's sensitivity to its rail and to temperature, left to the quiet clock path.
- dly_sc_bit_weights: the bit-weight sum of dly_sc is up to 163 ps short of the measured delay at slow, so the model places codes by a fitted cubic until the line is additive.
- lane_cpu, model_cpu, link_cpu and instant_cpu: the CPU of the lane, model and link benches and of the sampling-instant run against their budgets.
- review_lowest_eye: the jitter budget at the largest selectable delay is not built.
- release_check: the lane configuration's release check ended SIGNOFF FAIL on its open items.

## 3 Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, Python 3.11 with `venv`, GNU make, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for `make flow`, and `signoff`, the project's sign-off tool, on the PATH. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine. The first runs the whole transistor lane at the typical corner and prints its figures, and the second runs the tests and `signoff run` whole, as `.ci/run` does.

```
make lane
make test
```

`.ci/run` prints its wall time and the CPU of every bench at its end. On a clean clone of commit 6c79250, with an empty HOME on this 8-core machine (AMD EPYC, 2.45 GHz) and nothing else running, it took 69.8 minutes and 485 CPU-minutes (482 user, 3 system; 471 in the benches), inside the 80 minutes and 530 CPU-minutes of the timing work with lane_2g5 and inside CI's 120 minutes. The lane configuration's spec group ended OPEN with 36 of 39 rows met (delay_op_codes, model_phase missed at fast and flow_fanout), its faults group OPEN with 3 of 4 caught and the C_s fault a listed miss, and the slicer configuration SIGNOFF PASS.

Other targets are `make tables` (gm/ID and delay tables), `make channel` (channel netlists and twist positions), `make logic_tables` (the logic bench's lane tables), `make layout` (the drawn slicer pair), `make bench BENCH=delay CORNER=slow` (one bench at one corner, `BENCH=lane_2g5` for the 2.5 Gb/s stretch), `make logic` (the logic bench), `make crossed BENCH=slicer` (one `signoff sim` of a bench over every corner that `benches/crossed.toml` lists, JOBS of them side by side, 2 unless given), `make drift` (the lane trained at one temperature extreme of slow and run at the other, both ways), `make ripple` (the link bench's ripple cases at slow, slow_cold and fast), `make supply` (the lane trained at typical and run at 1.14 V and 1.26 V), `make flow` (the flow bench alone, as CI runs it), `make bench BENCH=ser8 CORNER=slow` (ser8's capture window, read by the SDC) and `make plots`. Every target that simulates a transistor block builds the drawn slicer first.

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
