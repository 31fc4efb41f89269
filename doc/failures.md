# Design failures

Each entry gives what failed, the cause, the fix and the run that showed it.

## Bench and simulator

- **Kit-cell operating point.** Decks with extracted kit cells (BUFx4_ASAP7_75t_R driving tx_clkin) failed their operating point at ff and, after a resize of tx_clkin, at tt too ("Transient op failed, timestep too small"). The cells' parasitic netlists leave nodes tied only through capacitors. Every deck now carries `.option rshunt=1e9`, which holds those nodes at 0.7 nA of error current. Shown by a hand deck of tx_clkin behind BUFx4_ASAP7_75t_R at tt, ss and ff.
- **Newton steps in idle kit cells.** Four idle BUFx4_ASAP7_75t_R cells took 13 Newton iterations a time point at the default abstol of 1 pA, because the shunt currents of the floating nodes sit near that tolerance. With `abstol=1e-9` they take two. The bench models of the bring-up lane had stalled at femtosecond steps from the first picosecond for the same reason. Shown by a 100 ps hand deck of four idle buffers (2219 against 216 transient iterations).
- **Cost of the launch flops.** Eight extracted DFFHQNx1_ASAP7_75t_R cells took 35 s of a 47 s, 1.5 ns run of the lane's bench with bench models. The lane now drives hw from kit buffers at the ck2q edges of its short run plus the flop's clock-to-output, which a separate deck measures at the corner (`launch_clock_to_q_ps`). Shown by the same deck run with and without the flops (12 s without).
- **Fine-delay bench model.** A bench model of clk_finedly built from ideal delay lines of 2.5 ps a code held the whole lane at sub-femtosecond steps. It was replaced by a plain buffer that ignores its code, so the bring-up runs chose the phase by phsel alone.
- **Raw file names.** Two bring-up runs of the lane lost their waveforms because loop variables in the deck writer shadowed the run's name, so ngspice wrote `aggb.raw` and `bench.raw`. The loops now use their own names. Shown by `lane: lane_short: no waveform file lane_short.raw was written`.
- **Operating point of the whole lane.** With every block in transistors the lane deck failed its operating point at tt ("Transient op failed, timestep too small" on a bench phase buffer). A deck of latches, dynamic nodes and AC-coupled clock stages has no operating point that ngspice finds reliably. The lane now powers up from zero (`uic`, supplies ramped over 100 ps) and starts the replica reference and the clock buffer's self-biased inputs at vdd/2. The first power-up run also showed vref at 0.13 V after 7 ns, from the reference's long time constant, which the initial condition removed. Shown by the first all-transistor short run at tt (`lane: too few crossings at the pad`).
- **Bench phase duty.** The BUFx4_ASAP7_75t_R phase buffer passes a falling edge later than a rising one (2.8 ps at tt, 7.6 ps at ss), so the bench phases reached tx_clkin with that much duty error. The lane measures the skew at the corner and shortens the source pulse by it (`phase_buffer_skew_ps`). Shown by the clock-path bench, whose duty error at ckd was 9.2 ps at ss with 7.6 ps of it from the bench buffer.

## Driver and clock path

- **Driver transient stalled.** A 500 ps transient of the driver bench at tt, code 32, ran for over 5 minutes with the time step at 0.05 ps while no node moved. The default abstol of 1 pA on leakage-only branches was the cause. The driver bench sets `abstol=1e-10`, after which the transient took 24 s.
- **Impedance sweep too slow.** An operating point for each of 64 codes needed gmin stepping every time and took 7 minutes. The sweep is now one transient that steps the code every 100 ps and reads the last 10 ps of each window, with a 0.1 % settle check. A 60 ps window failed that check at code 32 because of the 1-fin enable decode, so the window is 100 ps.
- **Pre-driver too slow.** A three-stage pre-driver with a final fan-out near 7 gave 23.2 ps at the leg gates at ss against 12 ps. Five stages at fan-out 3, PMOS 1.5 times NMOS, give 9.87 ps. Shown by the driver bench at ss.
- **Swing read high.** Taking maximum minus minimum counted 10 to 15 mV of gate kicks on the pad (368 mV against 350 mV at tt). The swing is now read from the settled levels either side of mid-swing.
- **Fine-delay curve.** Banks on four consecutive nodes gave a convex code curve (steps 2.08 to 3.59 ps at ff). Banks on alternate nodes of one polarity straightened it, but then the code moved the duty cycle by up to 6.8 ps at ss, and a two-bank version lost full swing at ss. The final layout puts the banks in pairs on both polarities with an unloaded node after each: steps 2.48 to 2.57 ps at ff, 4.70 to 5.16 ps at ss, duty moved by less than 1 ps.
- **Phase mux duty.** Branches with equal n and p fins gave ck about 5 ps more duty error than ph0 at tt. Five-fin PMOS branches bring the path's own contribution to -1.1 to -1.8 ps.
- **Clock-path start-up.** The first window's ckd edges came from start-up and moved 2.4 ps within the window, so the bench stopped. The first window is now left unmeasured.

