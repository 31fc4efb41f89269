# Bench stimulus and cost

The sign-off's benches fed their clocks and data through kit buffers, and the lane drove its aggressors with kit inverters. The kit cells carry extracted parasitics and their sources set breakpoints, so they cost a large share of each deck without being part of what is measured. We replaced every kit cell that served only as a bench driver by a source behind the cell's output resistance, with the edge and the delays that the cell gives its load, and put every deck on KLU. No limit, checked bit, sweep point, draw or case changed. The lane is described in doc/lane_cost.md, and the sign-off's cost of each bench is in the README.

All runs below shared this 8-core machine with other runs (load average 6 to 14), so their CPU times are inflated by up to a third against an idle machine, and before and after did not always share it in the same way. Where it matters we also give the time points, which do not depend on the load.

## Bench sources in the train, serpe and petaps benches

The kit buffers that only drove bench inputs are now sources behind a resistor. They are the clock and data buffers of the tx_pe decks (the tap sweeps and the serpe bench), the eight phase buffers of the clock-path and clock-delay decks, the buffer on the clock pre-driver of the slicer decks, the buffer on the victim's pre-driver in the pad step decks, and the two buffers that held the driver table's inputs still. The buffer that makes the slicer's pad step stays, because the step that it makes into its resistor is what the slicer case measures and centres from.

Each source is a breakpoint-free clock or data source (rocpet/sources.py) behind 1,050 ohm for a BUFx4 and 2,300 ohm for a BUFx2, the mean of each buffer's pull-up and pull-down resistance at mid-swing at tt, measured on a hand deck. A short deck at the corner, run by each job that needs it, times the kit buffer into a copy of the input's load and two trial sources through the resistor into two more copies, and the source takes the edge and the rising and falling delays that give the input the buffer's mid-level crossings and its mean 30-70 % edge time (`clkpath.buffer_drive`). Clocks and data are timed on the second period, because the buffer passes the first rise after a long low about 0.25 ps later than the rises of a running clock, and the pad steps on the first edges. Each such deck costs about 1 CPU-s. On a hand check at tt against the buffer into the same load, every running edge of the sources crossed mid-level within 0.03 ps of the buffer's (clock, phase and pre-driver loads, data into tx_pe and into the pre-driver). The source's edges are symmetric where the buffer's are not: its 30-70 % rise is about 0.2 ps slower and its fall 0.2 ps faster than the buffer's (3.9 against 3.7 ps and 3.9 against 4.1 ps for the clock into tx_clkin).

### Time step of the tap sweeps

With the sources on ck and ckb the tap sweeps did not run at a 2 ps step. They stopped on a singular matrix at tt at 13.05 ns of 13.35 ns and at ff at 0.32 ns, with KLU and with SPARSE alike, and a 100 ohm source resistor, a larger rshunt, gmin, pivot tolerances and Gear integration all stopped the same way at ff. A breakpoint-free clock into the kit buffer stopped too (at tt, in the tap-1 sweep of `signoff sim signoff/rocpet.toml petaps --corner tt`). At 2 ps the deck ran at tt with pulse clocks into the kit buffers and sources on the data (7,999 time points, every tap figure within 0.006 ps of the run with every buffer). The pulse's breakpoints restart the step at every clock edge, which is what lets the 2 ps step through.

The tap sweeps therefore take pulse clocks through the kit buffer at a 2 ps step at tt and ss, and at ff, where the 2 ps step stops in the power-up in every run we have, the bench sources at 1 ps from the start. A sweep at tt or ss that stops at 2 ps is repeated with the sources at 1 ps, with a note. In `signoff sim signoff/rocpet.toml petaps --corner tt` the tap-1 sweep then took 7,999 time points and the bench 221.5 CPU-s (tap1_shift_ps 7.078, tap1_step_ps 0.529), against 283 to 309 CPU-s with the sources at 1 ps.

