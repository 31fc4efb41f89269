# Short decks and long sweeps

The hand-off, serializer and deserializer benches (handoff, serpe and des) each run in two modes. CI runs a short deck at the corners of the bench's own rows. `make sweeps CORNER=C` runs the long sweeps of all three at one corner, and this note records what they printed. A bench reads `ROCPET_SWEEPS` from its environment: unset or 0 selects the short deck, 1 the long sweeps, and any other value stops the bench. CI never sets it. `make blocks` sets it for serpe alone, so that the emphasis steps print.

Every figure below comes from ngspice on the transistor schematics with the fixed-seed threshold draws. No layout exists.

## Short decks in CI

| Bench | Corners | What the short deck runs | Rows |
|---|---|---|---|
| handoff | ss, ff | a pattern run of three half-words (0x96, 0x69, 0x96) and two half-words more, from hw_launch on ck2q through tx_ser, tx_pe, pre-driver, driver and pad, compared from the first half-word launched a whole ck2q period after the power-up edge (24 bits at ss and ff); one coarse capture sweep of the 8:4 and 4:2 stages, with a kit flop on each of de and do; one coarse 2:1 sweep into tx_pe, whose q drives a copy of the pre-driver's input pair | handoff_setup_84, _42, _21 at ss, handoff_hold_84, _42, _21 at ff, handoff_bit_errors at both |
| serpe | ss, ff | all 32 five-bit histories on both half-rate paths at code 0 and at full code (140 bits compared), with the lane's loads on ck and ckb | pe_min_gap, pe_runts, pe_bit_errors, pe_run_shift, pe_tap1_code0 |
| des | ss, ff | two 1.5 ns clock previews for the source trim, then 32 bits at 20 mV and 44 at 250 mV after the 2 ns settling time (44 and 28 bits compared at ss, 46 and 34 at ff) | des_errors_20mv, des_errors_250mv |

Without its fine sweeps the hand-off deck takes as its limit the coarse point next to the edge of capture on the safe side, so each slack comes out short of the fine sweep's by up to one coarse step (15 ps at 8:4, 7 ps at 4:2, 10 ps at 2:1). The arrivals come from the shorter pattern and the stand-in load, which moved one figure the other way by 1.5 ps (8:4 hold at ff, 410.8 ps short against 409.3 ps long).

| Short deck against long sweeps | ss setup 8:4 / 4:2 / 2:1 | ff hold 8:4 / 4:2 / 2:1 |
|---|---|---|
| short deck | 38.0 / 43.1 / 59.0 ps | 410.8 / 160.8 / 22.2 ps |
| long sweeps | 49.1 / 46.9 / 61.0 ps | 409.3 / 163.1 / 26.2 ps |

The short deck's figures come from `signoff sim signoff/rocpet.toml handoff --corner ss` and `--corner ff` on the bench as it now compares (transistors, schematic). The words launched before the first whole ck2q period only fill the pipeline, because the dividers may still be settling there (doc/crossed_corners.md, "What failed"), and a word counts only when its last bit would lie inside the run at the 1.3 ns latency bound. The clean-clone sign-off, which compared from the word after the power-up edge, printed 37.8 ps for the 8:4 setup at ss and 410.4 ps for the 8:4 hold at ff, and every other slack the same. The pad delay moved from 800.2 to 799.4 ps at ss and from 779.4 to 778.5 ps at ff, since the first compared word no longer counts toward it.

The hand-off bench launches the half-word from hw_launch on ck2q, as the lane does, and its hw_next inputs come from sources behind the data buffer's resistance that change half a ck2q period before each launch edge. The dividers power up in a state that depends on the whole deck, so the pattern run finds the launch edge while it runs: ngspice stops every 100 ps from 0.5 ns on until the last rise of ck2q leaves time for hw_next to change half a period after it, and then sets the sources from that rise and runs on for the pattern, one word more and the latency bound. With hw_launch in place of the eight kit flops that launched the half-word before, hw follows ck2q 18.5 ps after its edge at ss and 10.2 ps at ff, against 69.3 and 36.7 ps from the kit flops. The 8:4 setup slack at ss grew from 38.6 to 77.9 ps and the 8:4 hold slack at ff shrank from 397.7 to 374.5 ps, and the heavier clock load of hw_launch put ck2q's source latency 4.3 ps later at ss and 2.0 ps later at ff (`signoff sim` of the hand-off bench at ss and ff before and after the change, transistors, schematic). The long sweeps below ran with the kit flops and have not been run again.

