# Lane bring-up

The lane was first closed with bench models of the blocks (bench/behavioural/), then each block or level was swapped for its transistor netlist and the lane was run again at tt. Every run below is `python -m rocpet.lane` at tt on the lane deck, with 20 half-words unless noted, and the codes fixed by hand while the block runs that choose them did not yet exist.

| Step | Transistor blocks | Bench models | bit_errors / bits | eye width, height | latency | Notes |
|---|---|---|---|---|---|---|
| 0 | tx_clkin | every other block | 0 / 146 | 0.877 UI, 250 mV | 0.573 ns | codes zpu = zpd = 32, phsel = 2; the bench models draw no supply current of their own, so energy is not meaningful here |
| 1 | tx_clkin, tx_predrv, tx_driver | every other block | 0 / 146 | 0.854 UI, 252 mV | 0.597 ns | same codes; 31 min of CPU for the short and full runs |
| 2 | every block | none | 0 / 149 | 0.971 UI, 251 mV | 0.843 ns | first versions of every block, taken together because they landed within the same hour and a run costs 40 min; the lane now powers up from zero (uic) because the operating point of the whole deck failed; energy 0.569 pJ/bit |
| 3 | every block | none | 0 / 277 | 0.969 UI, 250.5 mV | 0.851 ns | 36 half-words; codes chosen by the lane bench from block runs at the corner (zpu = zpd = 32, pe1 = 2, pe2 = pe3 = 0, phsel = 2, fine = 3); energy 0.570 pJ/bit (vdd_tx 0.109, vdd_clk 0.133, vdd_rx 0.329) and 0.486 pJ/bit on the aggressor supply; 100 min of wall time with up to ten ngspice runs sharing the 8 cores, 65 min of it the full run; the run stopped on the latch comparison (doc/failures.md, latch decisions read on a start-up edge) and its waveforms were read again with the fixed code |

The run of step 3 is `signoff sim signoff/rocpet.toml lane --corner tt` on the transistor schematics. The same bench at ss (`--corner ss`) gave 0 / 277, 0.926 UI, 244.6 mV, 0.872 ns and 0.488 pJ/bit with codes zpu = 55, zpd = 52, pe1 = 3, pe2 = pe3 = 0, phsel = 0, fine = 4. The run at ss with doubled wire loads was stopped to free cores and gave no figure there; the run of .ci/run on a clean clone gave 0 / 285, 0.921 UI and 243.7 mV for it, and repeated the tt, ss and ff figures above. doc/plots/eye_tt.png is the eye of step 3, written by rocpet/lane.py (rocpet/eyeplot.py) from the tt waveforms.

## Sign-off at commit 0e7103f

The results below are those that the README gave for the clean-clone sign-off of commit 0e7103f, with the notes on how each figure had moved from the runs before it. They were made with the bench stimulus of that commit: kit buffers between the bench sources and the lane, and aggressors driven by kit inverters.

Every figure below comes from ngspice on the transistor schematics (no layout exists), with each device's fixed-seed threshold draw, unless it is marked as the model's. "Run" names the command that made the figure; `signoff sim signoff/rocpet.toml BENCH --corner C` runs the bench `BENCH` at corner `C`.

### Lane

PRBS7 with two aggressors through pads and channel, every block in transistors, hw_launch launching the half-word, at the codes that the logic finds on the model. The lane bench first runs the zq decks and the model's calibration, then a 32-bit run of the lane deck at the calibrated codes and emphasis code 0 beside the model's other block decks, then training on the model with the clock-to-data offset of that run, then the full run at the trained codes as two segments of 18 half-words side by side, and last compares the model's eye at the same codes with the lane's. No code is chosen from the transistor waveforms. doc/lane_cost.md gives the steps, the aggressor drivers and the cost.

