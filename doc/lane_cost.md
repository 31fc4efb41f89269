# Lane bench

The lane bench (rocpet/lane.py) runs every block of the data path in transistors at the codes that the logic finds on the model, so each of its corners is the longest run of the sign-off. We aim to keep one corner within about 40 minutes of wall time and 65 minutes of CPU time on an idle 8-core machine. The bench runs its decks side by side for this, each ngspice on one thread in its own folder under the run folder.

## Steps of one corner

| Step | Runs side by side | Simulated | Folder |
|---|---|---|---|
| calibration | zq_replica tables and zq_comp offset, kit buffer delays; then the model program with `--calibrate-only` on those two tables | short decks | zq_replica, zq_comparator, bench_cells |
| 32-bit run | lane deck with 4 half-words at the calibrated zpu and zpd and every other code at 0; beside it the other block decks of the model (tx_pe taps, clock path, clock delay, slicer instant, channel loss) and the pad step decks at the calibrated codes | 4.2 ns of lane deck | lane_short and one folder a deck |
| training | the model program at code 0 (`--codes 0,0,0,0,0`) for its own clock-to-data offset, then link-up with `--clock-shift-ps` set to the lane's offset less the model's | model | params.txt, model_code0_eye.txt, model_eye.txt, training_trace.txt |
| full run | two segments of the lane deck at the trained codes, 18 half-words each | 12.62 ns each at tt | lane_1, lane_2 |
| comparison | the model's eye at the trained codes against the lane's | model | |

The model's block decks are the train bench's own (rocpet/benches/train.py), run again in the lane's folder, because benches share no results. The pad step decks run at the calibrated codes here, where the train bench takes them at the reset code, so the model's pad swing follows the driver that the lane really has.

No code comes from the transistor waveforms. The 32-bit run gives the model only its clock-to-data offset: the sampling phase of RCK and RCKB against the centre of the RX pad crossings, plus the slicer's sampling instant, is set against the same quantity of the model at code 0, and the difference becomes the model's clock shift. This carries the serialiser's clock-to-output, the clock buffer under a real line waveform and the lane's own threshold draws into the model (design review case R6). The lane then prints its sampling margins beside the model's.

## Segments

Each segment powers up from zero on its own. Segment 1 starts the victim at PRBS7 bit 0 and segment 2 at bit 144, and the aggressors start 42 and 85 bits further on in each, as in one run of 36 half-words. The two segments run on the same clock grid, because both start from the same power-up, so one UI grid taken from the RX pad crossings of both serves both.

The figures pool the segments as follows:

- `bit_errors`, `bits`, `latch_bit_errors`, `latch_bits` and `pad_bit_errors` are sums over the segments. A segment counted twice is refused.
- The eye is taken over the UIs of both segments laid end to end, so its width closes on every crossing of either segment and its height on the worst bit of either.
- The sampling-point margins use the median sampling phase of the even and odd slicers over both segments, plus the slicer's aperture from its block deck, so they are taken at the decision instant, as the model's are.
- Energy per bit is the energy of both segments over the total number of compared bits.
- `latency_ns` and `launch_clock_to_q_ps` are the larger of the two segments.
- `vref_error_mv` is the mean of vref over the compared bits less the middle of the settled one and zero levels at the RX pad (after three equal bits).

## Data-dependent jitter and emphasis

The 32-bit run and the first segment both start at PRBS7 bit 0 with the same aggressor offsets, so over the same bits their RX pad waveforms differ by the emphasis codes alone. The bench keys each RX pad crossing by the bit that it begins, after aligning the pad bits with those sent, takes the bits that both runs carry (from bit 5, once the power-up state has left the history, to bit 31), and prints the peak-to-peak spread of those crossings at code 0 (`ddj_code0_ps`) and at the trained codes (`ddj_trained_ps`). `emphasis_pays` is 1 when the trained spread is the smaller, and also when training holds every tap at 0, which the run then says in a note. `ddj_full_run_ps` is the spread over every crossing of both segments.

## Aggressor drivers

