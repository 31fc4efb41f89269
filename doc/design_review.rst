Design review findings
======================

The plan was reviewed before any design work. Each finding below was worked as a concrete case, and the plan carries its fix. Where the part that a finding concerns is not built yet, the row says so, and signoff/pending lists the part. C1 and C2 come from a second reading of the plan and the specification, after the first lane was under way; each was checked by the shortest run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Each five-latch stage sends its first bit half a period of its own clock after capture, so a mid-bit capture at every stage costs a whole input bit per stage, and the latency at ss came to 1.16 to 1.22 ns against 1.2 ns.
     - binding (latency)
     - The half-word is launched on ck2q, a quarter-period copy of ck2, so the 8:4 stage captures about 125 ps and the 4:2 stage about 70 ps after their inputs settle.
     - The ``handoff`` bench prints setup slack at ss, hold slack at ff and the half-word-to-pad delay, held by the rows ``handoff_setup_*``, ``handoff_hold_*`` and ``handoff_bit_errors``. On the transistor schematic (``signoff sim signoff/rocpet.toml handoff --corner ss,ff``) the 8:4, 4:2 and 2:1 setup slacks at ss were 48.1, 46.8 and 61.0 ps, the hold slacks at ff 409.6, 163.2 and 26.2 ps, and the half-word-to-pad delay 799 ps at ss. The lane prints ``latency_ns``.
   * - R2
     - The channel's R and C spread with the corner like every ideal passive, so a channel tuned to 3 dB at tt loses about 2.5 dB at ff and a loss row at every corner fails there.
     - binding (channel_loss)
     - The channel holds 3 dB at nominal values and the loss row sits at tt. The ss eye budget uses the ss loss.
     - The ``channel`` bench prints the loss at every corner and compares the transient pulse with an inverse FFT of the AC S21: 3.05 dB at 8 GHz at tt and a pulse error of 0.02 % (``signoff sim signoff/rocpet.toml channel --corner tt``, bench model). The train bench that carries the locked row is not built yet.
   * - R3
     - With a comparator offset near one code, a rule that rejects a search pair differing by more than two codes rejects most normal offsets, so calibration times out and the driver stays untrimmed.
     - binding (zpu, zpd, linkup)
     - The pair may differ by a register-set offset budget, codes are averaged at half-code resolution and two averages must agree within one code.
     - The ``logic`` bench's case cal_offset runs comparator offsets from −4 to +4 sigma in one-code steps at the tt, ss and ff parameter files, and each must end in cal_done within one code of the model's ideal code (``signoff sim signoff/rocpet.toml logic --corner tt``, model and RTL). In the run after the RTL was finished all 31 points passed.
   * - R4
     - A model replica held as a table of voltage against code cannot open the reference and cannot follow the pull-up code during the pull-down search.
     - binding (rref_open, zpd)
     - Replicas are modelled as leg current against code at three node voltages.
     - The model solves the replica nodes from tables of leg current against code at three node voltages (rocpet/zq.py from zq_replica in transistors). The ``logic`` bench's case rref_open ends in cal_timeout with cal_done clear at the tt, ss and ff parameter files, and ``make train CASE=rref_open`` prints the same and exits non-zero.
   * - R5
     - Tap-2 and tap-3 enables held as levels stay on through the sampling clock's fall, so the two sampling clocks overlap by up to 14 ps at ss.
     - binding (eye width)
     - The tap-2 and tap-3 enables are reset by the sampling clock with the tap-1 select.
     - The ``serpe`` bench at every corner, all taps at full code over all 32 five-bit histories, prints ``min_gap_ps``, ``runts`` and ``fall_move_ps``; rows ``pe_min_gap`` and ``pe_runts`` hold them. ``signoff sim signoff/rocpet.toml serpe`` on the transistor schematic gave a smallest gap of 5.48, 3.30 and 5.03 ps at tt, ss and ff and no runt.
   * - R6
     - A clock-to-data offset taken from block decks leaves out the serialiser's clock-to-output, the clock buffer under a real line and the slicer's sampling instant, so a 25 ps error can pass the eye rows and fail PRBS.
     - binding (prbs)
     - The phase comes from a short run of the lane deck itself, with the lane's own threshold draws.
     - The lane's 32-bit run at emphasis code 0 gives the model its clock-to-data offset against the model's own at code 0 (``clock_shift_ps``: −0.75, −6.44 and +0.93 ps at tt, ss and ff, ``make lane CORNER=C``, transistors against the model), and training on the model then sets the codes of the full run. The lane prints each slicer's left and right margin at its decision instant (clock edge plus the slicer's aperture, as the model takes it) beside the model's (``margin_left_model_diff_ps``, ``margin_right_model_diff_ps``). In the clean-clone sign-off (commit a8665bf) the two agreed within 2.4 ps at tt, ss, ff and ss with wscale 2, under one fine step at each corner, and every corner ran without bit error.
   * - R7
     - With the early clock taken straight from the spine, code 0 already delays by 12 to 23 ps, and at full code the select reset leaves a runt at ff.
     - binding (eye width, tap-1 rows)
     - The early clock passes through a second pe_delay held at code 0.
     - The ``serpe`` bench prints ``tap1_code0_ps``, the sampling-clock high time and ``runts``; row ``pe_tap1_code0`` holds the code-0 offset within 0.5 ps. The same runs gave -0.26, -0.53 and -0.13 ps at tt, ss and ff, so the row is still open at ss and stands in signoff/pending.
   * - R8
     - One rck4 samples both slicer lines, whose bits are 62.5 ps apart, so the best setting leaves 21 ps to a bit boundary at the worst corner.
     - margin (prbs)
     - The odd line's des_1to2 takes rck4q, rck4 retimed by a flop on RCKB.
     - The ``des`` bench at ss and ff with 20 mV and 250 mV slicer inputs prints each capture point within its bit; rows ``des_errors_20mv`` and ``des_errors_250mv`` hold its bit errors at 0. On the transistor schematic the 1:2 captures sat within 8.1 ps of mid-bit at every corner, but the 2:4 captures sat 29 to 54 ps from mid-bit (even line) and -11 to -34 ps (odd line) at ff and ss, with no bit error; this is still open and stands in signoff/pending.
   * - R9
     - Aggressor drivers and terminations on the lane's supplies add 7.35 mW, and replicas left on add 2.45 mW, which gives 1.67 to 1.80 pJ/bit.
     - binding (energy)
     - Aggressors sit on a bench supply of their own, energy counts vdd_tx, vdd_clk and vdd_rx over the compared bits, and replicas are off after calibration.
     - The lane prints the energy of each domain and of the aggressor supply: at tt 0.109, 0.133 and 0.329 pJ/bit on vdd_tx, vdd_clk and vdd_rx, 0.570 pJ/bit in all, and 0.486 pJ/bit on the aggressor supply (``signoff sim signoff/rocpet.toml lane --corner tt``, transistors). A pytest case checks the energy code on 50 ohm into 100/100 ohm at 0.7 V (3.675 mW).
   * - R10
     - Four lane runs and faults rerun at every corner push CI past 30 minutes.
     - margin (CI time)
     - Faults are aimed at short benches, and the lane starts from its initial state.
     - CI prints the wall time of every bench run. In one run of .ci/run the four lane runs took 119 to 131 min each and the whole sign-off 7880 s, so CI passes 30 minutes; this stays open in signoff/pending.
   * - R11
     - At ss the fine delay spans about two coarse steps, so a scan in (phsel, fine) order steps back at each phsel and centring lands up to 17.8 ps off.
     - binding (prbs at ss)
     - Superseded by D3: training finds the band on one phase's fine scan and samples two phase steps after its centre.
     - The ``logic`` bench's case eye_positions (D3).
   * - R12
     - The channel leaves 3 to 4 ps of data-dependent jitter at ss, finer than a fine step, so an emphasis search by eye width in whole steps mostly sees ties.
     - margin (eye width)
     - The emphasis search counts errors per code at the band's late end and at the first clean point after it, and takes the middle of the run of codes with the fewest errors, which resolves the shift to half a fine step plus one code (doc/registers.md, training).
     - The ``logic`` bench's case emphasis_pick at known shifts of codes 2, 7 and 12 at the tt, ss and ff parameter files must pick a code within that resolution; whether it picks exactly the nearest code is printed as a listed miss. The lane still picks its own codes from its short run until it runs on trained codes. A sweep over clock shifts later found the search keeping code 0 where the late end sits among the edges that tap 1 does not move; a run from code 0 under the floor test now keeps the code of the bump that the tap-1 edges make there, and the case emphasis_sweep holds a 4 ps shift at five clock shifts a corner (doc/failures.md).
   * - C1
     - The plan states the emphasis sense two ways. Built from the sentence "every tap delays the edge that follows a run", a detector that is inverted passes every tap-shift row, emphasis then widens the jitter, and training settles near code 0.
     - binding (eye width)
     - Each tap delays the edge that follows a recent transition (D[-1] XOR D[-k] = 1), as in the XOR rule. The detector's description gives one example pattern per tap.
     - The ``serpe`` bench moves each tap's own example edge (tap 1 after 11010, tap 2 after 10110, tap 3 after 01110, oldest bit first, and their complements) and an edge after a run (11110); row ``pe_run_shift`` holds the edge after a run within 1 ps. On the transistor schematic the tap-1, tap-2 and tap-3 examples moved by at least 7.07, 5.11 and 5.11 ps at tt, and the edge after a run by 0.28, 0.37 and 0.14 ps at tt, ss and ff, so the XOR rule is what is built. The lane prints the fitted data-dependent jitter of its code-0 short run with its sign. The test that trained codes widen the eye against code 0 comes with the training and is not built yet.
   * - C2
     - The launch flop and the capture of rd[7:0] sit in routed logic, whose clock insertion, buffers and wires at ss come out of the 65 ps left before the 8:4 capture, while no bench or slack row times those boundaries.
     - binding (latency, prbs)
     - The launch and capture edges at both boundaries are defined, and the transistor blocks' simulated setup, hold and clock-to-output go into the flow's input and output delays at ss and ff.
     - The ``handoff`` bench prints the transistor side of the transmit boundary. The flow and its port constraints are not built yet.

