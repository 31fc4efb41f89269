# Flow of the logic

The logic (rtl/, top rocpet_logic) goes through the kit's stock OpenROAD flow (ORFS, asap7 platform) by one script, `flow/run.sh WORK_DIR`. The script runs the ORFS make up to `finish` with WORK_HOME in the folder it is given, and then opens one timing session for each corner on the routed design with the flow's own extracted parasitics (6_final.spef). The flow bench (`signoff sim signoff/rocpet.toml flow --corner tt`, which is `make flow`) runs the script in its run folder and prints the figures that the six flow rows of the specification judge.

## Running it

| Command | What it runs |
|---|---|
| `make flow` | the flow bench into build/flow, then the six flow rows |
| `make flow-plot` | the routed layout of the last `make flow` into doc/plots/flow_routed.png, with $PYTHON_EXE and its klayout module |
| `flow/run.sh DIR` | the flow and both timing sessions alone, with WORK_HOME in DIR |
| `.venv/bin/python -m rocpet.benches.flow --work DIR --reports-only` | the figures again from a finished run in DIR |

The bench fails when the script fails, when a report or a figure is missing, or when a line of a report cannot be read. It stops the flow after 35 minutes.

## Flow settings

flow/config.mk sets the design, the RTL files and the constraint file, and the following.

- Synthesis reads the SystemVerilog with the slang frontend built into Yosys (SYNTH_HDL_FRONTEND = slang), at the slow library (CORNER = WC), for a 500 ps clock.
- Placement, clock tree, repair and routing see two corners, CORNERS = slow fast, with the kit's WC and BC NLDM libraries.
- The floorplan is sized by utilization (40 %, square, 2 µm margin) with a placement density of 0.45, and detailed placement leaves one free site beside each cell. Global routing keeps half the M2 and M3 tracks free (flow/fastroute.tcl). Pin access on the ASAP7 cells is slow where cells abut: a first try at 45 % and 0.60 without these settings routed clean too, but its ORFS stages took 20.2 min, with 78 s of pin access and 13.3 min of detailed route.
- Setup and hold repair aim at 10 ps of margin. Every repair_timing of the flow gets an iteration limit of 300 (flow/repair.tcl, a hook before floorplan, clock tree and global route), so paths that sizing cannot mend end the repair within about a minute. Without it the repair after the clock tree was still working on the paths listed under Setup before the pipelining after 3 min.
- Two cores (NUM_CORES = 2). The grid drop analysis of the final report and the metrics reports of each stage are left out.

The timing sessions (flow/report.tcl) load one corner's Liberty files at a time, the routed database, the SDC with the clock tree marked as built (propagated clocks) and the SPEF. Each writes the worst setup and hold slack, the total negative slacks, the slack at the hw_next and rd boundaries, the cell usage, the derates as the timer holds them (read back by write_sdc) and check_setup, to reports/.../rocpet_timing_CORNER.rpt, and its worst paths to rocpet_paths_CORNER.rpt.

## Constraints

flow/constraint.sdc is in ps and fF. Every delay, cell and net, carries a 5 % derate (0.95 early, 1.05 late), and clocks are propagated once the tree is built.

### Clocks

| Clock | Period | Source latency at ss / ff | From | Run |
|---|---|---|---|---|
| ck1 | 1000 ps | 160.0 / 98.7 ps | bench phase ph0 to the ck1 port | `signoff sim signoff/rocpet.toml handoff --corner ss` and `--corner ff`, figure ck1_source_latency_ps |
| ck2q | 500 ps | 113.5 / 70.6 ps | bench phase ph0 to the ck2q port | the same runs, ck2q_source_latency_ps |
| rck2 | 500 ps | 138.5 / 73.4 ps | RX clock pad to the rck2 port | `signoff sim signoff/rocpet.toml des --corner ss` and `--corner ff`, rck2_source_latency_ps |

All are transistor schematics in ngspice. The slow session takes the ss latencies and the fast one the ff latencies. The flow's own repair sees both corners in one session and takes the ss figures there. A latency adds equally to the launch and the capture of every path within one clock and to the port delays of that clock, and every crossing between the clocks is bounded as data delay, so no slack depends on it.

### Port budgets

| Port | Clock | Max | Min | From | Run |
|---|---|---|---|---|---|
| hw_next[7:0] (output) | ck2q | 13.5 ps | −6.9 ps | hw_launch setup at ss, and the larger hold of ss (6.9 ps) and ff (5.0 ps) | `signoff sim signoff/rocpet.toml hwlaunch --corner ss` and `--corner ff`, setup_ps and hold_ps |
| rd[7:0] (input) | rck2 | 328.1 ps | 219.9 ps | rd settles after the rck2 rise at its port, latest at ss (251.4 to 328.1 ps) and earliest at ff (219.9 to 293.2 ps) | `signoff sim signoff/rocpet.toml des --corner ss` and `--corner ff`, rd_clock_to_output_min_ps and _max_ps |
| psel, penable, pwrite, paddr, pwdata, tx_word (inputs) | ck1 | 300 ps | 50 ps | our budget: the bus master and the user logic take 30 % of the period and hold for 50 ps | |
| prdata, pready, pslverr (outputs) | ck1 | 300 ps | −50 ps | the same budget | |
| rx_word, rx_valid (outputs) | rck2 | 150 ps | −50 ps | the same budget on the 500 ps clock | |