The serpe rows moved from every corner to ss and ff. The sampling clocks come closest at ss, and the select reset is fastest against the clock at ff, where the runt of the design review's case R7 would appear. The tap rows of the specification are held by the train bench through the tap table below, at every corner.

CPU time of the short decks (`signoff sim signoff/rocpet.toml BENCH --corner C`, user time of the whole command on the shared machine):

| Bench | ss | ff |
|---|---|---|
| handoff | 415 s | 423 s |
| serpe | 174 s | 202 s |
| des | 308 s | 344 s |
| all six runs | | 1866 s (31.1 min) |

These were measured while eight to ten other ngspice runs shared the eight cores, so they carry the slowdown of a busy machine, as CI does. The hand-off figures were measured again after its pattern run grew from 2.95 to 3.95 ns of simulated time, with a load of about eight on the machine. That run now holds 4,313 time points against 3,225, and it took about half of the bench's time before, so the bench should cost about 16% more. The runs took 10% more at ss and 2% less at ff than before, which lies within the spread that the machine's load causes. The total is 1.1 min over the 30 CPU-minute budget of the own block rows.

The short des deck also shortens its two clock previews from 2 ns to 1.5 ns. The source trim they find moved by 0.02 ps at ss and 0.01 ps at ff against the 2 ns previews.

## Long sweeps

| Bench | What the long sweeps add |
|---|---|
| handoff | six half-words in the pattern run, with isolated ones and zeros; a fine sweep after each coarse one (2 ps at 8:4, 1 ps at 4:2 and 2:1); tx_pe itself loads de and do in the 8:4 and 4:2 sweeps, and the pre-driver, driver and pad load q in the 2:1 sweeps |
| serpe | every code of every tap over a pattern with each tap's examples on both paths, a third history block at pe1 = 15 and pe2 = pe3 = 0 for the falling-edge check, and the tap table |
| des | 72 bits at each amplitude |

In the short deck the 8:4 and 4:2 captures see a kit flop on each of de and do in place of tx_pe, as every earlier run of the bench did. The long sweeps load de and do with tx_pe, which also puts its clock load on the ck and ckb spines that the dividers hang on.

### Results

Run: `make sweeps CORNER=C`, which is `ROCPET_SWEEPS=1 signoff sim signoff/rocpet.toml BENCH --corner C --out build/sweeps/C/BENCH` for handoff, serpe and des in turn. Transistors, schematic, fixed-seed threshold draws.

