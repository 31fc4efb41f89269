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
- Setup and hold repair aim at 10 ps of margin. Every repair_timing of the flow gets an iteration limit of 300 (flow/repair.tcl, a hook before floorplan, clock tree and global route), so paths that sizing cannot mend end the repair within about a minute. Without it the repair after the clock tree was still working on the paths listed under Results after 3 min.
- Two cores (NUM_CORES = 2). The grid drop analysis of the final report and the metrics reports of each stage are left out.

The timing sessions (flow/report.tcl) load one corner's Liberty files at a time, the routed database, the SDC with the clock tree marked as built (propagated clocks) and the SPEF. Each writes the worst setup and hold slack, the total negative slacks, the slack at the hw_next and rd boundaries, the cell usage, the derates as the timer holds them (read back by write_sdc) and check_setup, to reports/.../rocpet_timing_CORNER.rpt, and its worst paths to rocpet_paths_CORNER.rpt.

## Constraints

flow/constraint.sdc is in ps and fF. Every delay, cell and net, carries a 5 % derate (0.95 early, 1.05 late), and clocks are propagated once the tree is built.

### Clocks

| Clock | Period | Source latency at ss / ff | From | Run |
|---|---|---|---|---|
| ck1 | 1000 ps | 161.1 / 99.2 ps | bench phase ph0 to the ck1 port | `signoff sim signoff/rocpet.toml handoff --corner ss` and `--corner ff`, figure ck1_source_latency_ps |
| ck2q | 500 ps | 109.2 / 68.7 ps | bench phase ph0 to the ck2q port | the same runs, ck2q_source_latency_ps |
| rck2 | 500 ps | 136.9 / 73.4 ps | RX clock pad to the rck2 port | `signoff sim signoff/rocpet.toml des --corner ss` and `--corner ff`, rck2_source_latency_ps |

All are transistor schematics in ngspice. The slow session takes the ss latencies and the fast one the ff latencies. The flow's own repair sees both corners in one session and takes the ss figures there. A latency adds equally to the launch and the capture of every path within one clock and to the port delays of that clock, and every crossing between the clocks is bounded as data delay, so no slack depends on it.

### Port budgets

| Port | Clock | Max | Min | From | Run |
|---|---|---|---|---|---|
| hw_next[7:0] (output) | ck2q | 12.7 ps | −6.1 ps | hw_launch setup at ss, and the larger hold of ss (6.1 ps) and ff (5.1 ps) | `signoff sim signoff/rocpet.toml hwlaunch --corner ss` and `--corner ff`, setup_ps and hold_ps |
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

All figures come from the routed logic of ORFS with its own extraction (OpenRCX, 6_final.spef), timed by OpenSTA on the kit's NLDM libraries, slow (WC, 0.63 V, 100 °C) and fast (BC, 0.77 V, 25 °C). Run: `make flow`, which is `signoff sim signoff/rocpet.toml flow --corner tt --out build/flow`, on a machine shared with four ngspice runs.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| worst setup slack | ≥ 0 | −1583.04 ps | −498.17 ps |
| worst hold slack | ≥ 0 | 24.64 ps | 18.06 ps |
| total negative setup slack | | −112672.91 ps | −23238.28 ps |
| hw_next setup / hold slack at hw_launch | | 269.06 / 170.00 ps | 381.96 / 81.89 ps |
| rd setup / hold slack at des8to16 | | 224.44 / 92.64 ps | 206.87 / 145.64 ps |
| unconstrained endpoints, other check_setup warnings | | 0, 0 | 0, 0 |

| Figure | Limit | Value |
|---|---|---|
| detailed-route DRC violations | 0 | 0 |
| derate read back from the timer | ≥ 5 % | 5.00 % |
| cells, fill and tap cells left out | | 7485, of which 900 flops |
| design area, utilization | | 941 µm², 49 % |
| wall time / CPU time of the bench | ≤ 20 min wall | 15.36 min / 26.78 min |

Of the wall time, the ORFS stages took 880 s, and the detailed route 598 s of that. An earlier run with the slow ck1 latency at 161.2 ps took 14.85 min and gave the same figures. doc/plots/flow_routed.png shows metal layers M1 to M7 of the routed layout of this run (6_final.gds, drawn by flow/plot.py through `make flow-plot`). Hold is met at both corners, the route is clean, and both boundaries to the transistor lane hold with margin. Setup is not met at either corner.

### Paths that fail setup

The failing paths are logic deeper than one clock period, not constraints or placement. Repair cannot mend them, and the RTL must change, so the two setup rows stay pending.

| Logic | Clock | Worst slack, slow | Worst slack, fast |
|---|---|---|---|
| train_seq, emphasis decision of the RESULT step (end_sum, end_reach, better, tied, next_best, floor_seen, winner into pe1 to pe3, best_sum, best_late, run_lo, run_hi, run_open, rise_late, zero_sum) | ck1, and from result across the 500 ps crossing bound | −1101 ps within ck1, −1583 ps from result | −498 ps |
| train_seq, scan decision of the RESULT step (flags_now, find_band and find_run into fine, phsel, band_lo, band_hi, the spare scan, scanned, tap, try_code, step) | ck1 | −619 ps | −55 ps |
| prbs7 checker (count_ones into ones_low and ones_high, the error count) | rck2 | −155 ps | met |
| train_seq receive count (seen_errors, total_low and its carry, words_low, settle_left) | rck2 | −110 ps | met |
| zq_cal decision flags (first, pair_ok_q, code, average_ok_q), train_seq state, busy, done, slip | ck1 | −80 ps | met |

The emphasis decision chains a 17-bit add, a 19-bit add, two 17-bit compares, a multiplexer, another compare and a 4-bit add in one cycle, about 2.1 ns at the slow library. The slow library is at 0.63 V, below the 0.665 V end of the specification's supply range.

### What was not run

- The flow's `make lvs` fails as installed and was not run, and KLayout DRC of the GDS was not run. The route violations are the detailed router's own count.
- No multicycle path is declared. The RESULT step of train_seq comes at least three ck1 cycles after its inputs settle, but the RTL documents single-cycle timing, so we report the paths instead of relaxing them.
- The signoff tool's own timing check (kind block) does not apply to this configuration of kind models, so the flow's figures are the only timing of the logic.
