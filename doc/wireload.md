# Doubled wire loads

No analog block of ROCPET is drawn on ASAP7, so we let doubled wire loads stand in for a layout. Every net in the netlists carries an estimated wire load scaled by the corner parameter wscale, 0.15 fF on a local net and 2 fF on a clock spine, each times cscale and wscale. `make wireload` runs the short benches and the lane at ss with wscale 1 and 2 and prints each margin beside its move, which is the wscale 2 figure less the wscale 1 figure.

## Running it

| Command | What it runs |
|---|---|
| `make wireload` | handoff, hwlaunch, serpe, clkpath, des, train and lane, each at ss with wscale 1 and 2, one run at a time, then the table |
| `make wireload LANE=0` | the same without the two lane runs (about 45 min and 75 CPU-min each), and the table says that the lane was skipped |
| `make wireload-table LANE_RUNS="WSCALE1 WSCALE2"` | the table again from the runs already made, with the lane rows from two lane run folders given by path |

Each bench runs as `signoff sim signoff/rocpet.toml BENCH --corner ss --at wscale=1,2 -j 1 --out build/wireload/BENCH`, which leaves its runs in `build/wireload/BENCH/spec/BENCH/ss_wscale_1.0` and `ss_wscale_2.0`. The serpe bench runs its short deck, because the train bench prints the tap table. The table is printed and written to `build/wireload/table.md`.

`python -m rocpet.wireload` reads the figures that each bench printed itself (command.log in the run folder) and checks the corner and wscale in the run's header. Each row names the bench and the figure as printed. A missing run folder, a missing figure or a line that cannot be read is named, the rows that could be read are still printed, and the command exits with status 1. The lane's eye is read as eye_width_ui and eye_height_mv, or, when the lane prints no eye at trained codes, as eye_width_bench_codes_ui and eye_height_bench_codes_mv. Both runs of a pair must use the same name.

## Results at ss

Run: `make wireload LANE=0`, transistor schematics with the fixed-seed threshold draws, no layout. The train figures are rounded to three decimals here.