| Figure | Bench | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| setup slack 8:4 / 4:2 / 2:1 | handoff | ≥ 0 at ss | 67.8 / 66.9 / 76.4 ps | 49.1 / 46.9 / 61.0 ps | 83.0 / 77.7 / 85.5 ps |
| hold slack 8:4 / 4:2 / 2:1 | handoff | ≥ 0 at ff | 421.1 / 173.3 / 31.9 ps | 440.0 / 190.2 / 42.6 ps | 409.3 / 163.1 / 26.2 ps |
| bit errors / bits, launch flops to pad | handoff | 0 | 0 / 48 | 0 / 48 | 0 / 48 |
| half-word to pad delay | handoff | | 786.0 ps | 799.0 ps | 778.3 ps |
| tap-1 shift at full code, smallest over example edges | serpe | ≥ 5 ps | 7.073 ps | 6.129 ps | 7.357 ps |
| tap-1 largest code step, monotonic | serpe | ≤ 1 ps | 0.525 ps, yes | 0.497 ps, yes | 0.543 ps, yes |
| tap-2 / tap-3 shift at full code | serpe | ≥ 3 ps | 5.112 / 5.107 ps | 6.234 / 6.222 ps | 4.466 / 4.454 ps |
| edge after a run, code 0 to full code | serpe | within 1 ps | 0.279 ps | 0.370 ps | 0.153 ps |
| tap-1 example edge at code 0 against an edge after a run | serpe | within 0.5 ps | −0.427 ps | −0.715 ps (missed) | −0.276 ps |
| smallest gap between the sampling clocks, runts | serpe | ≥ 0, 0 | 5.101 ps, 0 | 2.881 ps, 0 | 4.664 ps, 0 |
| falling-edge move with pe2 and pe3 | serpe | | 0.197 ps | 0.364 ps | 0.166 ps |
| bit errors / bits compared | serpe | 0 | 0 / 466 | 0 / 466 | 0 / 466 |
| bit errors / bits, 20 mV slicer inputs | des | 0 at ss and ff | 0 / 84 | 0 / 84 | 0 / 86 |
| bit errors / bits, 250 mV slicer inputs | des | 0 at ss and ff | 0 / 60 | 0 / 60 | 0 / 58 |
| 2:4 capture point against mid-bit, even / odd line, 20 mV, before the change below | des | within 10 ps | 44.3 / −20.6 ps | 29.2 / −34.4 ps | 54.4 / −11.2 ps |
| 2:4 capture point against mid-bit, even / odd line, 20 mV, short deck after it | des | within 10 ps | not run | −5.4 / +7.3 ps | +4.0 / +8.8 ps |
| slicer clock-to-output at 20 mV | des | resolves in 40 ps at ss | 13.4 ps | 16.9 ps | 10.6 ps |

The 2:4 captures were later moved near mid-bit: the even line's des_2to4 now takes rck2 retimed on the fall of rck4q by a second ck_retime, because its pairs leave des_1to2 a quarter of an rck4 period before the odd line's, and des_2to4 holds its capture clock back by two slow stages into small capacitors, which track des_1to2's release delay over the corners (doc/failures.md). The row after the change comes from the short des deck (`signoff sim signoff/rocpet.toml des --corner ss` and `--corner ff`, 0 errors at 20 and 250 mV); the long sweeps were not run again.

`make sweeps CORNER=ss` exits with status 1, because the serpe row pe_tap1_code0 misses there (below). At tt and ff every bench passed.

The long hand-off sweeps with tx_pe on de and do give the same slacks within 1.0 ps as the first lane's runs with a kit flop on each (48.1 / 46.8 / 61.0 ps setup at ss and 409.6 / 163.2 / 26.2 ps hold at ff), so the stand-in of the short deck is kept there. The long sweeps above ran before the hand-off bench compared from the first half-word launched a whole ck2q period after the power-up edge, so their bit counts and pad delays count the word after the power-up edge, which at the locked corners is the pattern's first word (0x00), now fill. The long hand-off run at tt was repeated with the mended comparison (`ROCPET_SWEEPS=1 signoff sim signoff/rocpet.toml handoff --corner tt`, 896 s of CPU), and it printed every slack of the table, 0 errors in 48 bits and the same 786.0 ps pad delay. The long runs at ss and ff were not repeated.

With the lane's loads on ck and ckb the tap-1 example edge at code 0 sits 0.715 ps early against an edge after a run at ss, against 0.53 ps without them, and misses its 0.5 ps. The figure follows the threshold draws of the early and late pe_delay copies. A short serpe run at ss with the same loads written ahead of tx_pe in the deck, which gives its devices other draws (`signoff sim signoff/rocpet.toml serpe --corner ss`, before the loads were moved behind tx_pe), printed −1.146 ps: −0.99 to −1.14 ps on the even path and +0.57 to +0.64 ps on the odd path. The code-0 copy of pe_delay therefore matches the late clock only to within its mismatch, which is of the order of the 0.5 ps window at ss.

## Lane loads on ck and ckb