Each aggressor's tx_driver is driven by kit inverters of the low-threshold library, one group on each enabled leg (rocpet/aggressor.py). The pull-up groups carry the p fins of the tx_predrv output stage and the pull-down groups its n fins, because a kit inverter has equal p and n fins while tx_predrv's output stage has 1.5 times as many p fins. This matches the victim's pad edges within 1 ps at tt, ss and ff with 74 to 114 devices an aggressor at the lane's codes, against 128 for a copy of tx_predrv. The single INVx8 per polarity that it replaces drove 390 to 618 fins of leg gates and gave edges 2.6 to 10.6 ps slower than the victim's, with 20 to 40 % less crosstalk at the victim's far end (design review case L5).

The edges were compared on hand decks at the lane's codes (tt 32/32, ss 55/52, ff 17/18), outside the repository. Each deck held the victim's tx_predrv and tx_driver behind a kit buffer, the new aggressor on one outer line and a tx_predrv copy on the other, all three carrying PRBS7 at offsets 0, 42 and 85 for 136 bits, on the 2 mm channel with 150 fF pads and rx_term at the far ends, at a 1 ps maximum step. The edge is the median 20-80 % time at the near pad, each edge timed against its own step (`aggressor.edge_times`). Transistors, schematic:

| Corner | Victim rise / fall | New aggressor | tx_predrv copy | Single INVx8 (before) |
|---|---|---|---|---|
| tt | 9.38 / 9.62 ps | 9.35 / 10.09 ps | 9.45 / 9.56 ps | 11.98 / 15.05 ps |
| ss | 10.69 / 11.37 ps | 10.46 / 12.06 ps | 10.74 / 11.53 ps | 15.41 / 21.99 ps |
| ff | 8.23 / 8.27 ps | 8.12 / 8.44 ps | 8.29 / 8.14 ps | 9.44 / 11.76 ps |

Crosstalk at the victim's far end on the same decks, victim held low and one aggressor toggling:

| Corner | New aggressor | tx_predrv copy | Single INVx8 |
|---|---|---|---|
| tt | +5.40 / −5.87 mV | +5.42 / −5.66 mV | +4.43 / −4.57 mV |
| ss | +5.63 / −5.46 mV | +5.56 / −5.90 mV | +4.91 / −4.65 mV |
| ff | +6.44 / −6.73 mV | +6.52 / −6.48 mV | +3.94 / −5.67 mV |

The lane prints the same edge measure for the victim and both aggressors over its full run, and the row aggressor_edge holds their largest difference within 1 ps.

## Half-word launch

The half-word now enters the lane deck as hw_next and is launched by hw_launch on ck2q, so ck2q carries its real load of eight flop clock pins. The bench drives hw_next from kit buffers and changes it half a ck2q period after each ck2q rise, which leaves the flops' setup and hold equally wide. The latency starts at the ck2q edge at hw_launch's clock pins, and `launch_clock_to_q_ps` is the largest delay from that edge to a change of hw at the flop outputs in the full run.

The short run is made before ck2q's phase is known, so its hw_next changes on a fixed grid from the first launch time. Only the pad waveforms and the clocks are read from it.

The flops load ck2q differently in each state, so with hw_launch in the deck the ck2q edges move by up to 1.0 ps with the data (tt). The bench checks every ck2q edge of each segment against the grid from the short run within 5 ps, which is small against the 250 ps that hw_next keeps from either edge, and times the latency from the segment's own ck2q edge.

## Time step

We kept the 1 ps maximum step. A 2 ps step was compared with it on the short run of the first lane at tt (10 half-words, 7.7 ns, no hw_launch yet). The 1 ps deck was the bench's own (`signoff sim signoff/rocpet.toml lane --corner tt --at wscale=1`), and the 2 ps deck was a hand copy of it with only the maximum step of its `tran` line changed, run with `ngspice -b` on one thread. Every crossing of both runs was paired in order, at vdd/2 for the logic nets and at vref for the RX pad, by a short script that is not kept in the repository. The CPU time of the 1 ps run was sampled with ps while it ran, and that of the 2 ps run was taken from GNU time.