Inputs are driven by BUFx2_ASAP7_75t_R (clocks by BUFx4) and every output carries 2 fF.

### Exceptions

| Paths | Exception | Reason |
|---|---|---|
| ck1 to rck2 and rck2 to ck1 | 500 ps of data delay, no hold check | rck2 has no fixed phase to ck1, and every crossing is a two-flop synchroniser or a value held by a toggle handshake until the far side has synchronised it |
| serializer.buffer_a and buffer_b (ck1) to serializer.hw_next (ck2q) | 250 ps of data delay, no hold check | ck2q reads each buffer at least a quarter ck1 period after its write and before the next one, whatever the phase between the clocks |
| serializer.started (ck1) to serializer.start_chain[0] (ck2q) | 500 ps of data delay, no hold check | the first flop of start_chain synchronises it |
| zq_cmp (input) | 1000 ps of data delay, no hold check | held by the comparator's latch and synchronised by two flops in zq_cal |
| rst_n (input) | 1000 ps of data delay, no hold check | asserts the three reset chains at once and is released through them |
| zpu, zpd, pe1, pe2, pe3, phsel, fine, zq_en, zq_sel, zq_swap, link_up (outputs) | 1000 ps of data delay, no hold check | static levels that change only while the path they steer is idle, with a settle of 16 words |
| zq_strobe (output) | 1000 ps of data delay, no hold check | rises ZQ.SETTLE cycles after a code change and stays high a whole cycle |

No path is false in both checks, and no clock group is declared, so every other path between ck1 and ck2q is timed as a synchronous path. check_setup reports no unconstrained endpoint, no port without a delay and no unclocked register in either session, and the flow bench prints these counts.

## Results

All figures come from the routed logic of ORFS with its own extraction (OpenRCX, 6_final.spef), timed by OpenSTA on the kit's NLDM libraries, slow (WC, 0.63 V, 100 °C) and fast (BC, 0.77 V, 25 °C). Run: `make flow`, which is `signoff sim signoff/rocpet.toml flow --corner tt --out build/flow`, on the RTL with its decisions pipelined (below), on a machine with little other load.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| worst setup slack | ≥ 0 | 7.48 ps | 144 ps |
| worst hold slack | ≥ 0 | 30.82 ps | 15.88 ps |
| total negative setup / hold slack | | 0 / 0 ps | 0 / 0 ps |
| hw_next setup / hold slack at hw_launch | | 258.92 / 170.83 ps | 378.84 / 82.51 ps |
| rd setup / hold slack at des8to16 | | 225.09 / 88.50 ps | 208.14 / 143.22 ps |
| unconstrained endpoints, other check_setup warnings | | 0, 0 | 0, 0 |

| Figure | Limit | Value |
|---|---|---|
| detailed-route DRC violations | 0 | 0 |
| derate read back from the timer | ≥ 5 % | 5 % |
| cells, fill and tap cells left out | | 7410, of which 1129 flops |
| design area, utilization | | 990 µm², 46 % |
| wall time / CPU time of the bench | ≤ 20 min wall | 13.98 min / 24.43 min |

doc/plots/flow_routed.png shows metal layers M1 to M7 of the routed layout of this run (6_final.gds, drawn by flow/plot.py through `make flow-plot`). Both boundaries to the transistor lane hold with margin. The slow corner's setup margin is thin: its library sits at 0.63 V, below the 0.665 V end of the specification's supply range.

### Setup before the pipelining

The first routed run missed setup by −1583.04 ps at slow and −498.17 ps at fast, with hold, routing and derate met (the same command, 15.36 min of wall time). The failing paths were logic deeper than one clock period, not constraints or placement, so the RTL was changed and no exception was added.

| Logic | Clock | Worst slack, slow | Worst slack, fast | Change |
|---|---|---|---|---|
| train_seq, emphasis decision of the RESULT step (end_sum, end_reach, better, tied, next_best, floor_seen, winner) | ck1, and from result across the 500 ps crossing bound | −1101 ps within ck1, −1583 ps from result | −498 ps | a DECIDE state of 7 ck1 cycles registers each stage, and the 17-bit sums are split in two |
| train_seq, scan decision (flags_now, find_band, find_run) | ck1 | −619 ps | −55 ps | registered flags and band before the RESULT step |
| prbs7 checker (count_ones, the error count) | rck2 | −155 ps | met | ones counted by nibble and added over two cycles; the count split into a 5-bit and an 11-bit part with the increment registered ahead |
| train_seq receive count (total_low, words_low, settle_left) | rck2 | −110 ps | met | each word added one cycle after it arrives, decrements and zero tests registered |
| zq_cal decision flags, train_seq state, busy, done | ck1 | −80 ps | met | zq_cal's pair check and average as one three-input add each; the time-out prescaler cleared while idle |

Training makes the same decisions on the same counts. On the lane's parameter files of the clean-clone sign-off at tt, ss, ff and ss with doubled wire loads, with the lane's clock shifts, the model trains to the same codes as before, and the link comes up 0.7 to 0.8 µs later (24.6, 28.8, 26.9 and 26.5 µs). The emphasis search now decides 8 ck1 cycles after a count is taken.

### What was not run

- The flow's `make lvs` fails as installed and was not run, and KLayout DRC of the GDS was not run. The route violations are the detailed router's own count.
- No multicycle path is declared.
- The signoff tool's own timing check (kind block) does not apply to this configuration of kind models, so the flow's figures are the only timing of the logic.
