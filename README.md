# ROCPET

ROCPET is a 16 Gb/s single-ended transmit and receive lane for chiplets on a silicon interposer, for an accelerator's die-to-die port where latency matters most. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5% and 0 to 105 °C. The transmitter serialises a 16-bit word at 1 GHz through an RTL 16:8 stage and a transistor 8:4, 4:2 and 2:1 tree, and its last half-rate stage moves each edge by phase emphasis to cancel the channel's data-dependent jitter. A segmented source-series-terminated driver, calibrated against an external 200 ohm resistor, drives a 2 mm coupled interposer trace. An 8 GHz clock is forwarded beside the data. The receiver terminates the line with 100 ohm to each rail, samples it with two half-rate StrongARM slicers against the termination midpoint and deserialises to 8 bits, with no CDR and no FIFO.

Every block is a hand-written transistor subcircuit (spice/), and the lane bench carries PRBS7 with two aggressors through pads and channel in ngspice with every block of the data path in transistors. The logic (rtl/) holds the APB-style registers, the PRBS7 generator and checker, the impedance calibration and the training sequencer. A real-number model in SystemVerilog (model/) with parameters from block runs at each corner, the logic and the C training code (sw/) build into one Verilator program, and the codes that training finds there are the codes that the transistor lane runs at.

```
        TRANSMIT DIE (vdd_tx, vdd_clk)                        RECEIVE DIE (vdd_rx)

 word[15:0], 1 GHz            bench phases ph[7:0], 8 GHz
        |                            |
  ser16to8 (RTL)               tx_clkin x8 ----------------+
        | hw_next[7:0]               | ph0, ph4            |
  hw_launch (ck2q)             div2, ck_retime             |
        | hw[7:0]              (ck4, ck2, ck2q, ck1)       |
  ser2_5latch 8:4, 4:2               |               clk_phmux 8:1
        |                            |               clk_finedly 3-bit
  ser2_pe 2:1, phase emphasis <------+                     |
  (pe_detect, pe_delay, pe_capbank)                  tx_predrv, tx_driver
        |                                                  |
  tx_predrv, tx_driver (SST)                               |
        | pad 150 fF                                       | pad 150 fF
 ===== aggressor | data | aggressor, 2 mm =====   ===== clock line, 2 mm =====
        | pad 150 fF                                       | pad 150 fF
  rx_term 100/100 ohm, vref                          rx_term, rx_clkbuf
        |                                                  | RCK, RCKB
  slicer x2 (RCK, RCKB), srlatch x2 <----------------------+
        |                                            div2, ck_retime (rck4q, rck2)
  des_1to2, des_2to4 -> rd[7:0] -> des8to16 (RTL) -> word[15:0]

 rzq 200 ohm -> zq_replica -> zq_comp -> zq_cal (RTL) -> zpu, zpd
 rocpet_regs (APB), prbs7, train_seq (RTL), C training over the registers
```

## Results

Each figure comes from ngspice on the transistor schematics, with every device's fixed-seed threshold draw, unless the row says model. No layout exists. The runs are the bench runs of the clean-clone sign-off of commit 55858b2 (`signoff run signoff/rocpet.toml` in .ci/run), and the earlier results with their history are in doc/bringup.md.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| bit errors / bits compared at rd, PRBS7, two aggressors | 0 | 0 / 266 | 0 / 280 | 0 / 274 | lane |
| the same with doubled wire loads | 0 at ss (stretch) | | 0 / 280 | | lane, wscale 2 |
| eye width / height at the RX pad, trained codes | ≥ 0.60 UI / ≥ 80 mV at ss | 0.944 UI / 251.9 mV | 0.910 UI / 236.8 mV | 0.971 UI / 253.2 mV | lane |
| model against transistors, eye width / height | ≤ 20 % | 0.3 / 12.5 % | 2.0 / 14.0 % | 0.5 / 11.5 % | lane and model |
| latency, ck2q edge at hw_launch to first bit at the RX latch | ≤ 1.2 ns at ss | 0.844 ns | 0.858 ns | 0.833 ns | lane |
| energy, vdd_tx + vdd_clk + vdd_rx, forwarded clock included | ≤ 1.6 pJ/bit at tt | 0.581 pJ/bit | 0.495 pJ/bit | 0.702 pJ/bit | lane |
| crossing spread at the RX pad over the same bits, code 0 / trained codes | lower where a tap is trained | 1.81 / 2.12 ps (missed) | 2.93 / 2.19 ps | 1.86 / 0.76 ps | lane |
| tap-1 shift at full code, largest step, monotonic | ≥ 5 ps, ≤ 1 ps | 7.08 / 0.53 ps, yes | 6.27 / 0.54 ps, yes | 7.38 / 0.52 ps, yes | train |
| tap-2 / tap-3 shift at full code | ≥ 3 ps each | 4.80 / 4.94 ps | 5.80 / 6.17 ps | 4.21 / 4.39 ps | train |
| pull-up / pull-down impedance at the codes calibrated at the same corner | 50 ohm ±10% | 49.95 / 50.01 ohm | 50.87 / 51.15 ohm | 49.79 / 50.57 ohm | train |
| the same at the reset code 32 (untrimmed) | reported | 49.95 / 50.01 ohm | 64.24 / 62.66 ohm | 40.47 / 41.08 ohm | train |
| slicer input-referred offset sigma, 100 draws | ≤ 9 mV | 5.946 mV | 5.975 mV | 5.951 mV | offset |
| reset to link-up, C training (model) | ≤ 200 µs | 24.6 µs | 26.5 µs | 26.9 µs | train |
| horizontal margin at 1e-12, 0.3 ps rms jitter on data and clock (model estimate) | ≥ 0.25 UI (stretch) | 0.860 UI | 0.829 UI | 0.881 UI | train |
| logic bench failures, reset test unknowns (model and logic) | 0 | 0, 0 | | | logic |
| worst setup / hold slack of the routed logic, 5% derate | ≥ 0 | | 8.76 / 26.79 ps (slow library) | 143.04 / 21.87 ps (fast library) | flow |
| planted faults caught | 4 of 4 | 4 of 4 | | | faults check |

