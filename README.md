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

Each figure comes from ngspice on the transistor schematics, with every device's fixed-seed threshold draw, unless the row says model. No layout exists. The runs are the bench runs of the clean-clone sign-off (`signoff run signoff/rocpet.toml` in .ci/run) at commit 0e7103f. The lane and train figures will move slightly with the bench stimulus of this commit (sources in place of the kit buffers and aggressor drivers, doc/lane_cost.md), and the earlier results with their history are in doc/bringup.md.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| bit errors / bits compared at rd, PRBS7, two aggressors | 0 | 0 / 266 | 0 / 280 | 0 / 266 | lane |
| the same with doubled wire loads | 0 at ss (stretch) | | 0 / 280 | | lane, wscale 2 |
| eye width / height at the RX pad, trained codes | ≥ 0.60 UI / ≥ 80 mV at ss | 0.953 UI / 255.7 mV | 0.915 UI / 239.3 mV | 0.970 UI / 256.2 mV | lane |
| model against transistors, eye width / height | ≤ 20 % | 1.0 / 14.0 % | 1.6 / 14.9 % | 0.1 / 10.5 % | lane and model |
| latency, ck2q edge at hw_launch to first bit at the RX latch | ≤ 1.2 ns at ss | 0.844 ns | 0.858 ns | 0.835 ns | lane |
| energy, vdd_tx + vdd_clk + vdd_rx, forwarded clock included | ≤ 1.6 pJ/bit at tt | 0.581 pJ/bit | 0.493 pJ/bit | 0.702 pJ/bit | lane |
| tap-1 shift at full code, largest step, monotonic | ≥ 5 ps, ≤ 1 ps | 7.08 / 0.53 ps, yes | 6.24 / 0.54 ps, yes | 7.39 / 0.53 ps, yes | train |
| tap-2 / tap-3 shift at full code | ≥ 3 ps each | 4.80 / 4.94 ps | 5.80 / 6.12 ps | 4.21 / 4.41 ps | train |
| pull-up / pull-down impedance at the calibrated codes | 50 ohm ±10% | 49.95 / 50.01 ohm | 50.88 / 51.15 ohm | 49.79 / 50.57 ohm | train |
| the same at the reset code 32 (untrimmed) | reported | 49.95 / 50.01 ohm | 64.24 / 62.66 ohm | 40.47 / 41.08 ohm | train |
| slicer input-referred offset sigma, 100 draws | ≤ 9 mV | 5.947 mV | 5.976 mV | 5.952 mV | offset |
| reset to link-up, C training (model) | ≤ 200 µs | 24.6 µs | 40.3 µs | 26.9 µs | lane |
| horizontal margin at 1e-12, 0.3 ps rms jitter on data and clock (model estimate) | ≥ 0.25 UI (stretch) | 0.851 UI | 0.838 UI | 0.873 UI | train |
| logic bench failures, reset test unknowns (model and logic) | 0 | 0, 0 | | | logic |
| worst setup / hold slack of the routed logic, slow and fast libraries, 5% derate | ≥ 0 | | 10.74 / 30.04 ps (slow) | 143.82 / 20.08 ps (fast) | flow |
| planted faults caught | 4 of 4 | 4 of 4 | | | faults check |

The horizontal margin is the model's estimate from one PRBS7 period of its eye with 0.3 ps rms random jitter on data and on the clock, added in quadrature, and no voltage noise. ngspice's devices are silent in transient, so the bit counts of the lane prove no low error rate. One row is not met: at code 0 the tap-1 example edge sits −0.72 ps from an edge after a run at ss, against ±0.5 ps (pe_tap1_code0, an own row, in signoff/pending with its three recorded attempts). The datasheet (doc/datasheet.md, written by `make datasheet` from the last sign-off) gives every figure at every corner.

## Quick start

The project needs `signoff`, its sign-off command, on the path, with ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts under `FLOW_HOME`, and the ASAP7 kit under `PDK_ROOT`. Two commands set up a fresh clone:

```
make setup                 # Python environment in .venv from requirements.txt
make build                 # lint the logic, build model, logic and C into build/rocpet_model
make test                  # pytest cases and the quick channel and driver decks
make lane CORNER=ss        # the transistor lane once at ss
```

MAKE_TEST_FIGURE `make lane CORNER=ss` in a fresh clone of commit 5a37682 took 24.9 min of wall time and 53.5 CPU-min on this 8-core machine with nothing else running, with up to four ngspice runs at once (the model's block decks beside the 32-bit run) and then two (the segments). It ended with 0 errors in 280 bits, an eye of 0.910 UI and 236.8 mV and a latency of 0.858 ns (transistors, schematic).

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

COST_TABLE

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