| Item | 1 ps | 2 ps |
|---|---|---|
| time points | 14,099 | 10,319 |
| CPU time (machine shared with other runs) | about 950 s | 789 s |
| simulated time per CPU second | about 8.1 ps | 9.8 ps |

| Signal | Crossings | Worst difference, whole run | Worst difference after 1.2 ns |
|---|---|---|---|
| TX pad at vdd/2 | 53 | 0.239 ps | 0.161 ps |
| RX pad at vref | 53 | 0.257 ps | 0.173 ps |
| rck, rckb | 118, 117 | 0.344, 0.378 ps | 0.304, 0.350 ps |
| dec_e, dec_o | 33, 19 | 0.423, 0.459 ps | 0.423, 0.459 ps |
| ck2q | 31 | 0.210 ps | 0.018 ps |
| rck2 | 30 | 0.468 ps | 0.404 ps |
| rd0 to rd7 | 5 to 10 each | 1.143 ps (rd2 at 0.107 ns) | 0.517 ps (rd2 at 1.209 ns) |
| RX pad voltage | | 3.50 mV (at 0.43 ns) | 2.54 mV |
| TX pad voltage | | 9.69 mV | 5.75 mV |

The 2 ps step moves the sampling clocks and the latch decisions about 0.3 ps later on average. It fails the comparison that we set before the runs (every crossing within 0.5 ps, pad voltage within 3 mV): the rd outputs miss it during power-up and at the start of the clocks, and the RX pad voltage misses it during power-up. The pad voltages are compared point by point, so on the TX pad's fast edges they mostly show the small shift in time. The 2 ps step would have saved 17% of the CPU time.

## Bench phases

The eight bench phases were pulse sources into kit buffers. ngspice sets a breakpoint at each of a pulse's four corners and shortens its time step after every breakpoint, and at 8 GHz the eight phases set one every 4 ps on average. On the segment of the first lane at tt in the sign-off of commit 5f9a37f, 5,925 of the 24,675 time points fell within 0.3 ps after a phase corner, against about 1,850 for points spread evenly.

Each phase is now a B source, vdd/2 · (1 + tanh(K · (sin(ω(t − t0)) − c))), held at 0 until the trough of its sine (rocpet/sources.py). c sets the time above vdd/2, which is the pulse's high time less the phase buffer's skew, and K gives the mid-level slope of the 10 ps ramp that it replaces, so the wave crosses vdd/2 at the same times with the same slope. It has no breakpoints.

| Run | Pulse phases | B-source phases |
|---|---|---|
| first 1.6 ns of the 32-bit deck at tt, hand copy run with `ngspice -b` | 164 s CPU, 2,659 points | 111 s, 1,642 points |
| lane at tt, 32-bit run | 10.1 min CPU (sign-off of 5f9a37f) | 6.3 min (`make lane CORNER=tt`) |
| lane at tt, each segment | 33.4 to 33.5 min CPU | 22.2 to 22.3 min |
| lane at tt, every simulation | 90.8 min CPU | 62.4 min |

In the hand comparison every clock and pad crossing moved by a constant 0.12 to 0.26 ps, the kit buffer's delay with the new input shape, with a spread under 0.06 ps. The lane at tt trained to the same codes, and its eye moved from 0.9538 to 0.9530 UI and 255.88 to 255.74 mV, its latency from 0.8440 to 0.8441 ns and its crossing spreads from 1.930 / 1.460 ps to 1.973 / 1.492 ps at code 0 and trained codes. The runs of the two columns did not share the machine in the same way, so the CPU figures of the lane compare runs at different loads.

## Length of the 32-bit run

The 32-bit run launches 4 half-words and stops 1.0 ns after the last launch, which is enough for its bits to reach the RX pad (4.2 ns of lane deck, against 4.7 ns when the run ended 1.5 ns after the last launch). It gives the model its clock-to-data offset and the crossings at code 0. Its tap fit of the data-dependent jitter (`ddj_tap1_code0_ps` and so on) rests on about 15 edges and is printed for reference only. On the earlier 1 ps waveforms of the first lane at tt, cutting the run from 10 to 4 half-words moved the sampling phase by 0.4 ps at most.

## Progress lines