Runs: the lane runs of the clean-clone sign-off at commit 0e7103f (`signoff run signoff/rocpet.toml` in .ci/run; one corner alone is `make lane CORNER=C`); transistors, schematic, with the model's figures marked.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors / bits compared at rd | 0, ≥ 254 bits | 0 / 266 | 0 / 280 | 0 / 266 |
| latch decisions wrong / compared, pad bits wrong | 0 | 0 / 262, 0 | 0 / 262, 0 | 0 / 262, 0 |
| eye width at the RX pad, trained codes | ≥ 0.60 UI at ss | 0.953 UI | 0.915 UI | 0.970 UI |
| eye height at the RX pad, trained codes | ≥ 80 mV at ss | 255.7 mV | 239.3 mV | 256.2 mV |
| model's eye width / height at the same codes (model) | | 0.962 UI / 220.1 mV | 0.929 UI / 203.7 mV | 0.968 UI / 229.2 mV |
| model against transistors, width / height | ≤ 20 % | 1.0 % / 14.0 % | 1.6 % / 14.9 % | 0.1 % / 10.5 % |
| clock shift given to the model from the 32-bit run | | −0.88 ps | −6.58 ps | +0.64 ps |
| crossing spread over the same bits, code 0 / trained codes | lower where a tap is trained | 1.97 / 1.49 ps | 3.63 / 2.27 ps | 1.30 / 1.29 ps (no tap trained) |
| near-pad 20-80 % edge, victim / worst aggressor, rise and fall | within 1 ps | 9.57, 9.59 / 9.36, 10.11 ps | 11.22, 11.58 / 10.71, 12.00 ps | 8.24, 8.30 / 8.12, 8.53 ps |
| vref against the line's mid level | | −0.5 mV | −0.4 mV | −0.9 mV |
| latency, loaded ck2q edge at hw_launch to first bit at the RX latch | ≤ 1.2 ns at ss | 0.844 ns | 0.858 ns | 0.835 ns |
| energy, vdd_tx + vdd_clk + vdd_rx | ≤ 1.6 pJ/bit at tt | 0.581 pJ/bit | 0.493 pJ/bit | 0.702 pJ/bit |
| of which vdd_tx / vdd_clk / vdd_rx | | 0.108 / 0.142 / 0.331 pJ/bit | 0.098 / 0.132 / 0.264 pJ/bit | 0.121 / 0.155 / 0.427 pJ/bit |
| aggressor supply (not counted) | | 0.482 pJ/bit | 0.399 pJ/bit | 0.592 pJ/bit |
| trained codes zpu, zpd, pe1, pe2, pe3, phsel, fine | | 32, 32, 2, 0, 0, 2, 2 | 53, 50, 3, 0, 0, 5, 0 | 17, 17, 0, 0, 0, 3, 4 |
| link-up on the model (model) | ≤ 200 µs | 24.6 µs | 40.3 µs | 26.9 µs |

The same sign-off also printed the margins at the slicer's decision instant and the doubled wire-load run. At ss training now lands on phase 5 at fine 0 instead of phase 4 at fine 3, a sampling point within a picosecond of the old one, after the clock-path and slicer decks of the model moved to breakpoint-free bench clocks. The model's link-up there took 40.3 µs, against 28.8 µs in the sign-off of commit 5f9a37f:

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| bit errors / bits compared, pad bit errors | 0 / 266, 0 | 0 / 280, 0 | 0 / 266, 0 | 0 / 280, 0 |
| eye width / height at trained codes | 0.953 UI / 255.7 mV | 0.915 UI / 239.3 mV | 0.970 UI / 256.2 mV | 0.888 UI / 236.7 mV |
| model against transistors, width / height | 1.0 % / 14.0 % | 1.6 % / 14.9 % | 0.1 % / 10.5 % | 0.1 % / 12.9 % |
| sampling margins left / right, even; odd | 29.3 / 30.2; 31.2 / 28.4 ps | 26.4 / 30.7; 28.8 / 28.3 ps | 31.1 / 29.5; 32.7 / 27.9 ps | 26.9 / 28.6; 30.0 / 25.5 ps |
| model's margins left / right | 29.0 / 31.1 ps | 26.9 / 31.1 ps | 31.2 / 29.3 ps | 27.6 / 28.0 ps |
| latency / energy | 0.844 ns / 0.581 pJ/bit | 0.858 ns / 0.493 pJ/bit | 0.835 ns / 0.702 pJ/bit | 0.860 ns / 0.518 pJ/bit |
| largest aggressor edge difference | 0.52 ps | 0.51 ps | 0.23 ps | 0.76 ps |
| trained pe1, pe2, phsel, fine | 2, 0, 2, 2 | 3, 0, 5, 0 | 0, 0, 3, 4 | 0, 0, 3, 4 |
| wall time of the run (CPU) | 49.3 min (66.2) | 48.4 min (63.5) | 49.8 min (70.1) | 46.5 min (63.4) |