The lane now takes ph0 and ph4 to the serialiser through receivers of their own (sd0 and sd4), so the eight mux spines carry equal loads. sd0 feeds the first divider and tx_pe, and sd4 feeds tx_pe. The serpe decks, which hold tx_pe, add the real div2 on ck. The clock-path deck hangs the two serialiser receivers on the bench phases ph0 and ph4 beside the mux receivers, with the real div2 and copies of tx_pe's input stages on their spines: the input inverters of its two pe_delay copies, of pe_detect and of the ser2_pe gating chain, each with its next gate, and one MOS capacitor of each polarity for the clock gates of ser2_pe's flops and latches. The loads follow every block in the deck, so the blocks keep the threshold draws that they had without them.

Every run recorded in this note was made before that change, with the loads on the mux spines themselves: in the serpe decks a copy of one mux input branch rode on ck and on ckb beside div2, and in the clock-path deck the div2 and the tx_pe copies hung on the mux spines of ph0 and ph4. Of the decks as they stand, only the clock path and the tap table were run again, at ss alone (below).

The copies were checked against the real blocks in a hand deck without threshold draws: each spine behind a kit buffer and tx_clkin, once with only a mux input branch, once with tx_pe held idle and div2, and once with the copies and div2. Delay from the tx_clkin input to the spine, in ps:

| Corner | ck rise, mux input only | ck rise, real blocks | ck rise, copies | ck fall, real / copies | ckb rise, real / copies |
|---|---|---|---|---|---|
| ss | 14.16 | 16.46 | 16.51 | 17.52 / 17.70 | 16.00 / 16.04 |
| ff | 8.29 | 9.91 | 9.96 | 10.08 / 10.25 | 9.60 / 9.63 |

The loaded spine is 2.3 ps later at ss, as the design review's case L6 found, and the copies land within 0.2 ps of the real blocks.

## Tables for the train bench

`serpe.tap_table()` runs one tx_pe deck with the lane's loads. Each of 16 blocks of twelve bits sets one code, with pe1 = k and pe2 = pe3 = min(k, 7), and holds a tap-1 example on each path (a falling edge on the even path, a rising one on the odd path) and one example each of taps 2 and 3. Six pairs a block keep every block at the same phase of the first divider, whose load moves the even path's edges by up to 0.3 ps from one pair to the next. The deck runs with a 2 ps maximum time step, which moved every tap-1 shift by less than 0.05 ps against a 1 ps step at ss. It returns the mean shift of each tap's examples per code (tap1_ps, tap2_ps, tap3_ps), the row figures over the examples (tap1_shift_ps, tap1_monotonic, tap1_step_ps, tap2_shift_ps, tap3_shift_ps), and the clock-to-output at code 0 from the bench phase at the tx_clkin input (ph0 for even bits, ph4 for odd) to q crossing vdd/2. `serpe.lane_shifts()` returns the same per-code shifts in seconds.

`clkpath.delay_table()` returns select_ps and fine_ps from the bench phase ph0 at the tx_clkin input, so the lane load on ph0 shows in every select, and fine_range_ps beside them. Earlier runs took the delays from the ph0 spine, which moves all of them by the tx_clkin delay and leaves the differences that the lane uses unchanged. The deck's windows are three clock periods, one of them settling, and the selects come after the fine codes in rising order, because the jump from select 7 back to select 0 took more than a period to settle at ss.

The tap tables below were printed by the serpe runs of `make sweeps CORNER=C` (figures `table_*`), transistors, schematic. Shifts are in ps against code 0.