## Channel

- **Parameter expressions.** ngspice parameter expressions have no `pi`, and the first channel deck stopped on "Undefined parameter [pi]". The branch time constants are written out.
- **Coupling set.** With neighbour coupling alone ngspice warned about an incomplete set of K couplings in every section. The outer lines are coupled by 0.05, which also models the return current spreading under the victim.
- **Ground port.** A subcircuit port named `gnd` is joined to node 0 by ngspice whatever net it is wired to. The channel keeps the port, and a comment says it must be wired to node 0.
- **Phase delay on a coarse grid.** On a 4 GHz grid the phase delay came out wrong without complaint. The routine now needs 20 points up to the frequency and less than a quarter turn of phase a step.

## Receiver

- **Slicer hysteresis.** The slicer threshold was +14.5 mV on a rising input ramp and -8.5 mV on a falling one at tt, because the SR latch's set and reset inputs sat at the top of their stacks and their gate load followed the held state. With the inputs at the bottom of the stacks the two thresholds are +1.5 and +2.5 mV.
- **Clock-buffer duty error.** One self-biased stage followed by DC-coupled inverters added -1.8 ps of duty error at tt and -3.8 ps at ss, from each stage's bias moving with its inverter's curvature. A second AC-coupled self-biased stage with a 25 fF shunt, sized so its shift cancels the first stage's, brings the block to within 0.8 ps at every corner.
- **Deserialiser captures.** With the 1:2 pair released on the rising clock edge, the even line's 2:4 capture sat 35 ps from a bit boundary at tt (capture +89.7 ps). The pair is now released on a delayed clock. Before the 1:2 stage had a one-inverter data input, its odd capture sat 11.5 ps late at ss with 250 mV inputs, and a two-inverter input overshot to -16 ps.
- **Deserialiser clocks.** With the even line's 1:2 stage on rck4 and the odd one on rck4q, the even latch output switched 19 to 28 ps after the rck rise while rck4 came 24 ps after it, so the even capture sat on the bit boundary at tt. The even line now takes rck4q and the odd line the complement of rck4, so each capture follows the other slicer's clock by one slicer-and-latch delay at every corner.
- **Deserialiser bench operating point.** The des deck failed its operating point at ss, because at DC the AC-coupled clock chain holds rck and rckb at mid-rail. The bench powers up from zero with vref, the pads and the clock buffer's bias nodes at vdd/2.

- **2:4 capture far from mid-bit.** The des bench put the 2:4 capture of each line up to 54 ps from mid-bit at ff (even line late by 29 to 54 ps, odd line early by 11 to 34 ps over the corners; `make sweeps`). Both des_2to4 instances captured on the same rck2 edges, while the even pairs leave des_1to2 a quarter of an rck4 period (62.5 ps) before the odd ones, and the pairs leave after des_1to2's release delay plus a flop (48.5 / 67.5 / 98.8 ps at ff / tt / ss) while the capture clock had only a divider and two inverters (37 / 46 / 61 ps). A second ck_retime in rx_lane now retimes rck2 on the fall of rck4q for the even line, and des_2to4's clock buffer holds the capture edge back by two slow stages into small capacitors, which track the release delay over the corners. Shown by `signoff sim signoff/rocpet.toml des --corner C` on hand copies, then on the project (figures in doc/sweeps.md).

