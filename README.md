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

Every figure below comes from ngspice on the transistor schematics (no layout exists), with each device's fixed-seed threshold draw. "Run" names the command that made the figure; `signoff sim signoff/rocpet.toml BENCH --corner C` runs the bench `BENCH` at corner `C`.

Lane, PRBS7 with two aggressors through pads and channel, every block in transistors, codes chosen by the lane bench (below). Run: `signoff sim signoff/rocpet.toml lane --corner C`, 36 half-words; transistors, schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors / bits compared at rd | 0, ≥ 254 bits | 0 / 277 | 0 / 277 | 0 / 276 |
| eye width at the RX pad | ≥ 0.60 UI at ss | 0.969 UI | 0.926 UI | 0.986 UI |
| eye height at the RX pad | ≥ 80 mV at ss | 250.5 mV | 244.6 mV | 255.5 mV |
| sampling-point margins, left / right (even slicer) | | 27.2 / 33.3 ps | 27.0 / 30.9 ps | 29.4 / 32.2 ps |
| latency, ck2q launch edge to first bit at the RX latch | ≤ 1.2 ns at ss | 0.851 ns | 0.872 ns | 0.841 ns |
| energy, vdd_tx + vdd_clk + vdd_rx | ≤ 1.6 pJ/bit at tt | 0.570 pJ/bit | 0.488 pJ/bit | 0.692 pJ/bit |
| of which vdd_tx / vdd_clk / vdd_rx | | 0.109 / 0.133 / 0.329 | 0.100 / 0.126 / 0.261 | 0.121 / 0.144 / 0.427 |
| aggressor supply (not counted) | | 0.486 pJ/bit | 0.408 pJ/bit | 0.596 pJ/bit |
| codes zpu, zpd, pe1, pe2, pe3, phsel, fine | | 32, 32, 2, 0, 0, 2, 3 | 55, 52, 3, 0, 0, 0, 4 | 17, 18, 1, 0, 0, 7, 5 |

The same figures were printed by the lane runs of `signoff run signoff/rocpet.toml` in one run of .ci/run on a clean clone (SIGNOFF OPEN, 20 of 44 items met, 131 min for the slowest lane run). That run also met the stretch row with doubled wire loads at ss: 0 errors in 285 bits, eye 0.921 UI and 243.7 mV (transistors, schematic). doc/plots/eye_tt.png is the tt eye, written by rocpet/lane.py.

Blocks, transistors, schematic. Run: `signoff sim signoff/rocpet.toml BENCH --corner C`.

| Figure | Bench | Target | tt | ss | ff |
|---|---|---|---|---|---|
| driver impedance, code nearest 50 ohm, pull-up / pull-down | driver | 50 ohm ±10% | 49.95 / 50.01 ohm | 49.89 / 50.13 ohm | 49.79 / 49.80 ohm |
| tap-1 shift at full code, smallest over example edges | serpe | ≥ 5 ps | 7.07 ps | 6.14 ps | 7.38 ps |
| tap-1 largest code step, monotonic | serpe | ≤ 1 ps | 0.52 ps, yes | 0.50 ps, yes | 0.53 ps, yes |
| tap-2 / tap-3 shift at full code | serpe | ≥ 3 ps | 5.11 / 5.11 ps | 6.23 / 6.22 ps | 4.49 / 4.48 ps |
| edge after a run, code 0 to full code | serpe | about 0 | 0.28 ps | 0.37 ps | 0.14 ps |
| tap-1 example edge at code 0 against an edge after a run | serpe | within 0.5 ps | -0.26 ps | -0.53 ps (open) | -0.13 ps |
| smallest gap between the sampling clocks, runts | serpe | ≥ 0, 0 | 5.48 ps, 0 | 3.30 ps, 0 | 5.03 ps, 0 |
| hand-off setup slack 8:4 / 4:2 / 2:1 | handoff | ≥ 0 at ss | 67.9 / 67.0 / 76.4 ps | 48.1 / 46.8 / 61.0 ps | 83.1 / 77.7 / 85.5 ps |
| hand-off hold slack 8:4 / 4:2 / 2:1 | handoff | ≥ 0 at ff | 422.9 / 173.3 / 31.9 ps | 441.0 / 190.3 / 42.6 ps | 409.6 / 163.2 / 26.2 ps |
| deserialiser bit errors, 20 mV and 250 mV slicer inputs | des | 0 | 0 / 84, 0 / 60 | 0 / 84, 0 / 60 | 0 / 86, 0 / 58 |
| slicer clock-to-output at 20 mV | des | resolves in 40 ps at ss | 13.4 ps | 16.9 ps | 10.6 ps |
| channel loss at 8 GHz, 50 ohm ports | channel | 3 dB at tt | 3.05 dB | 3.41 dB | 2.70 dB |

The driver codes at ss and ff are those the lane bench chose at its corner. The channel row is the bench model in bench/channel.sp, not transistors; its ss and ff figures are from the runs made when the bench was committed. The fine-delay range of clk_finedly (`clkpath` bench) was 24.3, 34.8 and 17.7 ps at tt, ss and ff when the block was committed. The slicer offset has no bench yet (signoff/pending).

Figures not met, or not measured yet, are in signoff/pending, which CI prints. doc/bringup.md records each lane run of the bring-up, doc/failures.md each design failure with its cause and fix, and doc/design_review.rst the findings of the plan's review and the run that covers each.

Until the calibration logic, the model and the training code exist, the lane bench chooses its codes itself from transistor runs at its corner: the impedance code nearest 50 ohm from a driver sweep, the forwarded-clock phase from the sampling phase that a short run of the lane deck shows and a table of clock-path delays, and the emphasis codes from the data-dependent jitter of that short run and the edge shift of each code in a ser2_pe run. These are not trained codes.

## Set-up and use

```
make lane CORNER=tt   # the lane bench through signoff sim: PRBS7 with two aggressors, bit errors, bits, eye at the RX pad, latency, energy
make test             # the pytest cases of the measurement code and the quick decks (channel and driver at tt)
```

Both set up the Python environment (.venv, from requirements.txt) on a fresh clone. `make blocks CORNER=ss` runs the block benches; `make plots` redraws the channel loss plot. `make train`, `make flow` and `make datasheet` report that their parts are not built yet and fail.

The project needs `signoff`, its sign-off command, installed on the path, together with ngspice 45 and the ASAP7 kit under `PDK_ROOT`. `signoff run signoff/rocpet.toml` runs every check; its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `.ci/run` installs what it uses, runs `make test`, then the whole sign-off, and prints the wall time of every bench run.

## Layout of the repository

- spice/: leaf blocks and levels
- bench/: the channel model and the bench models of the bring-up (bench/behavioural/)
- rocpet/: the lane bench (rocpet/lane.py), block benches (rocpet/benches/) and the measurement code
- tests/: pytest cases of the measurement code
- signoff/: the sign-off configuration, the locked limits and the pending list
- doc/: block rules, bring-up log, design review, failures, plots