Emphasis pays at every corner where training picks a tap. At tt the search's floor test now keeps taps 2 and 3 at 0, where it had picked pe2 = 2 and widened the spread to 2.99 ps (doc/failures.md). The bench's eight clock phases are now breakpoint-free sources (doc/lane_cost.md, Bench phases), which took a lane run from 86 to 94 CPU-min in the sign-off of commit 5f9a37f to 63 to 70 CPU-min here: 7.3 to 7.6 CPU-min for the 32-bit run and 22.9 to 24.6 for each segment.

With the dies at opposite ends of the supply range the lane at ss still carried its bits without error (`make split CORNER=ss` with the benches and logic of commit 0e7103f, the two runs side by side, transistors). vdd_tx at 0.735 V with vdd_rx at 0.665 V gave 0 errors in 280 bits, an eye of 0.840 UI and 242.2 mV and vref 16.4 mV below the line's mid level, and the reverse 0 errors in 280 bits, 0.923 UI and 213.8 mV with vref 15.3 mV above it. In the first, training picked pe1, pe2 = 6, 1 and the crossing spread over the same bits grew from 7.00 ps at code 0 to 7.48 ps, so emphasis did not pay there; in the second it picked pe1 = 1 and the spread fell from 3.43 to 3.21 ps. The code-0 spread of the first is about twice that of the lane at ss with equal supplies (3.63 ps). In its 32-bit run the rising crossings at vref sat 4.0 ps before the falling ones on average, against 1.0 ps with equal supplies and 2.2 ps the other way with vdd_rx high, so much of that spread is vref's offset, which no tap removes, and the model, whose block decks run at one supply, does not see it (signoff/pending, rx_term_split_vref). doc/crossed_corners.md holds these with the block benches at the crossed corners.

### Calibration and training

The train bench measures the blocks at its corner side by side, writes the model's parameter file, runs calibration and training on the model (RTL, C and model in one Verilator program), and measures tx_driver at the calibrated codes and at the reset code. Run: `make params CORNER=C`, which is `signoff sim signoff/rocpet.toml train --corner C` and copies the parameter file to model/params/C.txt. The table gives the train runs of the clean-clone sign-off at commit 0e7103f.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| tap-1 shift at full code | ≥ 5 ps | 7.08 ps | 6.24 ps | 7.39 ps | schematic |
| tap-1 largest code step, monotonic | ≤ 1 ps | 0.53 ps, yes | 0.54 ps, yes | 0.53 ps, yes | schematic |
| tap-2 / tap-3 shift at full code | ≥ 3 ps | 4.80 / 4.94 ps | 5.80 / 6.12 ps | 4.21 / 4.41 ps | schematic |
| pull-up / pull-down impedance at the calibrated codes | 45 to 55 ohm | 49.95 / 50.01 ohm | 50.88 / 51.15 ohm | 49.79 / 50.57 ohm | schematic at the model's codes |
| calibrated codes zpu / zpd | | 32 / 32 | 53 / 50 | 17 / 17 | model |
| impedance at the reset code 32, pull-up / pull-down | reported | 49.95 / 50.01 ohm | 64.24 / 62.66 ohm | 40.47 / 41.08 ohm | schematic |
| fine-delay range | ≥ 15.6 ps | 24.24 ps | 34.78 ps | 17.60 ps | schematic |
| channel loss at 8 GHz, 50 ohm ports | ≥ 3.0 dB at tt | 3.05 dB | 3.41 dB | 2.70 dB | channel model |
| reset to link-up | ≤ 200 µs | 24.6 µs | 26.5 µs | 26.9 µs | model |
| horizontal margin at 1e-12, 0.3 ps rms jitter on data and clock | ≥ 0.25 UI (stretch) | 0.851 UI | 0.838 UI | 0.873 UI | model estimate |
| trained pe1, pe2, pe3, phsel, fine | | 0, 0, 0, 2, 2 | 4, 0, 0, 3, 5 | 0, 0, 0, 3, 4 | model |
| slicer offset of the lane's draw | | 8.68 mV | 9.32 mV | 8.38 mV | schematic, one draw |