Review of the first lane
------------------------

The built netlists, the lane deck, the benches and the measurement code were read as a designer would, with three small decks at tt and ss. None of these findings stops today's lane from passing, but L1 and L2 would let a closed eye pass and L3, L5 and L6 hide part of the worst case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The eye height was the gap between the lowest one and the highest zero, with no check that vref lies in that gap. A PRBS7 eye of ±175 mV with one isolated one held at −20 mV decides that bit wrongly and still reported 155 mV.
     - binding (eye_height)
     - The height is twice the smaller of the openings above and below vref at the same phase, and zero when vref lies outside the gap.
     - pytest cases in tests/test_measure.py: an offset eye in both orders, the smaller opening at weak bits in both orders, and the ±175 mV eye with one wrong bit, which now reports a height of 0. Each failed on the earlier code. The lane prints ``pad_bit_errors``, held at 0 by its own row.
   * - L2
     - The eye width counted only crossings that exist, so a boundary between two different bits that never crosses vref was skipped and the same eye reported 0.996 UI.
     - binding (eye_width)
     - A boundary between different bits with no crossing closes the eye, and the lane's pad bit errors must be 0.
     - pytest cases in tests/test_measure.py: the same eye with a wrong bit, and an edge that crosses one bit late, report a width of 0 and the missing crossings; both failed on the earlier code. The row ``pad_bit_errors`` gates the lane.
   * - L3
     - vref is vdd_rx/2 while the line's mid level is about (vdd_tx + vdd_rx)/4, so with the two dies at opposite ends of ±5% the error is 17.5 mV at tt and 18.7 mV at ss against rx_term's 5 mV target. Every bench ties the supplies together.
     - margin (eye height)
     - Split-supply cases of the lane and the rx_term bench, with vref's error printed.
     - ``signoff sim signoff/rocpet.toml split --corner C`` (rx_term with the driver on vdd_tx) puts vref 15.8 and 16.0 mV from the line's mid level at ss with the supplies split both ways, and the lane at ss (``make split CORNER=ss``) prints ``vref_error_mv`` = −16.4 with vdd_tx at 0.735 V and vdd_rx at 0.665 V and +15.3 the other way round, with no bit error in either. The 5 mV target is missed, and signoff/pending lists it (``rx_term_split_vref``); doc/crossed_corners.md has the runs.
   * - L4
     - eye_width and eye_height were met with codes the bench chose from the pad waveform, which no logic on silicon can observe, while the rows ask for trained codes.
     - binding (claimed on a condition not met)
     - The lane runs at the codes that the logic finds on the model: calibration on the zq decks, training with the clock-to-data offset of the lane's 32-bit run.
     - Rows ``eye_width`` and ``eye_height`` from the lane at trained codes (``make lane CORNER=ss``: 0.915 UI and 235.7 mV, transistors), and ``model_width`` and ``model_height`` against the model's eye at the same codes.
   * - L5
     - Each aggressor was driven by one kit INVx8, slower than tx_predrv (15.5/17.9 ps against 12.5 ps at tt), so the crosstalk at the victim was about 11% low.
     - margin (eye)
     - Drive each aggressor through a copy of tx_predrv, or a driver whose edge matches it within 1 ps.
     - Each aggressor's legs are now driven by low-threshold kit inverters sized to tx_predrv's output stage (rocpet/aggressor.py). Hand decks put their near-pad edges within 0.69 ps of the victim's at tt, ss and ff, and the lane prints both edges and holds their largest difference to 1 ps in the row ``aggressor_edge`` (doc/lane_cost.md).
   * - L6
     - The clock-path bench hung only the mux input on each phase spine, while ph0 and ph4 in the lane also feed the dividers and the 2:1 stage; the loaded spine is 2.3 ps later, about one fine step.
     - margin (phase choice)
     - The clock-path and serpe decks load ph0 and ph4 with the lane's own loads.
     - The clkpath, serpe and train decks hang copies of the lane's loads on the serialiser's ck and ckb spines, within 0.2 ps of the real blocks at ss in a hand deck. The model's first tt table then showed the phase selects 12.8 to 18.1 ps apart, because ph0 and ph4 fed the mux and the serialiser from one spine. The serialiser now has receivers of its own on ph0 and ph4, and the other phases carry dummy receivers, so the tt table (``make params CORNER=tt``) puts every select within 0.72 ps of its 15.625 ps step.
   * - L7
     - ck2q drove only its 2 fF wire in the lane deck, and the launch was timed from a kit flop on one edge, so the latency started a few ps early.
     - style (latency)
     - hw_launch's eight flops load ck2q, and the latency is timed from the loaded edge.
     - hw_launch's flops load ck2q in the lane deck, and the latency is timed from the loaded edge at their clock pins (``make lane CORNER=tt``, transistors).