The horizontal margin is the model's estimate from one PRBS7 period of its eye with 0.3 ps rms random jitter on data and on the clock, added in quadrature, and no voltage noise. ngspice's devices are silent in transient, so the bit counts of the lane prove no low error rate. Two rows are not met. At tt training on the model picked tap 2 at code 1, which widened the crossing spread on the transistors (emphasis_pays, an own row), and at code 0 the tap-1 example edge sits −0.72 ps from an edge after a run at ss against ±0.5 ps (pe_tap1_code0, with its three recorded attempts). Both are in signoff/pending with their causes. The impedance codes hold from one calibration to the next and do not follow temperature or supply, so the calibrated impedance holds only at the supply and temperature of the last calibration, which is repeated after either has moved (Registers and logic ports, section Calibration). The datasheet (doc/datasheet.md, written by `make datasheet` from the last sign-off) gives every figure at every corner.

## Quick start

The project needs `signoff`, its sign-off command, on the path, with ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts under `FLOW_HOME`, and the ASAP7 kit under `PDK_ROOT`. Two commands set up a fresh clone:

```
make setup                 # Python environment in .venv from requirements.txt
make build                 # lint the logic, build model, logic and C into build/rocpet_model
make test                  # pytest cases and the quick channel and driver decks
make lane CORNER=ss        # the transistor lane once at ss
```

`make test` takes about 3 minutes after the build (181 s of wall time and 3.0 CPU-min in .ci/run), most of it in the driver's quick deck, and about 4 minutes on a fresh clone with its set-up and build. `make lane CORNER=ss` in a fresh clone of commit 5a37682 took 24.9 min of wall time and 53.5 CPU-min on this 8-core machine with nothing else running, with up to four ngspice runs at once (the model's block decks beside the 32-bit run) and then two (the segments). It ended with 0 errors in 280 bits, an eye of 0.910 UI and 236.8 mV and a latency of 0.858 ns (transistors, schematic).

Every target that needs the model program builds it when a source is newer, and CORNER and CASE are checked against the sign-off's corners and the program's cases before anything runs. `make lane` prints the path of its log when it starts, the bench's progress lines while it runs (every two minutes, one line for each deck), and every figure that it measured at the end. Each corner has its own run folder (build/lane/CORNER), so two corners can run at once from one clone.

`signoff run signoff/rocpet.toml` (`make signoff`) runs every check. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one list of what is not met or not built yet, which CI prints. `.ci/run` installs what it uses, builds, runs `make test`, then the whole sign-off with its four planted faults, and writes the datasheet from that sign-off. It prints the wall time and the CPU time of each step and of the whole run, and the wall and CPU time of every bench run.

## Other targets

```
make blocks CORNER=ss      # every block bench once at one corner
make train                 # training on the model at the committed tt parameters
make train CASE=rref_open  # calibration with the reference open, which must time out
make params CORNER=ss      # the train bench at one corner, writing model/params/ss.txt
make wireload              # short benches and the lane at ss, wscale 1 and 2
make split CORNER=ss       # the lane with the dies at opposite supply ends
make sweeps CORNER=ss      # long sweeps of the hand-off, serialiser and deserialiser
make flow                  # the logic through the stock OpenROAD flow, slow and fast corners
make flow-plot             # the routed logic of the last make flow as doc/plots/flow_routed.png
make signoff               # the whole sign-off, as CI runs it
make datasheet             # doc/datasheet.md and its plots from the last sign-off
make bundle                # sixteen lanes on the model sharing one forwarded clock
```

`make datasheet` and the energy of `make bundle` read the run folder of the last sign-off (build/signoff/rocpet), so on a fresh clone they need `make signoff` first, and they stop with a message when it is missing. `make flow-plot` also needs the klayout Python module of `$PYTHON_EXE`.

## Sign-off runs and their cost