| Figure | tt | ss | ff |
|---|---|---|---|
| tap1_ps, codes 0 to 15 | 0, 0.491, 0.979, 1.476, 1.991, 2.483, 2.959, 3.448, 3.928, 4.413, 4.881, 5.351, 5.842, 6.314, 6.769, 7.205 | 0, 0.472, 0.957, 1.479, 1.961, 2.392, 2.820, 3.280, 3.703, 4.101, 4.479, 4.844, 5.232, 5.588, 5.926, 6.278 | 0, 0.505, 1.001, 1.497, 2.001, 2.506, 3.007, 3.517, 3.998, 4.511, 5.014, 5.530, 6.045, 6.549, 7.046, 7.547 |
| tap2_ps, codes 0 to 7 | 0, 0.770, 1.451, 2.262, 2.854, 3.572, 4.304, 4.999 | 0, 0.951, 1.810, 2.720, 3.457, 4.339, 5.161, 6.042 | 0, 0.689, 1.328, 1.996, 2.575, 3.218, 3.828, 4.464 |
| tap3_ps, codes 0 to 7 | 0, 0.815, 1.591, 2.357, 3.040, 3.803, 4.461, 5.237 | 0, 1.076, 1.964, 2.988, 3.730, 4.648, 5.465, 6.365 | 0, 0.727, 1.405, 2.124, 2.730, 3.377, 4.009, 4.642 |
| tap1_shift_ps (≥ 5) | 7.051 | 6.216 | 7.380 |
| tap1_monotonic, tap1_step_ps (≤ 1) | 1, 0.515 | 1, 0.526 | 1, 0.538 |
| tap2_shift_ps, tap3_shift_ps (≥ 3) | 4.999, 5.237 | 6.042, 6.365 | 4.464, 4.642 |
| ck_to_q even rise / fall | 65.994 / 66.209 | 88.474 / 89.010 | 52.236 / 52.121 |
| ck_to_q odd rise / fall | 65.162 / 65.584 | 87.255 / 88.366 | 51.607 / 51.635 |

At ff the 2 ps run of the tap deck stopped on a singular matrix in the power-up, and the table above comes from its repeat at 1 ps. At ss the deck took 161 s of CPU in a hand run of `serpe.tap_table()` under the corner's header, and at ff, at 1 ps, 262 s.

`signoff sim signoff/rocpet.toml clkpath --corner C`, with the loads on the mux spines of ph0 and ph4 (before the serialiser's own receivers), transistors, schematic. Delays in ps from the bench phase ph0 at the tx_clkin input.

| Figure | ss | ff |
|---|---|---|
| select_ps, phsel 0 to 7 | 44.661, 56.524, 71.822, 87.452, 105.56, 119.09, 9.129, 24.9 | 26.54, 39.793, 55.228, 70.899, 88.162, 102.32, 117.64, 8.381 |
| fine_ps, fine 0 to 7 | 100.55, 105.42, 110.49, 115.59, 120.75, 0.761, 5.661, 10.384 | 59.222, 61.733, 64.262, 66.821, 69.29, 71.85, 74.331, 76.861 |
| fine_range_ps (≥ 15.6) | 34.83 | 17.64 |
| phase step, smallest / largest | 11.86 / 19.76 | 13.25 / 18.16 |
| CPU time of the run | 138 s | 161 s |

These runs had the serialiser's loads on the mux spines of ph0 and ph4, the case L6 of the design review. The phase steps into and out of ph0 and ph4 show them: ph0 arrived about 3.7 ps later than its neighbours at ss and ph4 about 3 ps, the spine delay and the slower edge into the mux together. With the serialiser's own receivers (`signoff sim signoff/rocpet.toml clkpath --corner ss`, 138 s of CPU) the steps are 13.72 to 17.90 ps and fine_range_ps is 34.80 ps. The remaining spread comes from the bench phases ph0 and ph4, whose kit buffers now drive two receivers each, as in the lane deck. select_ps is 41.809, 55.53, 70.821, 86.455, 103.3, 118.09, 8.127, 23.905 ps and fine_ps 97.692, 102.59, 107.64, 112.75, 117.89, 122.9, 2.795, 7.49 ps. A hand run of `serpe.tap_table()` at ss with the new decks took 158 s of CPU and gave tap1_shift_ps 6.239, tap1_step_ps 0.539, monotonic, tap2_shift_ps 6.034, tap3_shift_ps 6.355 and ck_to_q 87.93 / 88.534 ps (even rise / fall) and 86.743 / 87.809 ps (odd). tt and ff were not run with the new decks. Without the loads the steps were 15.04 to 16.45 ps at ss (`signoff sim signoff/rocpet.toml clkpath --corner ss` before this change). The tt corner was not run with the loads.