Review of the remaining plan
----------------------------

The specification, the limits and the revised plan were read again with the lane's measured cost, and five faults were worked by hand, from the kit's Liberty tables and from one short deck.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - A routed launch of hw into the 8:4 stage passes a clock-tree buffer (about 43 ps in the slow library), an output-port buffer (about 28 ps) and a 5% derate, against 48 ps of setup slack, so the flow's slow setup slack comes out near −20 to −30 ps.
     - binding (setup_slack_slow, latency)
     - hw_launch, eight transistor flops on the ck2q spine, launches the half-word, and the RTL hands hw_next to it with a whole ck2q period.
     - The ``hwlaunch`` bench: setup 12.7 ps, hold 6.1 ps and clock-to-output 24.4 ps at ss, hold 5.1 ps at ff, 0 bit errors (``signoff sim signoff/rocpet.toml hwlaunch --corner ss`` and ``ff``, transistors), held by rows ``hwlaunch_*``. The flow's slack rows come with the flow.
   * - D2
     - A lane corner simulates 26 to 29 ns of lane deck, and signoff starts one bench run a core, so segments oversubscribe the cores; one sign-off took 7,880 s.
     - CI (7,200 s limit)
     - A 2 ps maximum step, two segments side by side, long sweeps out of CI, and a CPU budget for every bench.
     - doc/lane_cost.md: the 2 ps step missed the accuracy that it had to meet, so the lane keeps 1 ps and runs its full transient as two segments side by side; one corner took 79 CPU-min and about 45 min of wall time at tt on a shared machine (``make lane CORNER=tt``). The long sweeps moved to ``make sweeps`` (doc/sweeps.md). .ci/run prints the wall time of every bench run, and ``ci_time`` stays in signoff/pending.
   * - D3
     - Finding the fine code equal to one phase step needs the crossing band at the end of a fine range, which happens for 8 to 35% of eye positions, so training times out or centres up to 8 ps off.
     - binding (linkup, prbs)
     - Training finds the band on one phase's fine scan and samples two phase steps after its centre with the same fine code.
     - The ``logic`` bench's case eye_positions moves the model's eye to 16 positions across one UI at the tt, ss and ff parameter files, and training must land within one fine step of the eye centre each time.
   * - D4
     - Two circuit faults aimed at train rows rerun the train bench at three corners, about 90 CPU-min, after every other check.
     - CI
     - Circuit faults aim at own rows at tt on short benches.
     - Not built yet: the faults come with the flow (signoff/pending, ``fault_*``).
   * - D5
     - A logic fault that patches rtl/ is judged by the program built before the sign-off, so the copy runs the clean logic.
     - CI (faults check)
     - The logic fault carries ``build = "make build"``.
     - Not built yet: the faults come with the flow (signoff/pending, ``fault_logic``).

