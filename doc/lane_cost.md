# Lane bench

The lane bench (rocpet/lane.py) runs every block of the data path in transistors at the codes that the logic finds on the model, so each of its corners is the longest run of the sign-off. We aim to keep one corner within about 40 minutes of wall time on an idle 8-core machine and, so that the whole sign-off fits 240 CPU-min, within 40 minutes of CPU time. The bench runs its decks side by side for this, each ngspice on one thread in its own folder under the run folder.

## Steps of one corner

| Step | Runs side by side | Simulated | Folder |
|---|---|---|---|
| calibration | zq_replica tables and zq_comp offset, the bench's kit buffers and the sources that stand for them; then the model program with `--calibrate-only` on those two tables | short decks | zq_replica, zq_comparator, bench_cells |
| aggressor sources | the victim's pad step deck at the calibrated codes, then the candidate aggressor sources on the channel | short decks | pad_victim, aggressor_source |
| 32-bit run | lane deck with 4 half-words at the calibrated zpu and zpd and every other code at 0; beside it the other block decks of the model (tx_pe taps, clock path, clock delay, slicer instant, channel loss) and the crosstalk step deck at the calibrated codes | 3.7 ns of lane deck | lane_short and one folder a deck |
| training | the model program at code 0 (`--codes 0,0,0,0,0`) for its own clock-to-data offset, then link-up with `--clock-shift-ps` set to the lane's offset less the model's | model | params.txt, model_code0_eye.txt, model_eye.txt, training_trace.txt |
| full run | two segments of the lane deck at the trained codes, 18 half-words each | 12.12 ns each at tt | lane_1, lane_2 |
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

## Aggressor sources

Each aggressor is a data source behind a resistor (rocpet/aggressor.py), in place of the tx_driver copy that kit inverters drove leg by leg. The source is a B source with pwl(time, ...), whose changes are linear ramps centred on the victim's UI grid, so it sets no breakpoints. It drives the near pad through the victim driver's impedance with an edge that gives the victim's near-pad edge, and rx_term still terminates the far end.

Both values come from decks of the same bench run at the calibrated codes. Right after the calibration the bench runs the model's victim pad step deck (pad_victim) on its own, before the 32-bit run, instead of beside it. Its settled levels at the near and far pads give the driver's pull-up and pull-down resistance, because rx_term is the line's only DC path and the far level gives its current, and the aggressors take the mean of the two. The same deck gives the victim's near-pad 20-80 % rise and fall, each timed against its own step as the lane times it (`aggressor.edge_times`). A deck of six candidate sources with edges of 2 to 22 ps behind that resistance, each on an outer line of the channel with the other two lines held low through the same resistance and rx_term at every far end, gives each candidate's near-pad edge, and the bench interpolates the source edge that matches the victim's mean edge. The bench prints these values. The two decks took 36 s of wall time ahead of the 32-bit run at tt (tt_1, below), and the candidate deck about 13 s of CPU.

A source behind a resistor is linear, so its rise and fall are equal, while the victim's differ by up to 0.4 ps (the sign-off at commit 0e7103f, ss). The lane still prints the near-pad edge of the victim and both aggressors over its full run, and the row aggressor_edge holds their largest difference within 1 ps. The energy printed for the aggressors (`energy_agg_pj_per_bit`, not counted) is now the energy that the two sources deliver plus what their rx_term draws from vdd_agg.

The figures of the runs `signoff sim signoff/rocpet.toml lane --corner C --at wscale=1 --out build/work/lane/C_1` at tt and ss (transistors, schematic) against the clean-clone sign-off at commit 0e7103f, where kit inverters drove a tx_driver copy:

| Figure | tt, sign-off at 0e7103f | tt_1 | ss, sign-off at 0e7103f | ss_1 |
|---|---|---|---|---|
| victim driver's pull-up / pull-down from the pad step deck | | 48.65 / 47.90 Ω | | 48.77 / 48.15 Ω |
| victim's near-pad edge on the pad step deck, mean of rise and fall | | 9.61 ps | | 11.65 ps |
| aggressor source resistance / edge | | 48.28 Ω / 9.96 ps | | 48.46 Ω / 12.99 ps |
| near-pad 20-80 % edge over the full run, victim rise / fall | 9.57 / 9.59 ps | 9.54 / 9.53 ps | 11.22 / 11.58 ps | 11.31 / 11.50 ps |
| aggressor a rise / fall; aggressor b rise / fall | worst 9.36 / 10.11 ps | 9.36 / 9.35; 9.40 / 9.34 ps | worst 10.71 / 12.00 ps | 11.08 / 11.24; 11.17 / 11.25 ps |
| largest difference (row aggressor_edge, at most 1 ps) | 0.52 ps | 0.20 ps | 0.51 ps | 0.26 ps |
| aggressor energy (not counted) | 0.482 pJ/bit | 0.453 pJ/bit | 0.399 pJ/bit | 0.369 pJ/bit |

The source reaches its near pad sooner than the inverters and the driver did, and on the 32-bit deck at tt, where both aggressors start at the launch time, their pad edges came about 13 ps earlier than the inverters' (the comparison of the 32-bit decks in Bench phases). The segments then move each aggressor onto the victim's grid as before, to the nearest grid line, and at tt that is now the line one UI earlier than the one that the inverters gave (tt_1), so other aggressor bits coincide with each victim bit than before.

The eye at tt came out about 4 mV lower than in the sign-off at commit 0e7103f (255.7 mV), 251.62 mV in tt_1 at its trained codes (pe1 = 0) and 251.89 mV at the sign-off's codes 32, 32, 2, 0, 0, 2, 2 (`python -m rocpet.lane --codes zpu=32,zpd=32,pe1=2,phsel=2,fine=2` in the corner's environment of tt_1, folder build/work/lane/tt_fixed_1, transistors, schematic), with eye widths of 0.9544 and 0.9588 UI against 0.953 UI. On the segment-start decks, with the aggressors at the old pad times, the RX pad moved by 2.9 mV at most (Bench phases), so we take most of the 4 mV to come from the aggressors' new bit alignment, but we have not run the lane with the old alignment.

## Half-word launch

The half-word now enters the lane deck as hw_next and is launched by hw_launch on ck2q, so ck2q carries its real load of eight flop clock pins. The bench drives hw_next from sources behind the data buffer's resistance with its edge and delay (Bench phases, below) and changes it half a ck2q period after each ck2q rise, which leaves the flops' setup and hold equally wide. The latency starts at the ck2q edge at hw_launch's clock pins, and `launch_clock_to_q_ps` is the largest delay from that edge to a change of hw at the flop outputs in the full run.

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

### Sources behind a resistor

The kit buffers behind the phase sources and behind hw_next are gone too, because their extracted netlists held about 3,000 of the deck's 5,070 nodes. Each phase is now the same breakpoint-free source, with the edge and delay of the BUFx4 that it replaces, behind that buffer's output resistance, and each hw_next bit a pwl(time, ...) source with the edge and delay of the BUFx2 behind that buffer's resistance. The bench-cell deck drives each buffer into its load in the lane, the BUFx4 into two tx_clkin (each phase feeds the mux's receiver and the serialiser's receiver or a dummy) and the BUFx2 into a data input of hw_launch. It measures the delays, the mean 20-80 % edge of rise and fall, and the pull-up and pull-down resistance at 20 µA drawn from a held output, of which the source takes the mean. A second deck drives the same loads from five candidate sources behind that resistance and gives the source edge that matches the buffer's edge and the lag from source to load at that edge, and each source is placed so that its load crosses vdd/2 where the buffer's output did. Both decks run beside the zq decks and took 17 s at tt.

The run `signoff sim signoff/rocpet.toml lane --corner tt --at wscale=1 --out build/work/lane/tt_1` (transistors, schematic) printed:

| Buffer | Load | Buffer's 20-80 % edge | Source edge | Source resistance | Buffer delay | Lag through the resistor |
|---|---|---|---|---|---|---|
| BUFx4, bench phase | two tx_clkin | 6.63 ps | 9.28 ps | 634 Ω | 22.53 ps rising, 2.89 ps more falling | 0.49 ps |
| BUFx2, hw_next | one hw_launch input | 3.76 ps | 6.21 ps | 1,230 Ω | 20.19 ps | 0.19 ps |

An earlier version loaded the BUFx4 with one tx_clkin, as the bench-cell deck had it before. We compared the 32-bit run of that version (`signoff sim signoff/rocpet.toml lane --corner tt --at wscale=1 --out build/work/lane/probe_1`, stopped after its 32-bit run) with the bench's 32-bit deck as at commit 98717da at the same codes, run with `ngspice -b`. Every clock came out 0.82 to 0.95 ps early, with a spread of 0.03 ps, because the buffer is slower into its real load.

We compared the kit buffers and inverters with the sources on the start of a segment deck at tt, both made with `ngspice -b` on one thread in a work folder outside the repository. The old deck was the bench's deck as at commit 98717da (kit buffers and inverters, launch at 1.2 ns), the new one that of the present bench (sources, launch at 0.7 ns), both at the codes 32, 32, 0, 0, 0, 2, 2 with the same bits, 3.82 and 3.32 ns long. The new deck's aggressors were placed so that their pad edges fell where the old deck's did. The new waveforms were compared with the old ones 0.5 ns later, because the launch moved by one ck2q period (Launch time, below), by a script that is not kept in the repository. Transistors, schematic:

| Signal, from the first launch plus 1.6 ns to the end | Crossings | Worst difference | Mean difference |
|---|---|---|---|
| RX pad voltage | | 2.63 mV (2.93 mV in the last 20 ps of the deck), rms 0.67 mV | |
| RX pad crossings at vref | 5 | 0.199 ps | −0.137 ps |
| TX pad crossings at vdd/2, TX pad voltage | 6 | 0.177 ps, 6.15 mV | −0.128 ps |
| rck, rckb | 11, 11 | 0.013, 0.011 ps | under 0.003 ps |
| dec_e, dec_o | 2, 3 | 0.030, 0.032 ps | |
| rd0 to rd7 | 4 | 0.028 ps | |
| ck2q, rck2 | 3, 3 | 0.149, 0.010 ps | −0.101, +0.004 ps |
| time points | | old 4,375 in 3.82 ns, new 3,336 in 3.32 ns | |

Before the first launch plus the 1.6 ns that the bench leaves for start-up, the waveforms differ by more (up to 7.5 mV at the RX pad and 0.34 ps at its crossings at 1.2 ns). There the decks differ in more than the stimulus: the first half-word sits on hw_next from power-up, so the old deck launched it three times and the new one twice. The bench reads nothing there.

## Length of the 32-bit run

The 32-bit run launches 4 half-words and stops 1.0 ns after the last launch, which is enough for its bits to reach the RX pad (3.7 ns of lane deck since the launch time moved to 0.7 ns, 4.2 ns before that, and 4.7 ns when the run ended 1.5 ns after the last launch). It gives the model its clock-to-data offset and the crossings at code 0. Its tap fit of the data-dependent jitter (`ddj_tap1_code0_ps` and so on) rests on about 15 edges and is printed for reference only. On the earlier 1 ps waveforms of the first lane at tt, cutting the run from 10 to 4 half-words moved the sampling phase by 0.4 ps at most.

## Launch time