ngspice in batch mode reports the simulated time on its output about every quarter second of CPU time (`Reference value : ...`, separated by carriage returns). The bench reads each run's output while it runs and prints a line to stderr every two minutes for every deck still running, for example:

```
lane: short run at 2.28 ns of 4.70 ns simulated (49%), 6 min 00 s elapsed
lane: emphasis shift table running, 2 min 00 s elapsed
lane: full run, segment 1 of 2 at 9.08 ns of 12.62 ns simulated (72%), 24 min 01 s elapsed
lane: full run, segment 1 of 2 finished, 12.62 ns simulated in 32 min 18 s, ngspice CPU time 30 min 49 s
```

A line when each deck ends gives its wall time and the CPU time of its ngspice process. The lines are worded so that they never take the form `name = number`. The reader was tried on an RC deck of 400 ns run twice side by side, which printed its lines as expected.

## make lane and make wireload

The doubled wire-load row of the limits has `at = {wscale = 2.0}`, so `signoff sim` adds a wscale 2 run to every lane run. `make lane CORNER=C` passes `--at wscale=1` and runs the lane once, in the one run folder `tt_wscale_1.0`. `make wireload` runs the short benches and the lane at ss with wscale 1 and 2 and prints the table of doc/wireload.md. `make split CORNER=C` runs the lane twice with `ROCPET_SUPPLY` set, once with vdd_tx and vdd_clk at 0.735 V and vdd_rx at 0.665 V and once the other way round; the aggressors and the bench cells stay at the corner's supply, and vref and the clock buffer's self-biased nodes start at half of vdd_rx.

## Measured cost

The lane on trained codes was run once at each corner with `signoff sim signoff/rocpet.toml lane --corner C --at wscale=1` (transistors, schematic), which is `make lane CORNER=C`. Other runs shared the 8 cores at the time (load average 6 to 9 for tt, 11 to 19 for ss and ff, which ran beside two split-supply lane runs), so the wall times are longer than on an idle machine.

| Step | tt wall time | tt ngspice CPU time |
|---|---|---|
| zq decks and the model's calibration | 1.0 min | |
| 32-bit run (4.2 ns), block decks beside it | 8.6 min | 8.2 min |
| model at code 0, training | under 10 s | |
| full run, each segment (12.62 ns) | 31.7 min | 27.9 and 28.1 min |
| the whole bench | 41.3 min | 73.2 min for every simulation |

The segments advanced about 7.5 ps of simulated time per CPU second. On an idle machine the bench's longest chain (calibration, 32-bit run, one segment) comes to about 38 minutes, within the 40 minutes that we aim at, but we have not run it on an idle machine. The CPU time, 73 to 82 minutes over the three corners, is above the 65 minutes of the plan, because the 2 ps step was not taken (above), each segment simulates its own power-up and latency (about 3.6 ns), and the model's block decks (about 12 CPU-min) now run inside the lane bench as well as in the train bench.

In the clean-clone sign-off at commit 0e7103f, with breakpoint-free bench phases and four lane runs beside the other benches, the 32-bit run took 13.5 to 15.3 min of wall time (7.3 to 7.6 min of CPU), each segment 27.8 to 29.7 min (22.9 to 24.6 min of CPU), and a whole lane run 46.5 to 49.8 min and 63.4 to 70.1 CPU-min. In the clean-clone sign-off (.ci/run at commit a8665bf), with four lane runs and the other benches sharing the 8 cores, the 32-bit run took 10.4 to 13.2 min of wall time (8.0 to 8.7 min of CPU), each segment 31.0 to 32.5 min (29.9 to 31.1 min of CPU), and a whole lane run 46.7 to 49.6 min and 77.0 to 81.7 CPU-min. The README gives the figures of these runs and of the sign-off.

## Train bench

The train bench runs the model's block decks three at a time and then the model program. The decks start longest first: the tap-1 sweep of tx_pe, the clock path, the slicer's sampling instant, the sweep of taps 2 and 3, the zq_comp offset, the clock delay, the driver table, the zq_replica tables, the two pad step decks and the channel. It prints the wall and CPU time of each deck (`wall_NAME_s`, `cpu_NAME_s`) and of the whole run (`wall_total_s`, `cpu_total_s`). The lane runs the same decks beside its 32-bit run, with both tap sweeps in one job one after the other.