| Figure | Name | wscale 1 | wscale 2 | Move |
|---|---|---|---|---|
| 8:4 capture setup slack | handoff.setup_slack_ps | 37.8 ps | 37.3 ps | −0.5 ps |
| 4:2 capture setup slack | handoff.setup_slack_42_ps | 43.1 ps | 30.0 ps | −13.1 ps |
| 2:1 capture setup slack | handoff.setup_slack_21_ps | 59.0 ps | 39.7 ps | −19.3 ps |
| 8:4 capture hold slack | handoff.hold_slack_ps | 434.4 ps | 448.4 ps | +14.0 ps |
| 4:2 capture hold slack | handoff.hold_slack_42_ps | 189.3 ps | 201.7 ps | +12.4 ps |
| 2:1 capture hold slack | handoff.hold_slack_21_ps | 40.5 ps | 49.5 ps | +9.0 ps |
| half-word to pad delay | handoff.hw_to_pad_ps | 800.2 ps | 804.1 ps | +3.9 ps |
| hw_launch setup, hold, window, clock-to-output | hwlaunch.setup_ps, hold_ps, window_ps, clock_to_q_ps | 12.7, 6.1, 18.7, 24.4 ps | 18.1, 9.8, 27.9, 33.4 ps | +5.4, +3.7, +9.2, +9.0 ps |
| tap-1, tap-2, tap-3 move at full code, short deck | serpe.tap1_move_ps, tap2_move_ps, tap3_move_ps | 6.247, 6.265, 6.008 ps | 5.574, 6.083, 5.983 ps | −0.673, −0.182, −0.025 ps |
| smallest gap between the sampling clocks | serpe.min_gap_ps | 2.710 ps | 6.912 ps | +4.202 ps |
| edge after a run, code 0 to full code | serpe.run_shift_ps | 0.375 ps | 0.334 ps | −0.041 ps |
| tap-1 example edge at code 0 | serpe.tap1_code0_ps | −0.720 ps | −1.072 ps | −0.352 ps |
| tap-1 shift at full code, smallest example | train.tap1_shift_ps | 6.240 ps | 6.116 ps | −0.125 ps |
| tap-1 largest code step | train.tap1_step_ps | 0.544 ps | 0.510 ps | −0.034 ps |
| tap-1 monotonic | train.tap1_monotonic | 1 | 1 | 0 |
| tap-2 / tap-3 shift at full code | train.tap2_shift_ps, tap3_shift_ps | 5.799 / 6.123 ps | 5.972 / 6.247 ps | +0.174 / +0.124 ps |
| fine-delay range | train.fine_range_ps | 34.797 ps | 36.666 ps | +1.868 ps |
| fine-delay range, clock-path bench | clkpath.fine_range_ps | 34.8 ps | 36.67 ps | +1.87 ps |
| smallest / largest phase step | clkpath.phase_step_min_ps, phase_step_max_ps | 15.05 / 16.54 ps | 14.98 / 16.77 ps | −0.07 / +0.23 ps |
| largest fine step | clkpath.fine_step_max_ps | 5.136 ps | 5.493 ps | +0.357 ps |
| delay spread over the mux selects | clkpath.mux_delay_spread_ps | 0.7642 ps | 0.8785 ps | +0.1143 ps |
| 1:2 capture against mid-bit, even / odd, 20 mV | des.capture_e12_20mv_ps, capture_o12_20mv_ps | −8.002 / −3.799 ps | −2.858 / 2.264 ps | +5.144 / +6.063 ps |
| 2:4 capture against mid-bit, even / odd, 20 mV | des.capture_24e_20mv_ps, capture_24o_20mv_ps | 28.763 / −34.356 ps | 31.905 / −27.183 ps | +3.142 / +7.173 ps |
| 1:2 capture against mid-bit, even / odd, 250 mV | des.capture_e12_250mv_ps, capture_o12_250mv_ps | −2.807 / 4.488 ps | 5.679 / 7.706 ps | +8.486 / +3.218 ps |
| 2:4 capture against mid-bit, even / odd, 250 mV | des.capture_24e_250mv_ps, capture_24o_250mv_ps | 29.028 / −34.211 ps | 32.276 / −26.964 ps | +3.248 / +7.247 ps |
| slicer clock-to-output at 20 mV | des.slicer_c2q_20mv_ps | 16.921 ps | 19.112 ps | +2.191 ps |

The tap rows of the train bench come from its mended tap table (below), run as `signoff sim signoff/rocpet.toml train --corner ss` and `signoff sim signoff/rocpet.toml train --corner ss --at wscale=2`; its other rows did not change. The hand-off, serialiser and deserialiser benches compared every bit without error at both wire loads. The hwlaunch rows come from a later run of the bench alone with its wider sweep (below): `signoff sim signoff/rocpet.toml hwlaunch --corner ss --at wscale=1,2 -j 1 --out build/wireload/hwlaunch`, after which `make wireload-table LANE=0` read every figure of the table.

## Lane

The lane rows come from the sign-off's own lane runs at ss and at ss with wscale 2 (.ci/run on a clean clone at commit a8665bf, `signoff run signoff/rocpet.toml`), read from that clone's build/signoff/rocpet/spec/lane/ss and ss_wscale_2.0 by `make wireload-table LANE_RUNS="A B"` with those two folders, and the bit counts from the same runs. Transistor schematics at the codes trained on the model at each wire load. The margins are taken at the slicer's decision instant.