The lane launches its first half-word at the first ck2q rise after 0.7 ns, one ck2q period earlier than before (1.2 ns), which takes 0.5 ns off every lane deck. At tt that rise comes at 1.019 ns. In the 32-bit run of `signoff sim signoff/rocpet.toml lane --corner tt --at wscale=1 --out build/work/lane/probe_1` (transistors, schematic, an earlier version of the sources) the ck2q rises at 0.518, 1.019 and 1.519 ns sat −0.26, +0.69 and +0.88 ps from the grid of the rises after 2.5 ns, within the 1 ps that the data moves ck2q anyway. The receive clock takes longer. rck's rises at 0.750, 0.874, 0.998, 1.123 and 1.248 ns sat +2.62, +1.19, +0.31, +0.14 and −0.04 ps from its later grid, and later ones within 0.06 ps. The reader of the latch decisions therefore takes its reference edge after 1.2 ns, as before, and every other window that the bench reads is set from the first launch, so it moved with it. The first bits reach the latches about 0.85 ns after the first launch, where rck is on its grid. In tt_1 and ss_1 (Measured cost, below) the bench compared 266 and 280 bits at rd and 262 latch decisions, as before, and the latency came out 0.8443 and 0.8580 ns against 0.844 and 0.858 ns in the sign-off at commit 0e7103f.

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

### With sources for the bench stimulus

The lane with aggressors, bench phases and hw_next as sources behind a resistor and the launch at 0.7 ns ran once at tt and once at ss, one after the other, with `signoff sim signoff/rocpet.toml lane --corner C --at wscale=1 --out build/work/lane/C_1` (transistors, schematic). Other runs shared the 8 cores during tt_1 (load average 6 to 8) and fewer during ss_1 (3 to 6). The model's block decks were those of the working tree at the time, in which both tx_pe tap sweeps stopped at a 2 ps step at tt and ran again at 1 ps.

| Step | tt_1 wall / CPU | ss_1 wall / CPU | Sign-off at 0e7103f, CPU |
|---|---|---|---|
| pad step deck and aggressor sources, ahead of the 32-bit run | about 0.6 min | about 0.6 min | |
| 32-bit run (3.7 ns, 4.2 ns before) | 5.8 min / 5.8 min | 6.6 min / 5.2 min | 7.3 to 7.6 min |
| each segment (12.12 ns at tt, 12.15 ns at ss, 12.62 ns before) | 19.5 min / 19.2 and 19.1 min | 20.3 min / 17.5 and 18.2 min | 22.9 to 24.6 min |
| the model's block decks and the rest | 19.4 CPU-min | 13.2 CPU-min | about 11 CPU-min |
| the whole bench (`cpu_total_s`) | 32.4 min / 63.5 min (3,810.9 s) | 29.6 min / 54.1 min (3,244.7 s) | 63.4 to 70.1 min |

The same segment-start decks as in Bench phases, run again side by side with `ngspice -b` on one thread and `rusage all`, give a like comparison:

| Deck | Simulated | CPU | Time points | Newton iterations |
|---|---|---|---|---|
| kit buffers and inverters, launch at 1.2 ns (commit 98717da) | 3.82 ns | 462.9 s | 4,375 | 16,636 |
| sources, launch at 0.7 ns | 3.32 ns | 269.9 s | 3,336 | 13,358 |

This is 42 % less CPU for the deck and 33 % less for each ns simulated, with 12 % fewer time points and 27 % less CPU for each Newton iteration. The lane decks of a run now take 41 to 44 CPU-min on this machine, so the bench stays above its budget of 40 CPU-min a run with the model's block decks on top. Each segment still simulates its own power-up and 1.6 ns of latency before its first word is read (about 2.6 ns of its 12.1 ns), and the model's block decks run in the train bench as well.

## Train bench

The train bench runs the model's block decks three at a time and then the model program. The decks start longest first: the tap-1 sweep of tx_pe, the clock path, the slicer's sampling instant, the sweep of taps 2 and 3, the zq_comp offset, the clock delay, the driver table, the zq_replica tables, the two pad step decks and the channel. It prints the wall and CPU time of each deck (`wall_NAME_s`, `cpu_NAME_s`) and of the whole run (`wall_total_s`, `cpu_total_s`). The lane runs the same decks beside its 32-bit run, with both tap sweeps in one job one after the other, except the victim's pad step deck, which it runs before the 32-bit run for the aggressor sources.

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