Time points of the tap-1 sweep at tt (hand runs of the bench's deck with `ngspice -b`, transistors, schematic):

| Deck | Step | Time points | tap1_shift_ps | tap1_step_ps | ck_to_q_even_rise_ps |
|---|---|---|---|---|---|
| kit buffers (before) | 2 ps | 8,413 | 7.078 | 0.527 | 65.62 |
| kit buffers | 1 ps | 15,034 | 7.101 | 0.514 | 65.21 |
| sources | 1 ps | 13,451 | 7.095 | 0.515 | 65.40 |
| pulse clocks into the kit buffers, sources on the data | 2 ps | 7,999 | 7.078 | 0.529 | 65.62 |

### CPU and figures

Each bench was run before (the tree of commit 98717da, in a copy) and after with `signoff sim signoff/rocpet.toml BENCH --corner C`, one bench at a time, on this machine shared with four other sessions (load average 6 to 9). CPU times are cpu_total_s as the bench printed it (before, the serpe bench printed none, so its figure is the user and system time of the whole command from /usr/bin/time). The zq decks changed between the runs for other reasons, so the train totals carry their saving too. Transistors, schematic.

| Bench | Corner | CPU before / after | Wall before / after |
|---|---|---|---|
| train | tt | 845 / 955 s | 6.3 / 6.1 min |
| train | ss | 877 / 889 s | 5.9 / 5.2 min |
| train | ff | 1,227 / 813 s | 7.4 / 4.7 min |
| serpe | ss | 238 / 185 s | 4.0 / 4.3 min |
| serpe | ss, both runs side by side | 245 / 202 s | 4.2 / 3.5 min |
| serpe | ff | 263 / 207 s | 4.4 / 4.7 min |
| petaps | tt | 221 / 283 s | 3.8 / 6.1 min |

| Train deck, CPU before / after | tt | ss | ff |
|---|---|---|---|
| tap-1 sweep | 203 / 322 s | 213 / 297 s | 380 / 273 s |
| sweep of taps 2 and 3 | 118 / 176 s | 114 / 161 s | 225 / 144 s |
| clock path | 130 / 117 s | 123 / 103 s | 137 / 99 s |
| slicer instant | 112 / 125 s | 105 / 112 s | 114 / 110 s |
| clock delay | 53 / 53 s | 54 / 46 s | 68 / 42 s |
| driver table | 56 / 59 s | 61 / 60 s | 73 / 54 s |
| pad steps (two decks) | 33 / 36 s | 40 / 39 s | 46 / 30 s |

A second run of each after the last edits gave the same figures to the last digit and 906 CPU-s for train at tt, 209 and 236 s for serpe at ss and ff and 309 s for petaps, which shows how much the shared machine moves these times. The serpe deck went from 11,034 to 9,867 time points, and the side-by-side pair is the fairest measure of its saving (17 %). The clock-path, clock-delay, slicer, pad and driver decks kept the same number of time points, so their CPU moves with the machine's load as much as with the removed buffers, which were a small part of each deck. In these runs the sweeps ran with the sources at 1 ps at every corner, so they cost more at tt and ss, where they ran at 2 ps before, and less at ff, where they no longer stop and start again. The sweeps at tt and ss now run at 2 ps again (above), and the sign-off's runs give their cost.

Figures that moved by more than the benches' resolution (train, transistors, schematic):

| Figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| clock_delay_ps | 172.815 / 173.014 | 234.399 / 234.668 | 132.870 / 133.007 |
| ck_to_q_even_rise_ps (parameter file) | 65.623 / 65.399 | 87.930 / 87.941 | 51.916 / 52.060 |
| pad step, largest change of one 0.5 ps sample | 3.7 mV | 4.4 mV | 4.0 mV |
| pad step edges against the pre-driver input, earlier by | 0.26 ps | 0.38 to 0.45 ps | 0.16 to 0.22 ps |
| code_pe1 of the model's training | 0 / 2 | 4 / 3 | 0 / 1 |

The clock delay and the clock-to-output follow the source's symmetric edges into tx_clkin, and the pad step tables come 0.16 to 0.45 ps earlier against the pre-driver input's mid-level crossing, because tx_predrv's input stage passes the source's edge sooner than the buffer's. Each is a constant shift of one block's timing, which the lane's clock-to-data offset carries into the model, but the parameter files change by more than rounding in these rows. A source with its own rise and fall times would remove most of it. The tap shifts moved by 0.06 ps at most at tt and 0.08 ps at ss, the slicer's instant by 0.03 ps and its offset by 0.002 mV, the select and fine delays by 0.03 ps, and the pad levels, the driver impedances and the channel not at all. The model's training picked another tap-1 code at each corner, and at tt another phase and fine code with link-up at 31.4 instead of 24.6 µs: with the parameter file of the run before, replacing the tx_pe, pad step or clock path table alone by the new one already moved pe1 from 0 to 1, so training sits near a tie between neighbouring codes. The model's eye moved by 0.015 UI and 1.8 mV at most.

In the serpe bench at ss the minimum clock gap moved from 2.71 to 2.42 ps and the sampling clocks' high time from 40.67 to 40.97 ps, and at ff from 4.58 to 4.43 ps and 40.77 to 40.91 ps, because tx_clkin passes the source's slower rise and faster fall. The tap moves changed by 0.03 ps at most, tap1_code0_ps by 0.02 ps (−0.72 ps at ss either way), and the runts, bit errors and 140 compared bits not at all.

## Hand-off, deserialiser and launch benches

The hand-off, deserialiser and half-word launch benches drove their bench clocks and data through kit buffers, from pulse and PWL sources. We replaced every kit buffer that served only as a bench driver by a source behind a resistor, cut start-up time that no check reads, and made each bench print its own CPU time (`cpu_total_s`). No limit, checked bit, sweep point, capture or checked cycle changed, and every deck runs with KLU.

### Bench sources

Each clock is a breakpoint-free B source (`sources.clock`) and each data net a B source with `pwl(time, ...)` (`sources.data`), behind the output resistance of the kit cell that it replaces: 600 ohm for BUFx4 (731 ohm high and 536 ohm low at its rails at tt) and 1200 ohm for BUFx2, which has half the output fins. The edge and the delays of each source come from a deck that holds the kit cells, driven by the pulse that drove them in the bench, on copies of their real load, beside sources of four trial edges behind the same resistor on copies of the same load. The source takes the trial edge that gives the kit cell's 20-80 % edge at the load, and moves by the kit cell's delays less those of the trials, so it reaches the load when the kit cell did. The delays count from the pulse that drove the kit cell, so the source latencies of the hand-off bench keep their origin at the bench phase ph0.

| Bench | Kit cells replaced | Load in the sources' deck | Where the sources come from |
|---|---|---|---|
| hand-off | BUFx4 on ph0 and ph4, BUFx2 on each launch flop's D, on hw, on the 4:2 inputs and on de and do | tx_clkin for the clocks, a kit flop's D for the data | the deck, in every run (12 s of wall time at ss) |
| launch | BUFx2 and BUFx4 on ck2q, BUFx2 on each hw_next | hw_launch | the deck's result at tt, ss and ff, stated in the bench; other corners run the deck (35 to 41 CPU-s) |
| deserialiser | the BUFx8 that drove the twelve BUFx8 clock drivers, and the drivers | line capacitor, pad capacitance and rx_term | the same (the deck took 34 s of wall time at ss) |

The launch bench runs its deck at its own 500 ps period, because the kit cells' delay depends on how long they sat still: at a 125 ps period the source reached ck2q 4.7 ps earlier than the kit cells had at ss.

Kit cells that are part of what is measured or that load a block stay: the hand-off bench's eight DFFHQNx1 launch flops on ck2q, the BUFx4 input on ck1, the BUFx2 inputs on rd and rck2 of the deserialiser, the four 8:4 latches on hw of the launch bench, and the deserialiser's line-rounding capacitor.

The twelve BUFx8 of the deserialiser pull up and down with unequal strength, so the bench used to shorten their pulse, in a second preview run, until the clock pad had a 50 % duty cycle at its mean. The source is symmetrical, so it gives that duty cycle with no trim, and the bench now runs one preview. Its resistance is the one that gives the pad the swing of the drivers on the trimmed pulse (74.4, 41.8 and 31.2 ohm at ss, tt and ff), and its edge stays that of the pulse that fed the drivers, because the pad's 515 fF (at ss) set most of its edge. The bench prints `clock_source_ohm` in place of `clock_source_trim_ps`.

The stated sources are what the decks gave: for the deserialiser in the runs `des_ss_4`, `des_ff_1` and `des_tt_1` under build/work/short, which ran the deck and whose figures agree with the final runs within 0.01 ps, and for the launch bench from `bench_sources()` of the bench at each corner, outside a bench run.

ngspice's `pwl()` in a B source carries its last segment on past its last point. A data source that ended on a ramp therefore ran on to several volts in the first runs, and `sources.data` now ends every source with a point one second after its last change, which holds the last level.

### Start-up

The deserialiser ran 32 bits and 2 ns before the first compared word. rck holds its phase within 0.03 ps from 1 ns on, and the words at rd are right from 0.75 ns on (both read from the waveforms of the run before). The bench now starts its PRBS7 16 bits later, sends 16 bits and reads from 1 ns on, so its run is the run before 16 UI earlier, with the same bits compared (44 and 28 at ss and tt, 46 and 34 at ff). The hand-off bench's probe run, which finds the dividers' phase for the capture sweeps, stops at 0.75 ns in place of 1 ns; ck2 keeps its phase from its first fall at 0.52 ns at ss. The capture sweeps start 0.5 ns earlier with it and keep every sweep point.

### Cost and figures

We ran each bench at each corner with `signoff sim signoff/rocpet.toml BENCH --corner C --out build/work/short/BENCH_C_N`, before on the tree at commit 98717da and after on the changed benches, transistors, schematic. The machine ran other benches and lane runs beside these (load average 10 to 14 on 8 cores), so all CPU figures are inflated by up to a third against an idle machine, and before and after did not share the machine in the same way. The CPU is user plus system time of the whole command from GNU time, and after the change also the bench's own `cpu_total_s`.

| Bench | Corner | CPU before | CPU after (cpu_total_s) | Wall before / after | Time points before / after |
|---|---|---|---|---|---|
| des | ss | 369.8 s | 131.0 s (128.6) | 6:17 / 2:14 | 11,323 / 7,246 |
| des | ff | 357.7 s | 129.3 s (127.2) | 6:09 / 2:10 | 11,342 / 7,313 |
| des | tt | 407.8 s | 155.5 s (153.3) | 6:57 / 2:36 | 11,231 / 7,212 |
| hwlaunch | ss | 156.7 s | 116.7 s (114.5) | 2:41 / 1:59 | 13,095 / 11,930 |
| hwlaunch | ff | 153.7 s | 103.7 s (101.4) | 2:39 / 1:52 | 13,084 / 11,930 |
| hwlaunch | tt | 159.2 s | 104.2 s (102.0) | 2:40 / 1:46 | 13,067 / 11,930 |
| handoff | ss | 518.8 s | 441.9 s (438.9) | 8:50 / 7:24 | 14,898 / 13,726 |
| handoff | ff | 580.1 s | 471.6 s (468.8) | 9:45 / 8:37 | 15,079 / 14,138 |
| handoff | tt | 595.8 s | 459.5 s (456.6) | 9:58 / 7:50 | 14,832 / 14,171 |

The deserialiser lost 62 to 65 % of its CPU: the thirteen BUFx8 were about a third of its devices and most of its nodes, the second preview run is gone, and its main deck is 0.75 ns shorter. The launch bench lost 26 to 35 %, all from its eleven kit buffers and their breakpoints. The hand-off bench lost 15 to 23 %. Its pattern run (the whole transmit chain to the pad, with the eight kit launch flops) takes about 60 % of it and lost only 8 % of its time points, because the kit cells that drive it were a small part of the deck.

Of the figures, the hand-off bench kept its latencies within 0.1 ps at every corner (`ck1_source_latency_ps` 161.1 to 161.2 at ss, `ck2q_source_latency_ps` 109.2 to 109.2 at ss and 84.5 to 84.5 at tt) and its delays within 0.1 ps. Its capture slacks moved within the 15, 7 and 10 ps steps of the short run's coarse sweeps: each slack is the measured offset of the last point that caught the new value or of the first from which every point kept the old one, and the points now land elsewhere on the capture edges, because the sources' delays at the latch inputs differ a little from the kit buffers' and the sweeps start earlier. The largest moves are `setup_slack_ps` 66.7 to 63.6 ps at tt and `hold_slack_ps` 410.8 to 397.7 ps at ff. At ff the 8:4 point that kept the old value at −7.2 ps before now lies at −8.7 ps, where some bits take the new value and some keep the old, so the hold limit is the next point, 14.7 ps later; the points that caught the new value end at −22.1 and −23.6 ps, so the capture window itself did not move by more than the 1.5 ps shift of the points.

The launch bench's clock-to-output moved by 0.1 to 0.4 ps. Its setup and hold moved by up to 0.8 ps (setup 12.7 to 13.5 ps and hold 6.1 to 6.9 ps at ss), which is the spacing of its sweep points: the sweep limits of each flop moved by 0.3 to 0.4 ps at ss, and the check run, aimed 1 ps inside the merged limit, landed 0.8 ps further out. ck2q crosses within 0.9 ps of where the kit cells put it, with 20-80 % edges of 16.9 and 16.7 ps against 17.0 and 15.9 ps, and hw_next with 5.5 and 5.6 ps against 5.2 and 5.9 ps (ss).

The deserialiser's bits and checked bits are unchanged at every corner. At ff and tt every timing figure but `rck_phase_ps` moved by 0.32 ps or less, except `rck2_source_latency_ps` by −0.57 ps at tt. At ss the clock figures moved more: `rck2_source_latency_ps` 136.94 to 138.48 ps, `duty_error_ps` 0.377 to −0.387 ps, `rckb_skew_ps` −0.639 to −1.107 ps, and the 1:2 capture points by about 0.45 ps with them. The kit drivers gave the pad at ss a mean 37 mV below vdd/2 with a rising edge 14 % steeper than its falling edge, and the clock buffer's delay and duty cycle follow that shape. The source gives a pad centred on vdd/2 with equal edges (8.1 mV/ps at the mean), as the line driver of the lane does. `rx_power_mw` fell by 2 to 5 %, because the pad's mean sets the current in the clock termination, and `clock_pad_mv` by 1 to 2 %. `rck_phase_ps` moved by up to 0.93 ps: it was read in the second preview run, on a trial trim of the pulse, and is now read with the final clock.


### Not run

We did not run the long sweeps (`ROCPET_SWEEPS=1`, `make sweeps`), the wire-load runs at wscale 2 (`make wireload`) or the faults on these benches. The stated sources of the launch and deserialiser benches hold for wscale 1; at wscale 2 the loads grow by their wire capacitance, as they did under the kit cells.

## Hand-off and launch benches, second round

The hand-off bench launched the half-word with eight kit flops (DFFHQNx1) on ck2q, and the launch bench loaded hw with the four 8:4 latches (ser2_5latch), 240 of its 328 devices. Both benches now stand closer to the lane and cost less. No limit, checked bit, sweep point, capture or checked cycle changed, and every deck runs with KLU.

### Hand-off bench launched by hw_launch

The lane launches the half-word with hw_launch, eight transistor flops on the ck2q spine, and the 8:4 capture of hw from hw_launch is held by the hand-off bench. The bench's pattern run now holds hw_launch on ck2q in place of the kit flops, on the transmit supply as in the lane. Its hw_next inputs come from the bench's data sources behind the BUFx2 resistance (1200 ohm), and they change half a ck2q period before each launch edge, as the lane drives them.

The dividers power up in a state that depends on the whole deck. With the kit flops, ck2q rose one CK period after the first ph0 rise plus its source latency at ss, tt and ff. With hw_launch on ck2q, the ck2 divider starts the other way at ss, so that ck2q rises 250 ps later in its period. The pattern run therefore finds its launch edge while it runs. ngspice stops every 100 ps from 0.5 ns on, takes the last rise of ck2q, and goes on until that rise leaves hw_next time to change half a period after it. It then sets the source `vlaunch`, which shifts every hw_next source to that rise, and runs on for the pattern, one word more and the 1.3 ns latency bound. In these runs it found the edge at its first stop at tt and ff (366.7 and 348.4 ps) and at its third at ss (643.7 ps). The bench checks that no hw_next moves within a quarter period of any launch edge and that the settled edges launched the pattern in order, so a misplaced source stops the bench.

The pattern run ends 3.36 ns after its launch edge, which keeps the 24 compared bits, and so it is 0.2 ns shorter than before at tt and ff and 0.06 ns longer at ss. Each time point costs less, because each kit flop's extracted netlist holds 24 transistors, 386 resistors and 400 capacitors, where hw_launch holds 88 transistors and 33 capacitors for all eight bits. The pattern run took 24 to 27 % less wall time at ss, ff and tt, and the bench 11 % less CPU at ss, 15 % less at ff and 17 % less at tt.

Kit flops stay in two places where they do not launch anything: as the load of the trial sources in the deck that fits the data sources, and as the stand-in load of de and do in the short capture sweeps. hw_launch could take neither place without moving the fitted sources and the sweep figures, so it does not.

### Launch bench loaded by copies of the 8:4 input

Each hw output now drives a copy of the input stage of ser2_5latch that it drives in the lane, taken from the ser2_5latch netlist at run time: the master of d0, whose clocked inverter hw drives (3 and 2 fins) and whose output follows hw while the latch is open, with the wires of its two nodes. The inputs of d0 and d1 have the same master. The slave, the mux and the second master of each latch are gone, which leaves 168 devices. The time points did not change (9,215 in the sweep run and 2,715 in the check run), and every hw crossing after the power-up moved by at most 0.10 ps at ss (the first crossings at power-up by up to 0.29 ps), which is within the 0.5 ps step of the bench's sweep. Every printed figure is the same at ss, ff and tt.

### Runs and figures

We ran `signoff sim signoff/rocpet.toml hwlaunch --corner C --out build/work/short2/hwlaunch_C_before` and `_after`, and for the hand-off bench `signoff sim build/work/short2/rocpet.toml handoff --corner C --out build/work/short2/handoff_C_after2` (a copy of the configuration with hw_launch in the bench's cell list; `handoff_tt_after` at tt). The before runs ran the benches of commit ae31c4c, the launch bench at ss and ff in the checkout before the change and the other before runs from a copy of that commit. All are transistors, schematic. The machine ran other benches beside these (load average 2 to 7 on 8 cores). CPU is the bench's own `cpu_total_s`.

| Bench | Corner | CPU before | CPU after | Wall before / after | Pattern run, wall before / after |
|---|---|---|---|---|---|
| handoff | ss | 447.4 s | 396.5 s | 7:55 / 6:46 | 282 s / 212 s |
| handoff | ff | 489.9 s | 414.0 s | 8:48 / 7:40 | 309 s / 236 s |
| handoff | tt | 470.8 s | 390.2 s | 7:56 / 6:43 | 275 s / 200 s |
| hwlaunch | ss | 100.6 s | 47.3 s | 2:14 / 0:53 | |
| hwlaunch | ff | 102.5 s | 47.4 s | 2:13 / 0:53 | |
| hwlaunch | tt | 102.3 s | 50.1 s | 1:45 / 0:52 | |

| Hand-off figure | ss before / after | ff before / after | tt before / after |
|---|---|---|---|
| bits / bit_errors | 24 / 0, 24 / 0 | 24 / 0, 24 / 0 | 24 / 0, 24 / 0 |
| hw_to_de_ps | 607.9 / 603.5 | 613.2 / 611.1 | 611.1 / 608.3 |
| hw_to_q_ps | 752.6 / 749.3 | 749.5 / 748.0 | 750.8 / 748.7 |
| hw_to_pad_ps | 799.4 / 796.1 | 778.5 / 777.0 | 786.2 / 784.1 |
| launch_to_hw_ps | 69.3 / 18.5 | 36.7 / 10.2 | 49.2 / 13.4 |
| ck1_source_latency_ps | 161.2 / 160.0 | 99.2 / 98.7 | 122.6 / 121.9 |
| ck2q_source_latency_ps | 109.2 / 113.5 | 68.6 / 70.6 | 84.5 / 87.3 |
| setup_slack_ps (8:4) | 38.6 / 77.9 | 72.3 / 93.3 | 63.6 / 91.7 |
| hold_slack_ps (8:4) | 433.6 / 389.9 | 397.7 / 374.5 | 421.8 / 390.4 |
| setup_slack_42_ps | 44.3 / 47.0 | 78.1 / 79.7 | 66.7 / 68.7 |
| hold_slack_42_ps | 188.2 / 185.9 | 160.5 / 159.3 | 172.7 / 171.1 |
| ck_to_de_ps | 55.9 / 56.6 | 34.7 / 35.2 | 42.4 / 42.9 |
| setup_slack_21_ps | 58.9 / 58.7 | 78.5 / 78.5 | 72.4 / 72.4 |
| hold_slack_21_ps | 40.6 / 41.5 | 22.1 / 21.8 | 27.8 / 28.3 |

The 8:4 slacks moved most, because hw now follows ck2q by hw_launch's clock-to-output in place of the kit flop's, 51 ps earlier at ss and 27 ps at ff. The capture sweeps are the same decks as before, so their capture limits did not move, and the slacks moved with the arrivals that the pattern run measures. hw_launch loads ck2q more than the eight kit flop clock pins did, so ck2q's source latency grew by 4.3, 2.0 and 2.8 ps at ss, ff and tt, and the delays counted from ck2q shrank by about as much. ck1's source latency moved by −1.2, −0.5 and −0.7 ps. The flow's constraints carry both latencies, so they should take the new values (ck1 160.0 and ck2q 113.5 ps slow, ck1 98.7 and ck2q 70.6 ps fast).

| Launch figure | ss before / after | ff before / after | tt before / after |
|---|---|---|---|
| bits / bit_errors | 40 / 0, 40 / 0 | 40 / 0, 40 / 0 | 40 / 0, 40 / 0 |
| setup_ps | 13.5 / 13.5 | 7.5 / 7.5 | 11.1 / 11.1 |
| hold_ps | 6.9 / 6.9 | 5.0 / 5.0 | 4.7 / 4.7 |
| window_ps | 20.4 / 20.4 | 12.5 / 12.5 | 15.8 / 15.8 |
| clock_to_q_rise_ps | 24.2 / 24.2 | 13.8 / 13.8 | 17.7 / 17.7 |
| clock_to_q_fall_ps | 19.3 / 19.3 | 10.8 / 10.8 | 14.0 / 14.0 |
| clock_to_q_ps | 24.2 / 24.2 | 13.8 / 13.8 | 17.7 / 17.7 |
| check_fallbacks | 1 / 1 | 1 / 1 | 1 / 14.0BACKS |

### Not run

We did not run the long sweeps (`ROCPET_SWEEPS=1`), the wire-load runs at wscale 2 or the faults on these benches, and we did not run the hand-off bench at any corner but ss, ff and tt. The launch edge search has been seen to find the edge in both divider states that these runs met, and its checks stop the bench in any other case rather than let it compare a misplaced pattern.

## Calibration and slicer offset benches

We cut the zq and offset benches with the cuts of the plan. The kit buffers that only drove the bench became sources behind a resistor with the buffers' edges and delays, start-up time that no check reads went, and the decks whose operating point starts from a singular matrix now take source stepping to it. No draw, seed, search step or case was removed, and every deck runs under KLU. All figures below are from transistors, schematic, on a machine shared with other runs.

### Offset bench

The slicer's clock was a tanh source into a BUFx4. It is now a source of linear ramps behind 600 ohm, which lies between BUFx4's output resistance at its two rails (731 ohm high and 536 ohm low at tt, from a DC run of the kit cell). The bench first runs one short deck with the BUFx4 on a copy of the slicer's load and seven ramp sources of 6 to 30 ps behind the resistor, each on its own copy of the load. The source takes the ramp whose 20-80 % edge at the slicer matches the mean of the buffer's rise and fall, and the buffer's rise and fall delays at vdd/2. Each draw's clock crossings are checked against the buffer's within 0.5 ps, and the bench prints the worst as `clock_error_ps` (at most 0.06 ps in the runs below). The first clock edge now comes 40 ps into the run instead of one period, since the run starts from an operating point.

We tried a tanh clock behind the resistor first. With the 15 to 25 ps edges that the slicer's load needs, it stayed about 2 % of vdd short of each rail, and at ss 8 draws balanced against 2 before, so we use linear ramps, which reach the rails.

Clock at the slicer, kit buffer against the source (runs `offset_C_3` below):

| Corner | 20-80 % rise / fall, buffer | 20-80 % rise / fall, source | 10-90 % rise / fall, buffer | 10-90 % rise / fall, source |
|---|---|---|---|---|
| tt | 10.38 / 9.95 ps | 10.23 / 10.07 ps | 15.38 / 14.58 ps | 13.92 / 13.88 ps |
| ss | 15.29 / 14.84 ps | 15.12 / 15.00 ps | 22.73 / 21.84 ps | 20.32 / 20.17 ps |
| ff | 7.83 / 7.37 ps | 7.53 / 7.36 ps | 11.56 / 10.87 ps | 10.66 / 10.50 ps |

### zq bench

The comparator's strobe came from a BUFx2 and a BUFx4. It is now a linear ramp behind 600 ohm, matched in the same way on a deck of the same run. There the buffers drive as many comparators as the decks that use the strobe (one for the in-system searches, sixteen for the offset search), and ramps of 4 to 192 ps each drive one comparator behind that many times 600 ohm with that fraction of the strobe wire, which is the node of that many equal comparators. Each deck's strobe crossing is checked within 0.5 ps of the buffers' (`comp_strobe_error_ps`, at most 0.23 ps).

Every comparator deck now starts from its operating point, where the comparators sit precharged on settled inputs as after the logic's settle cycles, and strobes 10 ps in. Before, the in-system decks strobed 200 ps in, and the offset-search decks started from initial conditions and held their inputs with bench switches for 550 ps until the first precharge kick had drained. A bench monitor in each deck, the least over its comparators of the output's distance from vdd/2 times the latch's split, stops the run once every latch has split and every output sits at the rail of its split. A deck whose comparators have not all decided runs on to the read 450 ps after the strobe, as before. Nothing pauses the run before the monitor fires, so its time points up to there are those of a run to the read (checked on one deck). A first version paused the run every 25 ps to test the outputs, and the pauses changed the time steps enough to flip a decision whose probe lay within a few microvolts of the trip point.

The decks with zq_replica or kit buffers start their operating point from a singular matrix. Gmin stepping then took 300 to 460 Newton iterations, and source stepping (`.option gminsteps=0`) takes 80 to 180 to the same point, within 3 uV at the comparator's inputs. The sixteen-comparator decks get a node-set guess of the precharged state, which takes their operating point from 168 to 19 iterations.

The train and lane benches take the comparator's offset on ideal sources from the same code. That search was one deck a step with a straight and a swapped strobe 1.55 ns apart, from initial conditions, and is now the same two one-strobe decks a step.

### Cost

The table gives the CPU time of one run, as user and system time of `time signoff sim signoff/rocpet.toml BENCH --corner C --out ...`, with the bench's own `cpu_total_s` after the change in brackets. Before is commit 98717da. At ss the zq bench of 98717da stops under KLU (the in-system deck's kit strobe buffer gives "timestep too small" at its first time point), so its before figure is the same code with KLU off.

| Bench, corner | Before | After | Runs |
|---|---|---|---|
| offset, tt | 165 s | 96 s (94.4) | offset_tt_base, offset_tt_3 |
| offset, ss | 146 s | 93 s (91.2) | offset_ss_base, offset_ss_3 |
| offset, ff | 123 s | 85 s (82.8) | offset_ff_base, offset_ff_3 |
| zq, tt | 276 s | 123 s (120.2) | zq_tt_base, zq_tt_6 |
| zq, ss | 330 s, KLU off | 137 s (135.5) | zq_ss_base_noklu, zq_ss_6 |
| zq, ff | 266 s | 120 s (118.2) | zq_ff_base, zq_ff_6 |
| zq_comparator of train and lane, tt | 135 s | 29 s | `zq.comparator_offset()` run by hand at 98717da and after |

Where the zq bench's time goes at tt, seconds of wall time a step of one run on one thread (zq_tt_base, zq_tt_6):

| Step | Before | After |
|---|---|---|
| replica tables | 28 | 36 |
| driver impedance table, the driver bench's deck (its static kit buffers became resistors in a change of its own between these runs) | 64 | 47 |
| strobe decks | | 5 |
| in-system searches, 32 decks | 69 | 13 |
| offset search, 18 decks | 116 | 33 |

The driver impedance deck is now the longest step. Its code windows are 100 ps long, and at tt the pad currents settle to within 1e-5 of their read value 56 ps after each code step. A hand run of `driver.impedance_table()` at tt with 70 ps windows, on the deck as it now stands with resistors for the static buffers, gave the same table within 1.4e-7 and took 38.6 s of CPU, against 49 to 57 s of wall time for the 100 ps windows in the zq runs.

### Figures that moved

The slicer offset rows moved by 0.001 mV at every corner, against the search's 0.125 mV bracket. Of the other offset figures, the ss memory band moved by two steps of its ramp (0.248 to 0.347 mV), as seed 1001 alternates over one more cycle at each end of its band. That band follows the waveform of the clock beyond its matched 50 % times and 20-80 % edges. The kit buffer on the new 40 ps start gives 0.248 mV, and so did the tanh clock, while a 1500 ohm source with the same 20-80 % edge gave 0.347 mV as the 600 ohm one does (seed 1001 alone, run by hand). At tt and ff the band moved by under 0.001 mV.

| Figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| sigma_mv | 5.947 / 5.946 | 5.976 / 5.975 | 5.952 / 5.951 |
| mean_mv | 0.1541 / 0.1499 | 0.0452 / 0.0296 | 0.2478 / 0.2460 |
| worst_mv | 14.47 / 14.47 | −15.35 / −15.27 | 14.63 / 14.63 |
| balanced_draws | 0 / 0 | 2 / 1 | 0 / 0 |
| hysteresis_widest_mv | −0.3244 / −0.3581 | −0.4583 / −0.5078 | −0.2780 / −0.2781 |
| memory_band_mv | 0.1481 / 0.1480 | 0.248 / 0.347 | 0.1468 / 0.1473 |

In the zq bench, every figure from the replica and driver tables is unchanged, and the in-system offsets moved by under 3 uV. In one run of an earlier version that differed only in the strobe decks' trial ramps (zq_ff_5), the last probe of the ff pull-down search, 0.4477 mV at the inputs as before, decided the other way and the trip moved by one step of the search (0.163 mV). That probe lies within the simulator's own scatter of the trip point. The offset of the first draw moved by one search step at tt (0.078 mV) and two at ff, where a run with the kit buffers in place of the strobe source and everything else as after gave the before value on the straight side, so the source's strobe, which reaches vdd sooner above 80 % than the loaded buffer, accounts for it. The comparator's decision time follows the same faster top of the strobe edge.

| Figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| sys_swap_residual_mv | 0.0365 / 0.0387 | −0.0530 / −0.0515 | −0.0402 / −0.0389 |
| sys_pd_swap_residual_mv | −0.0026 / −0.0027 | 0.0023 / 0.0015 | −0.0406 / −0.0405 |
| comp_offset_mv | 3.398 / 3.320 | 3.945 / 3.945 | 3.398 / 3.242 |
| comp_sigma_mv | 2.170 / 2.174 | 2.277 / 2.260 | 2.170 / 2.161 |
| comp_swap_residual_mv | 0.039 / 0.039 | 0.039 / 0.039 | 0.078 / 0.078 |
| comp_decision_ps | 52.78 / 50.35 | 78.34 / 74.30 | 39.13 / 37.85 |
| cal_zpu_ohm, cal_zpd_ohm | 49.95, 50.01 / same | 50.87, 51.15 / same | 49.79, 50.57 / same |

The train and lane benches' comparator offset on ideal sources at tt moved from 3.398 and −3.477 mV (straight and swapped) to 3.242 and −3.320 mV, its sigma from 2.176 to 2.162 mV. The same decks with the kit buffers in place of the strobe source gave 3.242 and −3.320 mV as well, so the move comes from the start of the run. The old deck strobed 200 ps after the first precharge kicked the inputs, and the new one strobes on settled inputs.