The clock-delay deck now powers up from zero at every corner. Its operating point failed at ss and ff in every run we have, after 27 to 49 s of wall time in the clean-clone sign-off, and the deck was then run again from power-up. At tt the power-up run gives the delay of the operating-point run to within 0.001 ps (172.687 ps), and at ss and ff it is the same run as before (234.193 and 132.746 ps).

The tap table is now two decks, because one sweep of every tap at once charged tap 1 and taps 2 and 3 with each other's moves (Doubled wire loads, What moves). The second deck costs 80 to 165 CPU-s. At ff both tap decks stop at a 2 ps step during the power-up (a singular matrix in the kit buffer on ck, at 0.52 ns, with KLU and with SPARSE) and are run again at 1 ps, which wastes about 8 CPU-s each. A 1.5 ps step stopped the same way.

We ran the bench before and after these changes back to back at each corner with `signoff sim signoff/rocpet.toml train --corner C`, on this machine shared with other runs (load average 3 to 7). The run before used the bench's script as at commit b77cd85, with only the per-deck CPU print added, in a copy of the same tree. Transistor schematics.

| Corner | Wall time, before / after | CPU time, before / after | Tap decks, CPU before / after | Clock delay, CPU before / after |
|---|---|---|---|---|
| tt | 4.65 / 4.22 min | 10.6 / 12.6 min | 136 / 149 + 82 s | 61 / 50 s |
| ss | 4.86 / 3.99 min | 12.6 / 11.8 min | 173 / 134 + 89 s | 86 / 56 s |
| ff | 5.30 / 5.67 min | 14.1 / 16.6 min | 266 / 268 + 164 s | 66 / 69 s |

The clock-path deck, which did not change, took 118 to 164 CPU-s at ss from run to run, so differences of 15% in a deck's CPU time are within the spread of this machine. The zq module was being changed while these runs were made, so the zq decks did not run the same code before and after. Earlier single runs at a load average of 7 to 11 gave 4.0 to 5.6 min before and 5.3 to 7.1 min after, and the sign-off's runs, which shared the cores with four lane runs, took 10.8 to 11.3 min for 9.9 to 11.7 CPU-min.

The bench stays above the plan's 12 CPU-min at ff, and its wall time in the sign-off depends on how many lane runs share the cores with it. Of the decks that come from the other benches the largest are the clock path (118 to 164 CPU-s), the zq_comp offset search (75 to 118 CPU-s, ten runs in a row) and the driver table (38 to 60 CPU-s).

The clock-delay, clock-path and slicer decks now take their bench clocks from breakpoint-free sources, the slicer decks a 2 ps maximum step, and the clock-path deck skips gmin stepping, which failed before source stepping found its operating point in every run. Against the same decks at 1 ps, the slicer's offset moved by 0.04 mV and its sampling instant by 0.07 ps at most (0.11 ps on the falling edge at ff), and the clock-path figures stayed within 0.06 ps. A 2 ps step aborted the clock-path deck at tt, and moved the clock delay by 1 ps with no gain. The CPU of each deck in `signoff sim signoff/rocpet.toml train --corner C`, before in the clean-clone sign-off at commit 5f9a37f and after in runs beside other runs on this machine (transistors, schematic):

| Deck | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| slicer instant | 166 / 67 s | 158 / 51 s | 178 / 89 s |
| clock path | 175 / 100 s | 152 / 69 s | 177 / 125 s |
| clock delay | 61 / 55 s | 57 / 37 s | 58 / 57 s |
| whole bench | 893 / 734 s | 848 / 533 s | 1057 / 989 s |

In the clean-clone sign-off at commit 0e7103f the bench took 698, 656 and 887 CPU-s at tt, ss and ff. At ff both tap sweeps still stop at a 2 ps step and run again at 1 ps, with breakpoint-free clocks as with pulses, so ff stays above the plan's 12 CPU-min.