Review of the built design
--------------------------

The built tree was read as a circuit designer, a verification engineer and a new user would read it, and the sign-off's CPU was measured bench by bench. B6 and B7 are mended, and B9 is answered by a rule of use in the register document. The others wait for their own work and stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - A time-out compares the units counted with the programmed value for equality, so a time-out lowered below the units already counted waits for the counter to wrap (about 16.8 ms).
     - binding (a sequence that never ends)
     - Fire when the units reach or pass the value, in zq_cal and train_seq.
     - Not mended yet (signoff/pending, ``review_b1``).
   * - B2
     - CAL_START is taken during training, and the search codes drive the live driver; a recalibration that times out puts the live driver back to code 32.
     - binding (a running link disturbed)
     - CAL_START ignored while training runs; on a live link the replicas search on their own code bus and the codes apply at a word boundary.
     - Not mended yet (signoff/pending, ``review_b2``).
   * - B3
     - Training centres on part of the band when the band is wider than one phase's fine scan (eyes of 0.65 and 0.5 UI).
     - margin (training on a smaller eye)
     - The band's far end from the scan of phase p+1 or p+2, centring in the middle phase.
     - Not mended yet (signoff/pending, ``review_b3``).
   * - B4
     - ck carries 11 more gate fins than ckb, so the even and odd UIs at the TX pad differ, and RCK leads RCKB by 64.87 ps instead of 62.5 ps at ss.
     - margin (duty error at both ends)
     - A matching dummy on ckb or a receiver of its own for div2; rx_clkbuf and the forwarded clock's duty mended at their causes.
     - Not mended yet (signoff/pending, ``review_b4``).
   * - B5
     - zq_comp's offset sigma comes from 16 draws (2.18 mV), below what its input pair predicts (2.65 mV), so the calibration's offset budget may be tight.
     - margin (calibration)
     - 100 draws, and the budget from that figure.
     - Not mended yet (signoff/pending, ``review_b5``).
   * - B6
     - On a fresh clone ``make test`` failed 25 cases and ``make lane CORNER=ss`` stopped after 7 minutes, both for want of the model program. Bad CORNER and CASE values were caught late, and the lane's progress and figures went only to a log that the README did not name.
     - binding (the README's set-up commands)
     - Every target that needs the model program depends on it as a file, CORNER and CASE are checked when the makefile is read, and ``make lane`` prints its log, its progress lines and every figure, in a run folder for each corner.
     - ``make test`` and ``make lane CORNER=ss`` in a fresh clone of commit 5a37682 with an empty HOME: the lane printed its log path, its progress lines and every figure, and ended with 0 errors in 280 bits after 24.9 min of wall time and 53.5 CPU-min. ``make test`` there stopped on the driver's quick deck, whose kit buffer failed its operating point under KLU (doc/failures.md); with a bench source in its place ``make test`` passed in the clean clone of .ci/run (1058 cases, 3 listed misses, 181 s). pytest cases in tests/test_makefile.py run make's input checks and the lane's run folders as dry runs.
   * - B7
     - The sign-off cost about 400 CPU-min by the benches' own figures, and a clean-clone .ci/run took 529 CPU-min, far beyond what a 2-core machine can carry in CI's 120 minutes.
     - CI (a later machine may have 2 cores)
     - Bench stimulus as sources behind a resistor, the lane's aggressors as sources behind the victim driver's impedance with its edge, an earlier launch, KLU in every deck, shorter start-up, and CPU printed by every bench and by .ci/run for each step.
     - .ci/run on a clean clone of commit 55858b2: 363.6 CPU-min to the end of the sign-off and 55 min of wall time, against 529 CPU-min before; the lane runs 52 to 60 CPU-min, the train runs 11 to 14 and the flow 47.7. Not within 240 CPU-min, and signoff/pending holds the figure and its breakdown (ci_cpu, lane_cpu, train_cpu, short_rows_cpu).
   * - B8
     - pe_tap1_code0 misses by −0.72 ps at ss, about −0.39 ps of it systematic.
     - margin (own row, out of reach by sizing)
     - The pe_delay pair on its own receiver with balanced branch gate loads, a fourth recorded attempt.
     - Not mended yet (signoff/pending, ``rocpet:spec:pe_tap1_code0``).
   * - B9
     - Codes calibrated at ss, 0.735 V, 0 °C give 56.47 / 55.08 ohm at ss.
     - binding
     - Recalibrate after temperature or supply moves.
     - zq bench, ss at 0.735 V and 0 °C (code 43), then ss, driver table at 43.