| Figure | Name | wscale 1 | wscale 2 | Move |
|---|---|---|---|---|
| bit errors / bits compared | lane.bit_errors, bits | 0 / 280 | 0 / 280 | none |
| eye width at the RX pad | lane.eye_width_ui | 0.9151 UI | 0.8884 UI | −0.0267 UI |
| eye height at the RX pad | lane.eye_height_mv | 239.56 mV | 236.90 mV | −2.66 mV |
| sampling-point margins, left / right, even slicer | lane.margin_left_even_ps, margin_right_even_ps | 26.42 / 30.77 ps | 27.37 / 28.16 ps | +0.95 / −2.61 ps |
| sampling-point margins, left / right, odd slicer | lane.margin_left_odd_ps, margin_right_odd_ps | 28.57 / 28.62 ps | 30.31 / 25.21 ps | +1.74 / −3.41 ps |
| latency | lane.latency_ns | 0.8577 ns | 0.8606 ns | +0.0029 ns |
| energy | lane.energy_pj_per_bit | 0.4942 pJ/bit | 0.5178 pJ/bit | +0.0236 pJ/bit |
| hw_launch clock-to-output in the lane | lane.launch_clock_to_q_ps | 25.46 ps | 36.65 ps | +11.19 ps |
| trained codes pe1, phsel, fine | | 3, 4, 3 | 0, 3, 4 | |

The lane keeps its bits at doubled wire loads and loses 1.7 ps of eye width and under 3.5 ps of any sampling margin. Training at wscale 2 held every emphasis tap at 0.

## What moves

- The 4:2 and 2:1 captures of the transmit hand-off lose the most setup slack, 13.1 and 19.3 ps, while the 8:4 capture loses 0.5 ps. Of the 19.3 ps at the 2:1 capture, 11.9 ps is the later arrival of its data after the clock edge (handoff.ck_to_de_ps, 55.9 to 67.8 ps). The hold slacks grow by 9.0 to 14.0 ps, and every setup slack stays positive.
- The tap table of the train bench gave 4.23 ps of tap-1 shift at full code at wscale 2, not monotonic, until it was mended. The loss was the bench's, not tap 1's. The table raised pe2 and pe3 with pe1 up to code 7, and in its pattern the odd path's rising tap-1 example follows an even edge that taps 1, 2 and 3 all move. From code 7 on, taps 2 and 3 moved that edge 11.8 ps later on top of tap 1's own shift (15.0 to 18.0 ps in all), the bit between the two was cut short, and the example's edge at q came sooner after its own sampling clock, 18.56 ps at code 14 against 19.51 ps at code 0. The sampling clock itself moved by the whole tap-1 shift. The block at code 15 was also the last of the deck, so its edges were followed by the end of the pattern rather than by the next block's first bits, and that took another 0.5 to 0.8 ps from its odd example. Two hand copies of the deck at ss and wscale 2 with the sampling clocks, selects, detector outputs and bank enables probed showed both effects. The bench's own deck gave 4.750 ps at code 14 and 4.226 ps at code 15 for the odd example, and the same deck with pe2 and pe3 held at 0 gave 5.803 ps at code 14 and still fell to 5.399 ps at code 15.
- The tap table now runs two tx_pe decks. One steps tap 1 over its 16 codes with taps 2 and 3 at 0, the other steps taps 2 and 3 together over their 8 codes with tap 1 at 0, and in each the head of the pattern follows the last block. No tap-2 or tap-3 example follows within three UI an edge that the other of the two moves. At wscale 2 tap 1 now reaches 6.116 ps, monotonic in steps of at most 0.510 ps, against 6.240 ps at wscale 1. Taps 2 and 3 read about 0.23 ps less than the old table at wscale 1 (5.799 and 6.123 ps against 6.034 and 6.355 ps), because the old table also counted the move that pe1 gives every edge it does not select. With pe2 and pe3 at 0, pe1 at code 7 moves the tap-2 and tap-3 examples by 0.221 and 0.233 ps at ss (0.331 and 0.347 ps at code 15). At tt and ff the same change is 0.26 to 0.29 ps, and tap 1 moved by 0.016 ps or less (table below).
- With every tap at full code at once, an edge that follows a bit cut short by all three taps still comes early after its clock, by 1.05 ps at code 14 at ss with doubled wire loads and by 0.05 ps at wscale 1 (the odd example of the old and new tables). The model adds the taps' shifts edge by edge and does not hold this. Training has not picked such codes at any corner so far.
- The long serpe sweeps (`ROCPET_SWEEPS=1 signoff sim signoff/rocpet.toml serpe --corner ss --at wscale=1,2 -j 1 --out build/wireload/serpe_sweeps`) show the falling edges moving by 1.539 ps with pe2 and pe3 at wscale 2, against 0.368 ps at wscale 1 (serpe.fall_move_ps), although the banks are meant to load rising edges only. This was not looked into further.
- The deserialiser's capture points move later by 3.1 to 8.5 ps, and the bench's receive clock phase moves by 4.4 ps (des.rck_phase_ps, 10.35 to 14.74 ps). We take this to be the clock path to the 1:2 and 2:4 flops slowing more than the slicer and latch, but the two were not measured apart. The odd 2:4 capture moves towards mid-bit and the even one away from it.
- The forwarded clock path grows by 10.9 ps at select 0 (clkpath.select0_ps, 41.8 to 52.7 ps), and the fine range grows by 1.9 ps. The phase steps change by less than 0.3 ps.