The sign-off must fit 240 CPU-min, so that CI ends within its 120 minutes on a 2-core machine; it does not yet (signoff/pending, ci_cpu). .ci/run prints the wall and CPU time of each step and of the whole run, and the wall and CPU time of every bench run, from the bench's own `cpu_total_s` (user and system time of the bench and every process it waited for). The table gives the clean-clone run of commit 55858b2 on this 8-core machine, where the sign-off starts one bench run a core and the lane and train benches start several ngspice runs each, so the cores ran at a load of 8 to 22 and every CPU figure carries that load. The budgets are the architecture's (Sign-off runs and their cost). doc/lane_cost.md and doc/bench_cost.md give what each bench's stimulus costs and what was cut.

| Step or bench | Runs | CPU a run | Wall a run | Budget, CPU a run |
|---|---|---|---|---|
| lane | tt, ss, ff, ss at wscale 2 | 56.1, 52.7, 60.4, 51.6 min | 46.3, 43.9, 48.1, 42.2 min | 40 min |
| train | tt, ss, ff | 11.4, 11.1, 14.2 min | 12.4 to 14.5 min | 8 min |
| handoff, serpe, des | ss, ff | 6.6 / 7.0, 3.3 / 3.5, 2.2 / 2.5 min (25.1 in all) | 3.2 to 13.2 min | 20 min for all six |
| zq, hwlaunch, petaps | zq tt, ss, ff; hwlaunch ss, ff; petaps tt | 2.2 to 2.6, 0.9, 4.0 min (13.2 in all) | 1.6 to 6.2 min | 12 min in all |
| offset | tt, ss, ff | 1.5, 1.4, 1.2 min | 2.0 to 2.3 min | 2 min |
| logic | no corners | 1.1 min | 1.0 min | 1 min |
| flow | no corners | 47.7 min (27.8 in the run of commit 0e7103f) | 27.8 min | 28 min |
| faults check | tt, four faults | about 5 min (172 s of wall time) | | 8 min |
| set-up, build, make test | | 0.6, 0.8, 3.0 min | 38, 38, 181 s | 6 min |
| whole of .ci/run | | 363.6 CPU-min to the end of the sign-off (383.8 with the datasheet in the run of commit 3f38dc8) | 55 min (58.8) | 240 min |

Against the clean-clone run of commit 0e7103f (about 400 CPU-min by the benches' figures, 529 CPU-min of user and system time), the lane runs fell from 63 to 70 to 52 to 60 CPU-min and from 46 to 50 to 42 to 48 min of wall time, and the short benches by a third to a half, while the flow's CPU rose by 20 to 25 min beside the lane runs, for a routed result with the same slacks. OpenMP threads set to wait passively did not change that (52.8 CPU-min in the clean-clone run of commit 3f38dc8), so the setting was taken out again, and the cause is not known yet. Each lane run is 5 to 6 CPU-min of 32-bit run, two 12.1 ns segments of 17 to 19 CPU-min and about 13 CPU-min of the model's block decks: at the 1 ps maximum step each time point of the lane deck costs about 94 ms of CPU for its 1,900 BSIM-CMG devices, and each segment spends about 2.6 of its 12.1 ns on its own power-up and latency. That is the rest of the gap to 240 CPU-min. The clean-clone run of commit 1b8a853, with no bench changed since 3f38dc8, took 189.1 CPU-min and 27.5 min of wall time on the same machine, about half of the figures above, for reasons not known yet.

## Documents

- doc/blocks.md: block ports and netlist rules
- doc/registers.md: logic ports, register map and training sequence
- doc/model.md: the model's equations and parameter file
- doc/lane_cost.md: the lane bench's steps, stimulus and cost
- doc/bench_cost.md: the bench sources of the other benches and what they cost
- doc/datasheet.md: every figure at every corner, from the last sign-off
- doc/flow.md, doc/bundle.md, doc/sweeps.md, doc/wireload.md, doc/crossed_corners.md: the flow of the logic, the sixteen-lane bundle on the model, the long sweeps, doubled wire loads and split supplies
- doc/bringup.md: the lane's bring-up and the results of earlier sign-offs
- doc/design_review.rst: the findings of the design reviews and the run that covers each
- doc/failures.md: each design failure with its cause, fix and the run that showed it

## Layout of the repository

- spice/: leaf blocks and levels
- bench/: the channel model and the bench models of the bring-up (bench/behavioural/)
- rtl/: the logic in SystemVerilog
- flow/: the OpenROAD flow of the logic (configuration, constraints, run and report scripts)
- model/: the real-number model and its parameter files (model/params/, written by `make params`)
- sw/: the C training code
- tb/: the Verilator harness, the bench cases and the Icarus reset test
- rocpet/: the lane bench (rocpet/lane.py), block benches (rocpet/benches/) and the measurement code
- tests/: pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/
- signoff/: the sign-off configuration, the locked limits and the pending list
- doc/: datasheet, block rules, registers, model, flow, bundle, lane bench and cost, sweeps, doubled wire loads, crossed corners, bring-up log, design review, failures, plots
