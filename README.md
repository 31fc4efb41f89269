# ROCPET

ROCPET is a 16 Gb/s single-ended transmit and receive slice for chiplets on a silicon interposer, pre-layout on the ASAP7 predictive FinFET kit at 0.7 V ±5% and 0 to 105 °C. The transmitter serialises a 16-bit word at 1 GHz through an RTL 16:8 stage, a transistor 8:4 and 4:2 serialiser of five-latch cells and a half-rate 2:1 serialiser with phase emphasis, and drives the pad through a segmented source-series-terminated driver. An 8 GHz clock is forwarded beside the data on its own line. The receiver terminates the line with 100 ohm to each rail, buffers the forwarded clock, samples with two half-rate StrongARM slicers against the decoupled termination midpoint and deserialises to 8 bits.

Every block of the data path is a hand-written transistor subcircuit, and PRBS7 with two aggressors crosses pads and channel in ngspice. The calibration replica and comparator are transistor blocks too. The logic (rtl/) holds the APB-style registers, the PRBS7 generator and checker, the impedance calibration, the training sequencer and the 16:8 and 8:16 stages. A real-number model in SystemVerilog (model/) stands in for the blocks and the channel, with parameters from block runs at each corner, and C training code (sw/) drives the registers over it. Verilator builds the three into one program. The lane on trained codes, the slicer offset bench, the flow, the faults and the datasheet are not built yet; signoff/pending lists each of them.

## Block diagram

```
            TX (vdd_tx, vdd_clk)                                   RX (vdd_rx)
 word[15:0] --> ser16to8 --> hw_launch --> 8:4 --> 4:2 --> 2:1 with phase --> pre-driver --> SST --pad==[ 2 mm ]==pad--+-- rx_term (100/100 ohm, vref)
 (ck1, RTL)     (ck2q, RTL)  (ck2q)        ser2_5latch     emphasis           tx_predrv      driver     coupled         |
                hw_next[7:0] hw[7:0]                       (ser2_pe,          (zpu, zpd)     tx_driver  RLGC line       +--> slicer (RCK)  --> srlatch --> des_1to2 --+
                                                            pe_detect,                                  with two        |                                            +--> des_2to4 --> rd[7:0] --> des8to16 (RTL)
                                                            pe_delay,                                   aggressors      +--> slicer (RCKB) --> srlatch --> des_1to2 --+
                                                            pe_capbank)                                                             ^                       (rck4q)
 bench phases --> tx_clkin x8 --> clk_phmux --> clk_finedly --> pre-driver --> SST ==[ clock line ]==> rx_clkbuf --> RCK, RCKB
             \--> tx_clkin (ph0, ph4) --> div2, ck_retime (ck2, ck2q, ck4, ck1)
 rzq (200 ohm) --> zq_replica --> zq_comp --> zq_cal (RTL) --> zpu, zpd        rocpet_regs (APB), prbs7, train_seq (RTL)
```

The leaf blocks are in spice/, one subcircuit a file with the reason for each size beside the device; doc/blocks.md gives their ports and the netlist rules. The levels tx_pe, tx_ser, tx_lane, rx_lane and rocpet_lane are in spice/ too. The channel is a bench model in bench/channel.sp. doc/registers.md gives the logic's ports and register map, and doc/model.md the model's equations and parameter file.

## Results

Every figure below comes from ngspice on the transistor schematics (no layout exists), with each device's fixed-seed threshold draw, unless it is marked as the model's. "Run" names the command that made the figure; `signoff sim signoff/rocpet.toml BENCH --corner C` runs the bench `BENCH` at corner `C`.

### Lane

PRBS7 with two aggressors through pads and channel, every block in transistors, hw_launch launching the half-word, the full transient as two segments of 18 half-words side by side. The codes are still chosen by the lane bench from its own block runs and short run, not trained (below). Run: `make lane CORNER=tt`; transistors, schematic.

| Figure | Limit | tt |
|---|---|---|
| bit errors / bits compared at rd | 0, ≥ 254 bits | 0 / 264 |
| latch decisions wrong / compared, pad bits wrong | 0 | 0 / 262, 0 |
| eye width at the RX pad, codes chosen by the bench | ≥ 0.60 UI at ss, trained codes | 0.963 UI |
| eye height at the RX pad, codes chosen by the bench | ≥ 80 mV at ss, trained codes | 249.8 mV |
| sampling-point margins, left / right, even and odd slicer | | 31.1 / 29.0 ps, 31.7 / 28.4 ps |
| latency, loaded ck2q edge at hw_launch to first bit at the RX latch | ≤ 1.2 ns at ss | 0.850 ns |
| hw_launch clock-to-output in the lane | | 17.7 ps |
| energy, vdd_tx + vdd_clk + vdd_rx | ≤ 1.6 pJ/bit at tt | 0.573 pJ/bit |
| of which vdd_tx / vdd_clk / vdd_rx | | 0.108 / 0.136 / 0.329 pJ/bit |
| aggressor supply (not counted) | | 0.488 pJ/bit |
| codes zpu, zpd, pe1, pe2, pe3, phsel, fine | | 32, 32, 1, 0, 0, 6, 4 |
| wall time, short run and each segment (ngspice CPU) | | 13.1 min (10.7), 32.1 min (30.9) |