The tap figures of the train bench before and after the mend are below. The old ones at wscale 1 are those of the clean-clone sign-off at commit a8665bf and at wscale 2 those of `make wireload LANE=0`; the new ones come from `signoff sim signoff/rocpet.toml train --corner C` and, for wscale 2, `--corner ss --at wscale=2`. Transistor schematics, no layout.

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| tap-1 shift at full code, old / new | 7.062 / 7.078 ps | 6.239 / 6.240 ps | 7.384 / 7.386 ps | 4.226 / 6.116 ps |
| tap-1 largest step, old / new | 0.526 / 0.527 ps | 0.539 / 0.544 ps | 0.528 / 0.528 ps | 0.509 / 0.510 ps |
| tap-1 monotonic, old / new | 1 / 1 | 1 / 1 | 1 / 1 | 0 / 1 |
| tap-2 shift at full code, old / new | 5.059 / 4.799 ps | 6.034 / 5.799 ps | 4.458 / 4.212 ps | 6.130 / 5.972 ps |
| tap-3 shift at full code, old / new | 5.232 / 4.938 ps | 6.355 / 6.123 ps | 4.654 / 4.413 ps | 6.404 / 6.247 ps |

The codes trained on the model at tt, ss and ff, and at ss with wscale 2, did not change with the new tables.

The train bench at wscale 2 built the model from its own block runs and trained to link-up at pe1 2, phsel 2 and fine 6 (pe1 4, phsel 3 and fine 5 at wscale 1). The model's eye width at the trained codes went from 0.934 to 0.909 UI and its horizontal margin estimate at 1e-12, with 0.3 ps rms random jitter on data and on clock and no voltage noise, from 0.838 to 0.814 UI with the new tap table (0.813 UI with the old one). These are model figures, not transistor ones.

The hwlaunch bench at wscale 2 stopped with "the latest sweep point still corrupts the old value". Its coarse sweep is aimed with a fixed clock-to-data skew, and at wscale 2 the ck2q spine arrives about 4.3 ps later against hw_next, so the last hold points of some flops fall inside the hold window. The 4.3 ps is the median offset of the sweep points from their aim, read again from the waveforms of both runs. The sweep now runs two more cycles (COARSE_CYCLES 12 in place of 10), which reach 29 ps after the edge. With it the bench gave setup 18.1 ps, hold 9.8 ps, window 27.9 ps and clock-to-output 33.4 ps at wscale 2, and repeated 12.7, 6.1, 18.7 and 24.4 ps at wscale 1.