The horizontal margin is an estimate from one PRBS7 period of the model's eye with 0.3 ps rms random jitter on data and on the clock, added in quadrature, and no voltage noise; ngspice's devices are silent in transient. The tap table comes from two tx_pe decks, one that steps tap 1 with taps 2 and 3 at 0 and one that steps taps 2 and 3 with tap 1 at 0 (doc/failures.md). The bench clocks of the clock-delay, clock-path and slicer decks are breakpoint-free sources, and the slicer decks take a 2 ps maximum step, against which the offset moved by 0.04 mV and the sampling instant by 0.07 ps at most. In the clean-clone sign-off one train run took 12.3 to 14.8 min of wall time and 10.9 (ss), 11.6 (tt) and 14.8 (ff) min of CPU, sharing the cores with four lane runs and the flow; at ff the two tap sweeps stop at a 2 ps step during power-up and run again at 1 ps (doc/lane_cost.md).

`make train` runs the program at the committed tt parameter file and prints the codes, the link-up time (24.568 µs) and the path of the training-trace PNG. `make train CASE=rref_open` ends in cal_timeout with cal_done clear after 51.4 µs of simulated time and a non-zero exit.

### Logic

Run: `signoff sim signoff/rocpet.toml logic --corner tt` at commit 761d1ee, RTL with the C training on the model at the tt, ss and ff parameter files, and the Icarus reset test.

| Case | Points | Failed checks |
|---|---|---|
| calibration within one code of the model's ideal, comparator offsets −4 to +4 sigma in one-code steps | 31 | 0 |
| open reference ends in cal_timeout | 3 | 0 |
| training within one fine step of the eye centre, eye moved to 16 positions across one UI | 48 | 0 |
| emphasis search within half a fine step plus one code of a known tap-1 shift | 9 | 0 |
| the same at a 4 ps shift and five clock shifts a corner, parameter files with equal select steps | 15 | 0 |
| bad APB address and read-only write answer PSLVERR and change nothing; injected errors counted exactly; reset in the middle of training | 3 | 0 |
| outputs unknown after reset (Icarus) | | 0 |

The emphasis cases also print whether training picks exactly the tap-1 code nearest the known shift; it did not at 17 of the 24 points, and signoff/pending lists that as a miss. The 15 points at five clock shifts hold the search's rule for a late end that sits among the edges tap 1 does not move (doc/registers.md, doc/failures.md). `make rtl` lints the logic with Verilator and reads and synthesises it with Yosys (read_slang), and `make rtl-test` runs the RTL's own unit benches in Icarus.

### Flow of the logic

The logic goes through the kit's stock OpenROAD flow (ORFS, asap7 platform) by flow/run.sh, with a constraint file in ps and fF, both corners in repair, and a 5% derate early and late on cells and nets (doc/flow.md). Clock source latencies and the port budgets come from the transistor benches: hw_next's output delay is hw_launch's setup (12.7 ps) and hold (6.1 ps) from `signoff sim signoff/rocpet.toml hwlaunch --corner ss` and `--corner ff`, and rd's input delay is des_2to4's clock-to-output, 219.9 to 328.1 ps after the rck2 edge at the port, from the des bench at ss and ff. Run: `make flow`, routed layout with ORFS's own extraction, each corner timed in its own session.

| Figure | Limit | Slow (WC library) | Fast (BC library) |
|---|---|---|---|
| worst setup slack | ≥ 0 | 10.74 ps | 143.82 ps |
| worst hold slack | ≥ 0 | 30.04 ps | 20.08 ps |
| hw_next setup / hold slack at hw_launch | | 259.73 / 173.44 ps | 378.79 / 83.52 ps |
| rd setup / hold slack at des8to16 | | 223.01 / 91.74 ps | 205.77 / 145.51 ps |
| route violations, derate | 0, ≥ 5 % | 0, 5 % | |