The sign-off of .ci/run on a clean clone (`signoff run signoff/rocpet.toml` at commit a8c141e) ran the lane at every corner, choosing its codes again in each run:

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| bit errors / bits compared | 0 / 264 | 0 / 280 | 0 / 266 | 0 / 266 |
| pad bit errors, missing crossings | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| eye width / height, codes chosen by the bench | 0.955 UI / 249.7 mV | 0.913 UI / 237.3 mV | 0.968 UI / 255.6 mV | 0.902 UI / 237.1 mV |
| latency | 0.850 ns | 0.867 ns | 0.838 ns | 0.872 ns |
| energy | 0.581 pJ/bit | 0.497 pJ/bit | 0.703 pJ/bit | 0.518 pJ/bit |
| codes zpu, zpd, pe1, phsel, fine | 32, 32, 2, 6, 4 | 55, 52, 2, 4, 5 | 17, 18, 2, 3, 5 | 55, 52, 3, 1, 0 |
| wall time of the run | 48.4 min | 45.4 min | 48.3 min | 45.2 min |

Until the lane runs at trained codes, it chooses its codes itself: the impedance code nearest 50 ohm from a driver sweep, the forwarded-clock phase from the sampling phase of a short run of the lane deck and the clock-path delay table, and the emphasis codes from the data-dependent jitter of that short run and the tap table. The rows eye_width and eye_height ask for trained codes, so the lane prints this eye under other names and both rows stand in signoff/pending. doc/lane_cost.md gives the lane's run structure and cost.

### Calibration and training

The train bench measures the blocks at its corner side by side, writes the model's parameter file, runs calibration and training on the model (RTL, C and model in one Verilator program), and measures tx_driver at the calibrated codes and at the reset code. Run: `make params CORNER=C`, which is `signoff sim signoff/rocpet.toml train --corner C` and copies the parameter file to model/params/C.txt.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| tap-1 shift at full code | ≥ 5 ps | 7.06 ps | 6.24 ps | 7.38 ps | schematic |
| tap-1 largest code step, monotonic | ≤ 1 ps | 0.53 ps, yes | 0.54 ps, yes | 0.53 ps, yes | schematic |
| tap-2 / tap-3 shift at full code | ≥ 3 ps | 5.06 / 5.23 ps | 6.03 / 6.36 ps | 4.46 / 4.65 ps | schematic |
| pull-up / pull-down impedance at the calibrated codes | 45 to 55 ohm | 49.95 / 50.01 ohm | 50.88 / 51.15 ohm | 49.79 / 50.57 ohm | schematic at the model's codes |
| calibrated codes zpu / zpd | | 32 / 32 | 53 / 50 | 17 / 17 | model |
| impedance at the reset code 32, pull-up / pull-down | reported | 49.95 / 50.01 ohm | 64.24 / 62.66 ohm | 40.47 / 41.08 ohm | schematic |
| fine-delay range | ≥ 15.6 ps | 24.29 ps | 34.80 ps | 17.64 ps | schematic |
| channel loss at 8 GHz, 50 ohm ports | ≥ 3.0 dB at tt | 3.05 dB | 3.41 dB | 2.70 dB | channel model |
| reset to link-up | ≤ 200 µs | 23.8 µs | 25.8 µs | 26.1 µs | model |
| horizontal margin at 1e-12, 0.3 ps rms jitter on data and clock | ≥ 0.25 UI (stretch) | 0.851 UI | 0.838 UI | 0.873 UI | model estimate |
| trained pe1, pe2, pe3, phsel, fine | | 0, 0, 0, 2, 2 | 4, 0, 0, 3, 5 | 0, 0, 0, 3, 4 | model |
| slicer offset of the lane's draw | | 8.70 mV | 9.32 mV | 8.41 mV | schematic, one draw |

The horizontal margin is an estimate from one PRBS7 period of the model's eye with 0.3 ps rms random jitter on data and on the clock, added in quadrature, and no voltage noise; ngspice's devices are silent in transient. The wall time of one train run was about 5 minutes.

`make train` runs the program at the committed tt parameter file and prints the codes, the link-up time (23.844 µs) and the path of the training-trace PNG. `make train CASE=rref_open` ends in cal_timeout with cal_done clear after 51.4 µs of simulated time and a non-zero exit.

### Logic

Run: `signoff sim signoff/rocpet.toml logic --corner tt`, RTL with the C training on the model at the tt, ss and ff parameter files, and the Icarus reset test.

| Case | Points | Failed checks |
|---|---|---|
| calibration within one code of the model's ideal, comparator offsets −4 to +4 sigma in one-code steps | 31 | 0 |
| open reference ends in cal_timeout | 3 | 0 |
| training within one fine step of the eye centre, eye moved to 16 positions across one UI | 48 | 0 |
| emphasis search within half a fine step plus one code of a known tap-1 shift | 9 | 0 |
| bad APB address and read-only write answer PSLVERR and change nothing; injected errors counted exactly; reset in the middle of training | 3 | 0 |
| outputs unknown after reset (Icarus) | | 0 |

