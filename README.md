# Lustrel

Lustrel is a die-to-die link lane in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C). One slice carries sixteen 2 Gb/s NRZ data lanes and a forwarded half-rate clock from the packet-core die to a port chiplet over 4 mm twisted differential pairs on a silicon interposer. The transmitter is a capacitive pre-emphasis driver, the receiver samples with two half-rate StrongARM slicers with capacitive trim DACs, and the forwarded clock is placed in each lane's eye by a switched-capacitor delay line.

## 1 Block diagram

The lane data path and the forwarded clock are shown below.

```
 TX die                                     interposer                RX die
 16:8 stage -> ser8 (8:4, 4:2, 2:1) -> tx_drv -> pad_esd -> 4 mm pair -> pad_esd -> rx_term
   250 MHz      static latches        C_s || R_s   150 fF    twisted      150 fF     R_t to VTERM
                  ^ tx_div                                                     |
   CK1G ----------+-> 2:1 mux (1010) -> tx_drv -> clock pair -> clk_rx -> dly_sc (per lane)
                                                                               |
                                         rx_slicer (2 StrongARM + SR + trim DAC) <-+
                                              -> des8 (1:8) -> 8 bit at 250 MHz -> logic
```

## 2 Results

The figures below come from schematic runs in ngspice on the kit's models. None is extracted from a layout, and none comes from the peak-distortion model, which is not built yet. Each names the run that made it. Rows still open are listed in `signoff/pending`.

The whole transistor lane at the typical corner is summarised in the following table. The run is `signoff sim signoff/lustrel.toml lane --corner typical` (the lane bench, `benches/lane.py`), with both aggressor pairs switching, the bump networks of both dies and the forwarded clock through its own pair, clk_rx and dly_sc.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 2 Gb/s | 0 | 0 | schematic |
| Bits compared | 368 | at least 254 | schematic |
| Energy per bit | 1.61 pJ/bit | 8 (stretch 4) | schematic |
| Eye height at the slicer input, best phase | 169 mV | | schematic |
| Eye height at the sampling phase | 161 mV | | schematic |
| Eye width at the slicer input | 359 ps (0.72 UI) | | schematic |
| Sampling phase after the data crossing | 276 ps | | schematic |
| Sampling phase predicted from the block runs | 255 ps | | schematic |
| Delay code chosen from the block runs | 39 | | schematic |
| Forwarded clock at clk_rx | 174 mVpp | sized for 150 | schematic |
| TX and RX die-rail noise | 4.9 and 4.3 mVpp | | schematic |
| CPU time per simulated bit | 3.3 s | | ngspice, one thread |

The same lane bench at the other corners, each run as `signoff sim signoff/lustrel.toml lane --corner CORNER`, gives the figures in the following table. Every corner picks its own delay code from its own block runs.

| Corner | Errors / bits | Energy (pJ/bit) | Eye height, best / sampling phase (mV) | Eye width (ps) | Clock at clk_rx (mVpp) | Delay code | CPU per bit (s) |
|---|---|---|---|---|---|---|---|
| typical | 0 / 368 | 1.61 | 169 / 161 | 359 | 174 | 39 | 3.3 |
| slow | 0 / 368 | 1.33 | 153 / 145 | 374 | 157 | 6 | 2.8 |
| slow_cold | 0 / 368 | 1.34 | 160 / 151 | 366 | 164 | 8 | 3.0 |
| fast | 0 / 368 | 1.90 | 188 / 175 | 312 | 188 | 62 | 4.3 |

The corner runs shared the eight cores of the machine with four delay runs, which raises their CPU time per bit. A run of 400 bits shows no low error rate. It only shows that the 368 bits compared arrived without error, and ngspice's devices are silent in transient.

The energy of the typical run is split as given in the following table. VTERM current is charged at VDD, and the clock lane, tx_div and clk_rx are charged at one sixteenth.

| Account | Energy (pJ/bit) |
|---|---|
| ser8 | 0.18 |
| tx_drv | 0.26 |
| rx_slicer | 0.23 |
| des8 | 0.25 |
| dly_sc | 0.49 |
| VTERM of the lane | 0.11 |
| clock lane, tx_div and clk_rx, one sixteenth | 0.09 |
| Total | 1.61 |

The block benches give the figures in the following table. Each is a schematic run of `signoff sim signoff/lustrel.toml BENCH --corner CORNER` with the bench and corner named.

| Bench, corner | Figure | Value |
|---|---|---|
| delay, typical / slow / slow_cold / fast | dly_sc range, code 0 to 127 | 1544 / 2172 / 1915 / 1062 ps |
| delay, same runs | largest step at the measured carries | 12.7 / 20.8 / 16.1 / 9.0 ps |
| delay, same runs | narrowest CKO or CKOB pulse | 491 / 319 / 475 / 495 ps |
| startup, typical and slow | errored words after reset, 80 bits | 0 and 0 |
| startup, typical | ser8 and tx_div power | 0.36 and 0.95 mW |
| slicer, typical / slow_cold | clock to output | 326 / 479 ps |
| slicer, typical / slow_cold | smallest input resolved | 3 / 10 mV |
| slicer, typical | trim range and first step | ±44 mV, 2.0 mV |
| slicer, typical | CAL isolation with 100 mV on the line | isolated |
| des8, typical | errored words, 19 words | 0 |
| des8, typical | word change after the CKW falling edge | 220 to 257 ps |
| clkrx, typical / slow_cold | duty-cycle error at 150 mVpp | 0.6 / 9.8 ps |
| driver, typical / slow | eye with a 10 fF stand-in for the slicer | 173 / 155 mV |

The eye of the typical run at the slicer input is plotted in `doc/img/lane_eye.png`, and the channel loss and crosstalk in `doc/img/channel_loss.png`.

The channel figures come from the Python model (`python3 -m lustrel.channel build`). The bare 4 mm pair loses 3.00 dB at 1 GHz between 100 ohm differential ports, with 40.4 ohm and 714 fF per wire. The placed twists bring the victim's far-end crosstalk peak from 11.3 mV untwisted to 0.63 mV.

## 3 Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3.11 with `venv`, GNU make, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine. The first runs the whole transistor lane at the typical corner and prints its figures, and the second runs the tests and `signoff run` whole.

```
make lane
make test
```

Other targets are `make tables` (gm/ID and delay tables), `make channel` (channel netlists and twist positions), `make bench BENCH=delay CORNER=slow` (one bench at one corner) and `make plots`.

## 4 Files

The repository is laid out as given in the following table.

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `channel/` | channel netlists and twist positions, generated by `lustrel/channel.py` |
| `benches/` | ngspice testbenches and the lane bench script |
| `lustrel/` | channel model, eye measurement and PRBS7 checking |
| `sizing/`, `tables/` | sizing sweeps and the tables they generate |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | review table, design failures and plots |