## Measurement code

- **Eye width of an ideal waveform.** Two test cases expected 0.8 UI and 0.7 UI for an ideal PRBS7 waveform with 20 % UI edges, with and without one edge moved by 0.1 UI. Those figures are the width of the settled top of the eye, while the eye code measures the crossing-free interval at vref, which gives 1.0 and 0.9 UI. The code keeps the crossing definition, which the eye-width budget of the plan uses, and the two cases stay in as listed misses (strict xfail).
- **Tolerances at picosecond scale.** pytest's default absolute tolerance of 1e-12 let a factor of 2 in picosecond and picojoule results pass. Every exact check now uses a relative tolerance with no absolute floor.
- **Latch decisions read on a start-up edge.** The full lane run at tt (`signoff sim signoff/rocpet.toml lane --corner tt`, 36 half-words, every block in transistors) printed 0 bit errors over 277 bits at rd, then stopped on the latch comparison: no alignment was better than 24.7 % errors. The latch outputs were read at a quiet phase taken against the first rising edge of rck and rckb, and that edge came from the clock buffer's start-up at 83 ps, 32 ps off the clock grid, so every decision was read 32 ps from its quiet point. The same run at ss passed because its start-up edge fell near the grid. The decisions are now read on clock edges after the lane's start time only, and a pytest case with a start-up pulse on both clocks fails without the fix. Reading the tt waveforms again with the fixed code gave 0 errors over 275 latch decisions.
- **Hand-off bench time-out.** After the CI run, `signoff sim signoff/rocpet.toml handoff --corner tt` stopped on the bench's 20-minute time-out while in its 2:1 capture sweeps, sharing the cores with one des run. In the CI run itself the handoff bench took 19.3 min at ss and 18.3 min at ff. The bench's run time had been set with no margin. Its time-out is now 45 minutes, and those of serpe and des (14.7 and 12.9 min at most in CI) are 30.

- **Larger pe_delay inverted the gating order.** A trial at ss with every pe_delay device four times wider, to cut the mismatch of the early and late copies behind pe_tap1_code0, made pe_delay 7.7 ps faster, so ck_early arrived 1.35 ps before ck_gate and the rise of ckfin followed ck_gate and the select state, a systematic +0.9 ps. Any resizing of pe_delay must keep its delay or retime the ck_gate chain with it. Shown by a hand copy of the short serpe deck at ss, seeds 1 to 5; the trial was not kept.

## Lane cost and launch

- **2 ps step rejected.** The lane's short run at tt with a 2 ps maximum step was compared with the same deck at 1 ps. The rd outputs moved by up to 1.14 ps (0.50 to 0.53 ps near start-up), the RX pad by 3.50 mV and the TX pad by 9.69 mV, outside the 0.5 ps and 3 mV that the step had to meet. The lane keeps 1 ps and runs its full transient as two segments side by side instead. doc/lane_cost.md has the comparison.
- **ck2q edges move with the data.** The first lane run with hw_launch in the deck (`make lane CORNER=tt`) stopped with "ck2q is not periodic in the short run". The eight flops load ck2q differently in each state, so its edges move by up to 1.0 ps with the data, and the bench allowed 1 ps. The tolerance is now 5 ps, small against the 250 ps that hw_next keeps from either edge, and each segment's latency is timed from its own loaded edge.
- **hw_launch bench aim.** The hw_launch check run aimed its data about 2 ps off at first, because the ck2q edge moves by about ±2.5 ps with the state of the eight flops. The check run now gives odd bits the opposite direction of d, as the sweep does. A 2 ps maximum step also aborted at ff in the kit clock buffer, so the bench keeps 1 ps.