The emphasis case also prints whether training picks exactly the tap-1 code nearest the known shift; it did not at 9 of 9 points, and signoff/pending lists that as a miss. `make rtl` lints the logic with Verilator and reads and synthesises it with Yosys (read_slang), and `make rtl-test` runs the RTL's own unit benches in Icarus.

### Blocks

| Figure | Bench | Target | tt | ss | ff |
|---|---|---|---|---|---|
| hw_launch setup / hold of hw_next | hwlaunch | fit in half of 500 ps | 10.5 / 5.1 ps | 12.7 / 6.1 ps | 7.2 / 5.1 ps |
| hw_launch clock-to-output | hwlaunch | ≤ 60 ps at ss | 17.8 ps | 24.4 ps | 13.9 ps |
| replica tracking of tx_driver, worst code | zq | ≤ 2% | 0.20% | 0.29% | 0.14% |
| zq_comp offset sigma over 16 draws | zq | ≤ 3 mV | 2.18 mV | 2.28 mV | 2.14 mV |
| replica and comparator current when off | zq | ≤ 2 µA | 61 nA | 944 nA | 25 nA |

Runs: `signoff sim signoff/rocpet.toml hwlaunch --corner C` and `zq --corner C`, transistors, schematic. The hand-off, serialiser and deserialiser benches run short decks in the sign-off and their long sweeps through `make sweeps CORNER=C`; doc/sweeps.md records both, with every figure and the run that made it.

Figures not met, or not measured yet, are in signoff/pending, which CI prints. doc/bringup.md records each lane run of the bring-up, doc/failures.md each design failure with its cause and fix, and doc/design_review.rst the findings of the reviews and the run that covers each.

## Set-up and use

```
make lane CORNER=ss        # the lane once at one corner: PRBS7 with two aggressors, bit errors, bits, eye at the RX pad, latency, energy
make blocks CORNER=ss      # driver, emphasis steps (serpe sweeps), clock path, hand-off and deserialiser short decks, channel
make build                 # lint and read the logic, build model, RTL and C training into build/rocpet_model
make train                 # training on the model at the committed tt parameters (CORNER=ss or ff for theirs)
make train CASE=rref_open  # calibration with the reference open, which must time out
make wireload              # the lane at ss with wscale 1 and 2
make sweeps CORNER=ss      # the long sweeps of the hand-off, serialiser and deserialiser benches
make params CORNER=ss      # the train bench at one corner, writing model/params/ss.txt
make test                  # the pytest cases and the quick decks (channel and driver at tt)
```

Every target sets up the Python environment (.venv, from requirements.txt) on a fresh clone. `make flow` and `make datasheet` report that their parts are not built yet and fail. The lane prints progress lines to its log (which deck, simulated time reached, wall time) every two minutes.

The project needs `signoff`, its sign-off command, installed on the path, together with ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog and the ASAP7 kit under `PDK_ROOT`. `signoff run signoff/rocpet.toml` runs every check; its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `.ci/run` installs what it uses, builds the program, runs `make test`, then the whole sign-off, and prints the wall time of every bench run.

### Sign-off runs and their cost

CPU time of one run of each bench, measured with `signoff sim` on a machine shared with other runs; the sign-off starts one bench run a core.

| Bench | Corners in the sign-off | CPU a run | Plan's budget |
|---|---|---|---|
| lane | tt, ss, ff, ss at wscale 2 | 79 min at tt | 65 min |
| train | tt, ss, ff | 12.2 to 13.4 min | 12 min |
| handoff, serpe, des (short decks) | ss, ff | 30.6 min for all six | 30 min |
| zq | tt, ss, ff | 3.1 min | |
| hwlaunch | tt, ss, ff | 1.7 to 2.1 min | |
| logic | no corners | 0.6 min | 5 min |
| driver, clkpath, channel | tt, ss, ff | a few min each | |

The lane dominates. In the run of .ci/run on a clean clone the four lane runs took 45.2 to 48.4 min, the train runs 11.9 to 12.5 min and the whole of .ci/run 3,102 s (51.7 min) on 8 cores, against the aim of 30 minutes (signoff/pending, ci_time).

## Layout of the repository

- spice/: leaf blocks and levels
- bench/: the channel model and the bench models of the bring-up (bench/behavioural/)
- rtl/: the logic in SystemVerilog
- model/: the real-number model and its parameter files (model/params/, written by `make params`)
- sw/: the C training code
- tb/: the Verilator harness, the bench cases and the Icarus reset test
- rocpet/: the lane bench (rocpet/lane.py), block benches (rocpet/benches/) and the measurement code
- tests/: pytest cases of the measurement code, with their inputs in tests/cases/
- signoff/: the sign-off configuration, the locked limits and the pending list
- doc/: block rules, registers, model, lane cost, sweeps, bring-up log, design review, failures, plots