The routed logic holds 8111 cells (1241 flops) on 1086 µm², and the flow took 16.59 min of wall time and 28.3 min of CPU on two cores (`make flow` at the logic of commit 761d1ee, with the training's bump rule of the emphasis search). The run before that rule, at commit 5f9a37f, gave 7.48 / 30.82 ps at slow and 144 / 15.88 ps at fast with 7410 cells. The first routed run missed setup by 1583 ps at slow, because the training sequencer's decisions and the PRBS checker's count were deeper than one clock period. They are now pipelined over more cycles with the same decisions (doc/failures.md). doc/plots/flow_routed.png shows the routed layout.

### Planted faults

The sign-off's faults check plants each fault below in a copy of the project, rebuilds what it names and reruns one row at tt, which must then fail. Each is a patch under tests/faults/ whose first lines say that it is a deliberate test bug. The figures come from `signoff sim signoff/rocpet.toml BENCH --corner tt` on a copy with the patch applied, transistors unless marked.

| Fault | Slip | Row | Clean | With the fault |
|---|---|---|---|---|
| circuit, block row | pe_delay's code bit 2 drives bit 1's 12-fin load instead of its own 24 fins | petaps_tap1_monotonic | 1 | 0 (code 3 to 4 goes from 1.500 to 1.008 ps) |
| circuit, model row | zq_replica's base leg on rzq takes the 333.76 ohm of the 32-unit leg instead of 222.48 ohm | zq_cal_zpu, tx_driver at the model's calibrated code | code 32, 49.95 ohm | code 44, 43.43 ohm |
| logic | zq_cal repeats each search with the comparator inputs unswapped, rebuilt with `make build` | logic_failures (model and logic) | 0 | 44 |
| wire load | ser2_pe's slow stage of the clock gating chain carries a 2 fF spine load instead of 0.15 fF | petaps_tap1_shift | 7.078 ps | −0.660 ps |

The petaps bench is the train bench's tap-1 sweep of tx_pe, tap 1 alone with taps 2 and 3 at 0, at tt (2.2 min of CPU on the clean design, 1.6 and 3.1 min with the two circuit faults, in runs on this machine beside other runs), and the zq bench runs the model's calibration on its own replica tables and comparator offset before it measures tx_driver at the codes found. The four faults together took about 10 CPU-min in these runs. In the clean-clone sign-off at commit 5f9a37f the faults check caught three of the four in 169 s. With the zq_replica fault the zq bench stopped in its pull-down in-system search before it printed anything, which the check counts as no catch. The bench now leaves out the figures of a search that finds no trip point and prints the rest, and on a copy with the fault `signoff sim signoff/rocpet.toml zq --corner tt` then printed zq_cal_zpu = 43.43 ohm, a miss (doc/failures.md). In the landing CI of commit fe45e78 the faults check then caught all four in 247 s, and in the clean-clone sign-off at commit 0e7103f in 268 s. The petaps figures in the table come from the bench as it now stands, which sweeps tap 1 alone.

### Sixteen-lane bundle (model)

`make bundle` places sixteen lanes of the model beside one forwarded clock, each with its own logic, a seeded skew within ±1 UI and a copy of clk_finedly on its receive clock for deskew (doc/bundle.md). Lane 0 trains the shared phase and the emphasis, and every other lane takes its fine code from a scan. At tt, ss and ff all 16 lanes linked with 0 errors in 1,048,576 bits, with a smallest sampling margin of 11.9, 17.5 and 10.7 ps (model, seed 1, the parameter files of `make params` at commit 0e7103f, the logic of that commit). Only lane 0 is word-aligned, because the training sequencer has no mode that holds the phase (signoff/pending, bundle_slip). With the forwarded clock shared, a lane costs 0.453 pJ/bit at tt, from the transistor lane's energy per domain in the clean-clone sign-off at commit 0e7103f with vdd_clk divided by 16 and the deskew copies' switched capacitance added.

### Blocks

| Figure | Bench | Target | tt | ss | ff |
|---|---|---|---|---|---|
| hw_launch setup / hold of hw_next | hwlaunch | fit in half of 500 ps | 10.5 / 5.1 ps | 12.7 / 6.1 ps | 7.2 / 5.1 ps |
| hw_launch clock-to-output | hwlaunch | ≤ 60 ps at ss | 17.8 ps | 24.4 ps | 13.9 ps |
| replica tracking of tx_driver, worst code | zq | ≤ 2% | 0.20% | 0.29% | 0.14% |
| zq_comp offset sigma over 16 draws | zq | ≤ 3 mV | 2.18 mV | 2.28 mV | 2.14 mV |
| replica and comparator current when off | zq | ≤ 2 µA | 61 nA | 944 nA | 25 nA |

Runs: `signoff sim signoff/rocpet.toml hwlaunch --corner C` and `zq --corner C`, transistors, schematic.

### Slicer offset

The offset bench draws the slicer 100 times with fixed seeds (1001 to 1100). The slicer runs with its srlatch and the des_1to2 input load, its inputs on the RX pad behind 50 ohm and on rx_term's vref at vdd/2, and its clock through a kit buffer. A decision near the trip point depends on the one before it, so each draw keeps two brackets, one for trials after a 0 and one for trials after a 1, and closes both to 0.125 mV, one 8 GHz cycle a trial (14 to 21 cycles a draw). The draw's trip point is the mean of the two, and sigma is the sample standard deviation over the draws. The two trip points of a draw lie 0.05 to 0.53 mV apart, and the bench prints the widest of them (hysteresis_widest_mv). Run: `signoff sim signoff/rocpet.toml offset --corner C`, transistors, schematic; the table gives the runs of the clean-clone sign-off at commit 0e7103f. The clock is a breakpoint-free source and the deck takes a 2 ps maximum step. Against 1 ps, which agrees with 0.5 ps, the trip points moved by 0.07 mV at most, inside the search's 0.125 mV bracket, but at ff the gap between a draw's two trip points moved by up to 0.12 mV, so the hysteresis figures at ff carry that error.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| offset sigma over 100 draws | ≤ 9 mV | 5.947 mV | 5.976 mV | 5.952 mV |
| draws with a trip point found | 100 | 100 | 100 | 100 |
| widest gap between the two trip points of a draw | | 0.32 mV | 0.46 mV | 0.28 mV |
| CPU time of a run | 3 min | 1.9 min | 1.8 min | 1.8 min |

The input pair sets most of the sigma (5.2 mV with it alone drawn, against 1.5 mV for the latch's n pair and 0.8 mV for its p pair, at tt).

### Deserialiser capture

The even line's des_2to4 takes rck2 retimed on the fall of rck4q, and both des_2to4 hold their capture clock back by two slow stages, so the 2:4 captures sit −5.4 / +7.3 ps from mid-bit at ss and +4.0 / +8.8 ps at ff (even / odd, 20 mV inputs, `signoff sim signoff/rocpet.toml des --corner C`, 0 bit errors), against up to 54 ps before (doc/sweeps.md). The hand-off, serialiser and deserialiser benches run short decks in the sign-off and their long sweeps through `make sweeps CORNER=C`; doc/sweeps.md records both, with every figure and the run that made it.


### Sign-off runs and their cost

Wall time of each bench run in the clean-clone sign-off at commit 0e7103f (rocpet.walltime in the CI log), with CPU time where the bench prints its own. The sign-off starts one bench run a core, and the lane and train benches start several ngspice runs each, so the cores were oversubscribed for most of the run.

| Bench | Corners in the sign-off | Wall time a run | CPU a run | Plan's budget |
|---|---|---|---|---|
| lane | tt, ss, ff, ss at wscale 2 | 46.5 to 49.8 min | 63.4 to 70.1 min | 40 min wall, 65 CPU-min |
| train | tt, ss, ff | 12.3 to 14.8 min | 10.9 to 14.8 min | 8 min wall, 12 CPU-min |
| flow | no corners | 15.7 min | 27.8 min on two cores | 20 min wall |
| handoff, serpe, des (short decks) | ss, ff | 5.2 to 14.1 min | | 30 CPU-min for all six |
| zq | tt, ss, ff | 5.3 to 5.5 min | | |
| offset | tt, ss, ff | 2.4 to 2.5 min | 1.8 to 1.9 min | 3 CPU-min |
| hwlaunch | ss, ff | 2.9 to 3.0 min | | |
| petaps | tt | 4.4 min | 2.9 min | |
| logic | no corners | 0.5 min | | 5 CPU-min |
| faults | tt, four planted faults | 4.5 min for the check | | 25 CPU-min |

The whole of .ci/run took 3,426 s (57.1 min) on 8 cores, of which the sign-off took 3,259 s (the spec check 2,990 s, the faults check 268 s), within the 60 minutes that CI must stay within but above the 30-minute aim (signoff/pending, ci_time). The lane sets the length: its 32-bit run took 13.5 to 15.3 min of wall time for 7.3 to 7.6 min of CPU while every bench started at once, and its two 12.6 ns segments 27.8 to 29.7 min each. The run before, at commit 5f9a37f, took 4,097 s, with lane runs of 57 to 63 min and 86 to 94 CPU-min; the lane's bench phases then cut the simulator's time step (doc/lane_cost.md). The driver, clock-path, channel and split-supply benches have no row, so the sign-off does not run them.