- **The flow's time-out in a shared sign-off.** The landing CI of commit fe45e78 ended SIGNOFF FAIL with the spec check failed and the faults check at 4 of 4, after 4,243 s. The flow bench's wall time was 35.0 minutes, its own time-out, against 13.9 minutes in the clean-clone run of commit 5f9a37f, and the flow is missing from the sign-off's list of commands whose figures were read; the part of that CI output that we have does not show the failed item itself. The flow shares the 8 cores with the four lane runs and the three train runs and gets well under the two cores it asks for. Fix: the flow's time-out is 70 minutes inside a 75-minute bench, and the lane's bench phases no longer cut the simulator's time step (below), which frees cores for the flow.
- **Bench phases that cut the time step.** The lane's eight bench phases were pulse sources, and ngspice sets four breakpoints a period on each and cuts its time step after every one, so at 8 GHz they made about a third of the lane deck's time points. On the first 1.6 ns of the 32-bit deck at tt (hand copy of the bench's deck from the sign-off run at commit 5f9a37f, `ngspice -b`, one thread) the deck took 164 s of CPU and 2,659 time points; with each phase a B source of a tanh-shaped edge with the same mid-level slope and crossing times (rocpet/sources.py) it took 111 s and 1,642 points, and every clock and pad crossing moved by a constant 0.12 to 0.26 ps, the kit buffer's delay with the new input shape, with a spread under 0.06 ps.

- **Slow aggressor edges.** The aggressors' legs were driven by one INVx8 per polarity, which drives 390 to 618 fins of leg gates, so their pad edges were 2.6 / 5.4 ps (rise / fall) slower than the victim's at tt, 4.7 / 10.6 ps at ss and 1.2 / 3.5 ps at ff, and their crosstalk at the victim's far end 20 to 40 % low. Each enabled leg now has its own group of low-threshold kit inverters. Sized to the n fins of tx_predrv's output stage they still fell 0.8 / 1.1 / 0.6 ps slower than the victim at tt / ss / ff, because a kit inverter has equal p and n fins where the pre-driver has 1.5 times as many p fins; the pull-up groups now carry the p fins. Shown by hand decks of victim, aggressor and a tx_predrv copy on the channel at the lane's codes (doc/lane_cost.md).
- **Data sources ran past the rails.** The first B sources with pwl(time, ...) ended on their last ramp, and ngspice carries such a source on along its last segment, so a strobe rose past vdd and a deserialiser data pad reached 4 V after its last change. `sources.data` now ends every source with a point one second after its last change, which holds the last level. Shown by a two-point test deck (`pwl(time,0,0,1n,1)` gave 2 V at 2 ns) and by the zq and des benches' first runs on the sources.
- **Kit buffers under KLU.** With KLU in every deck, the operating point of decks that drive a kit buffer from a source failed ("Transient op failed, timestep too small" at the buffer's internal node): the zq bench's in-system deck at ss and the driver bench's transient at tt. Both now take a source behind the buffer's resistance, and the zq decks with kit buffers take source stepping. Shown by `signoff sim signoff/rocpet.toml zq --corner ss` and `make test` in a fresh clone of commit 5a37682 (its driver quick deck).
- **Tap sweeps at 2 ps.** With breakpoint-free clocks, behind a resistor or into the kit buffer, the tx_pe tap sweeps stopped on a singular matrix at a 2 ps step (at tt at 13.05 of 13.35 ns, at ff at 0.32 ns). A pulse source's breakpoints cut the step at every edge, which is what let the sweeps run at 2 ps before. The sweeps take pulse clocks through the kit buffer at 2 ps at tt and ss, and the sources at 1 ps at ff. Shown by `signoff sim signoff/rocpet.toml petaps --corner tt` (a note that the sweep was repeated at 1 ps).
- **Phase sources on too light a load.** The first phase sources of the lane were fitted to a kit buffer driving one tx_clkin, where the lane's phase drives two, and every clock came out 0.82 to 0.95 ps early against the lane with kit buffers. The bench-cell deck now loads each buffer as the lane does. Shown by the 32-bit run of a lane run at tt, stopped after it.
- **Hand-off launch with hw_launch.** With hw_launch in place of the kit flops on ck2q, the ck2 divider of the hand-off bench powers up the other way at ss, so ck2q rose 250 ps later in its period and hw_next changed within 125 ps of a launch edge. The pattern run now finds its launch edge while it runs and moves every hw_next source to it. Shown by `signoff sim ... handoff --corner ss` on the first version.
- **Emphasis that did not pay at tt, again.** In the clean-clone sign-off of commit 55858b2 training on the model picked pe2 = 1 at tt, and the crossing spread at the RX pad over the same 10 edges grew from 1.806 ps at code 0 to 2.121 ps (`emphasis_pays = 0`, lane bench, transistors); ss (pe1 = 4) and ff (pe1 = 1) paid. Cause: the model decks moved to bench sources in this work, which shifted the tap, pad-step and clock-path tables by 0.2 to 0.45 ps, and each of these alone flips the tap choice at tt on the model (train bench, parameter tables swapped one at a time). Training at tt sat at pe1 = 2 before (0e7103f), took no tap in a lane run of this work and took pe2 = 1 here, so the search's choice at tt rests on differences that the model's data-dependent jitter does not resolve. No fix yet: it belongs to the emphasis search's floor rule and the model's pad edges, and signoff/pending lists the row.

## Calibration blocks

- **Comparator offset.** The first zq_comp (128-fin pair, 2-fin swap pass gates, no input capacitors) gave 6.87 mV sigma over 20 draws, and a straight-plus-swapped residual of −9.2 mV at tt. The pair's kickback, about 100 mV at its inputs, recovered through weak pass gates, and the straight and swapped paths run through different gates. 8-fin pass gates, 50 fF on each input, a 64-fin pair and a matched pass gate on vmid give 2.18 mV sigma and a residual of −0.08 mV (rocpet.zq.comparator_offset at tt).
- **Replica currents.** With the node voltage stepped within one transient, the leg currents still crept by about 0.1% per 5 ps 25 ps after each step, because the drain step couples onto leg gates held only by small decode gates. The table deck now holds each node voltage on its own replica pair and builds the codes by superposition from the single-bit codes; code 63 agrees with the sum within 0.07%.
- **Comparator decks.** With a 5 ps maximum step ngspice stopped with "timestep too small" at the kit buffer's input and at the replica's code edges, and the comparator's SR latch settled at a metastable operating point. The strobe buffer has a 1 kΩ, 1 fF source network, the comparator decks step at 3 ps, the replica deck at 1 ps, and the latch state is set with `.ic`.
- **Reference leg switching.** A switch in series with the reference resistor puts its resistance into the comparison, so zq_replica carries a pull-up copy for the reference and another for the node, and a current-free mux (sense) chooses which one the comparator sees. vmid leaves through an equal pass gate, so both inputs see the same source impedance.

## Logic and model

- **Training timed out on a narrow band.** On the model at tt with the clock shifted by 54.69 ps (`build/rocpet_model --params model/params/tt.txt --case eye_positions --clock-shift-ps 54.6875`), the crossing band (about 1.8 ps) was narrower than a fine step (3.5 ps) and fell between grid points; it showed only at fine 0 of phases 1 and 5, so no scan held a whole band and training timed out. After all eight phases the first scan that showed errors now stands in for the band, and when no scan showed any error the phases are scanned again with every tap at full code, which widens the band. Link-up then took 39.2 µs.
- **Re-centring lost the band.** In the RTL unit bench (eye shift 0.7 ps) the band that emphasis narrowed fell between the points of the re-centring scan, and training looped until its time-out. The first scan's centre now stands in when the second scan shows no band.
- **Uneven phase steps.** On the tt parameter file the phase selects were 12.8 to 18.1 ps apart, and select 2 sat 28.51 ps after select 0 instead of 31.25 ps, so training's two-step centring missed the eye centre by up to 4.9 ps against a 3.5 ps fine step. ph0 and ph4 fed the serialiser's dividers and emphasis clocks as well as the mux, so their spines were about 2.5 ps later than the other six. The serialiser now takes ph0 and ph4 through two receivers of its own, and the eight mux spines carry equal loads.
- **ser16to8 hand-over.** ck1 left only 125 ps to the next ck2q edge (−18.8 ps in a scratch timing run with the slow library). ck1 now writes words alternately into two buffers, and ck2q reads five edges later, so each read lands at least a quarter of a ck1 period clear of a write.
- **2 GHz counters.** The checker's count and the error and word counters were 180 to 570 ps negative in the same scratch timing run. The compare is pipelined, the counters are split into bytes, and the prediction is made in the spare cycle between words.
- **Model build time.** The first Verilator build of the model took 282 s and 4.7 MB of C++, because Verilator copies a module function into every call site and unrolls fixed loops. The equations are class methods now, and the build takes about 21 s.
- **Model start-up.** The program dereferenced a null pointer before reading its parameters, because the model object is built at the first evaluation. The harness evaluates once before loading.
- **Trace counts.** The first training trace counted each bit against its nominal window, which counted a clean but shifted stream as errors. The trace now takes the best of three alignments, as a locked checker does.
- **Clock-delay deck operating point.** After the serialiser's receivers moved to spines of their own, the train bench's clock-delay deck failed its operating point at tt for one order of the threshold draws ("singular matrix" at the MOS-capacitor loads, then "timestep too small" at a kit phase buffer), and at ss and ff after the dummy receivers went in ("trouble with node xclkbuf.x2"), with and without gmin stepping (`make params CORNER=ss`). A failed run is now repeated once from power-up, with the supplies ramped and vref and the clock buffer's self-biased nodes started at vdd/2, as the lane does. ss and ff take that path; tt passes on the first run.
- **Emphasis that did not pay at tt.** On the lane at trained codes (`make lane CORNER=tt`, transistors) training picked pe1 = 2 and pe2 = 2, and the crossing spread at the RX pad over the same bits grew from 1.93 ps at code 0 to 3.03 ps (`emphasis_pays = 0`); over the whole run it was 4.30 ps, against 2.80 ps in the earlier run at pe1 = 2 and pe2 = 0. A least-squares fit of the crossings by tap pattern puts the tap-2 edges 1.51 ps late at pe2 = 2 and 0.03 ps late at pe2 = 0, so tap 2 was already lined up. The model at code 0 puts the tap-2 edges only 0.28 ps early, but its errors at the band's late end fall from 721 to 229 between pe2 = 0 and 2 while the clean point stays clean, and the search keeps the middle of the run of least errors. That rule resolves a shift to about half a fine step (1.7 ps at tt), coarser than the lane's whole data-dependent jitter. The cause was the search's floor test. A floor of errors at the late end counted only when the least sum was at least a quarter of the sum at code 0, and tap 2's floor at tt was about a fifth (209 of 882 errors on the model), so the search kept the middle of its run. Fix: the floor test takes an eighth (rtl/train_seq.sv). On the model with the sign-off run's parameter files, ss, ff and ss with doubled wire loads keep their codes, and tt trains to pe1, pe2, pe3 = 2, 0, 0. The lane at tt then narrowed the spread over the same 10 edges from 1.93 to 1.46 ps, with emphasis_pays = 1 and 0 errors in 266 bits (`make lane CORNER=tt`, transistors). The margin is small (0.47 ps) and depends on the clock shift that the 32-bit run gives the model.

- **zq_comp's swap residual from stepped sources.** The first bench of zq_comp behind zq_replica's own source impedance kept one run with both strobes and stepped the sources, and comp_swap_residual_mv came out at +0.977 mV against ±0.5 mV (`signoff sim signoff/rocpet.toml zq --corner tt`, transistors). Cause: the run starts from .ic with uic, and the first precharge kicks the inputs by about 15 mV. The vmid node (2.6 kohm and 500 fF, about 1.3 ns) still held that kick and the swap feedthrough at the swapped strobe 1 ns later. Separate straight and swapped decks from an operating point failed theirs with 16 comparators and swap high. Fix: separate straight and swapped decks with uic, a bench switch that holds each divider and reference node at its source until 550 ps (standing in for the logic's settle cycles, outside every block) and one strobe at 600 ps. The residual is now 0.039 / 0.039 / 0.078 mV at tt / ss / ff, within one 0.078 mV search step of the ideal-source figures.

- **The tap table of the train bench at doubled wire loads.** At ss with wscale 2 the train bench gave a tap-1 shift of 4.23 ps at full code, not monotonic, while the serpe sweeps gave 5.60 ps (`make wireload LANE=0`, transistors). Cause: two faults of the bench's pattern, not of the circuit. Taps 2 and 3 followed tap 1 up to code 7, and from there they delayed the even edge just before the odd path's rising tap-1 example by a further 11.8 ps, which cut the bit before the example short. The code-15 block was also the last of the pattern, so the end of the run followed it. Fix: tap 1 is swept with taps 2 and 3 at 0, taps 2 and 3 together with tap 1 at 0, each sweep with its own code-0 block and a tail after its last block. At ss with wscale 2 the table now gives 6.116 ps, monotonic, with a largest step of 0.510 ps (`signoff sim signoff/rocpet.toml train --corner ss --at wscale=2`). Taps 2 and 3 read 0.23 to 0.29 ps lower than before at every corner, because the old sweep counted tap 1's move of their examples as theirs.

- **Tap-1 training kept code 0 at some clock phases.** A sweep of known tap-1 shifts of 0 to 6 ps at five clock shifts a corner on the committed parameter files with equal select steps (model, 105 runs of `build/rocpet_model --case emphasis_pick:SHIFT`) picked pe1 = 0 in 16 runs at 2 to 6 ps, 15 of them outside the search's resolution. Cause: at those clock shifts the band's late end lay among the edges that tap 1 does not move, so it kept a floor of about 590 errors at every code, and the tap-1 edges passing it raised the count by only 1.44 to 1.50 times for a code or two, inside the tie margin. The run of least errors then started at code 0 and the floor rule kept the code before it, 0. Fix: under the floor test a run from code 0 keeps the code of such a bump, or the code before a rise that stays up (rtl/train_seq.sv, doc/registers.md). The same 105 runs then picked the nearest code or one within the resolution in every run, and the logic bench counts 15 such points (emphasis_sweep).
- **Emphasis that did not pay with split supplies.** The lane at ss with vdd_tx at 0.735 V and vdd_rx at 0.665 V (`make split CORNER=ss` with the benches and logic of commit 0e7103f, transistors) trained to pe1, pe2 = 6, 1, and the crossing spread at the RX pad over the same bits grew from 7.00 ps at code 0 to 7.48 ps, with 0 errors in 280 bits and an eye of 0.840 UI and 242.2 mV. The code-0 spread was about twice that of the equal-supply lane at ss. In the 32-bit run the rising crossings at vref sat 4.0 ps before the falling ones on average, against 1.0 ps with equal supplies, because vref's 16 mV offset moves them apart. No tap removes that part, and the model, whose block decks run at one supply, does not see it; its eye width was 8.4 % from the lane's against 1.6 % with equal supplies. No fix yet: it goes with a vref that follows the line, which signoff/pending lists under rx_term_split_vref. The reverse split trained to pe1 = 1 and narrowed the spread from 3.43 to 3.21 ps.
- **Setup of the routed logic.** The first routed run of the logic missed setup by −1583 ps at the slow corner and −498 ps at the fast corner, with hold, routing and the 5% derate met (`make flow`, ORFS routed layout with its own extraction). Cause: the training sequencer formed its emphasis decision (about 2.1 ns of logic) and its scan decision in one ck1 cycle, and the PRBS popcount with the error count and the receive counter of the training took more than one rck2 cycle. Synthesis on the generic library had shown no timing. Fix: the decisions and counts are pipelined over more cycles of the same clocks (doc/flow.md), with the same decisions on the same counts. The next routed run met setup with 7.48 ps at slow and 144 ps at fast, hold with 30.82 and 15.88 ps, and 0 route violations (`make flow`). The model trains to the same codes on the lane's parameter files at every lane corner, and the link comes up 0.7 to 0.8 µs later.

- **A planted fault that stopped its bench.** In the clean-clone sign-off at commit 5f9a37f the faults check caught three of the four faults. With the zq_replica leg resistor planted, the zq bench stopped in its pull-down in-system search ("no trip point between -0.0002 and 0.0002", the ±200 µA range of the bench current) before it printed anything, and the check counts a stopped bench as no catch. Cause: a replica that no longer tracks the driver moves the pull-down trip point out of the search range, and the bench let that error end the run. Fix: each in-system search that finds no trip point prints a note and leaves its three figures out, so their row fails for want of a value, and the bench prints the rest. On a copy with the fault the bench then printed zq_cal_zpu = 43.43 ohm (missed) and zq_tracking = 32.29 % (missed), and zq_sys_swap_pd was not measured; the clean design met every zq row (`signoff sim signoff/rocpet.toml zq --corner tt`).

