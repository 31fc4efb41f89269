# Design failures

Each entry gives what failed, the cause, the fix and the run that showed it.

## Bench and simulator

- **Kit-cell operating point.** Decks with extracted kit cells (BUFx4_ASAP7_75t_R driving tx_clkin) failed their operating point at ff and, after a resize of tx_clkin, at tt too ("Transient op failed, timestep too small"). The cells' parasitic netlists leave nodes tied only through capacitors. Every deck now carries `.option rshunt=1e9`, which holds those nodes at 0.7 nA of error current. Shown by a hand deck of tx_clkin behind BUFx4_ASAP7_75t_R at tt, ss and ff.
- **Newton steps in idle kit cells.** Four idle BUFx4_ASAP7_75t_R cells took 13 Newton iterations a time point at the default abstol of 1 pA, because the shunt currents of the floating nodes sit near that tolerance. With `abstol=1e-9` they take two. The bench models of the bring-up lane had stalled at femtosecond steps from the first picosecond for the same reason. Shown by a 100 ps hand deck of four idle buffers (2219 against 216 transient iterations).
- **Cost of the launch flops.** Eight extracted DFFHQNx1_ASAP7_75t_R cells took 35 s of a 47 s, 1.5 ns run of the lane's bench with bench models. The lane now drives hw from kit buffers at the ck2q edges of its short run plus the flop's clock-to-output, which a separate deck measures at the corner (`launch_clock_to_q_ps`). Shown by the same deck run with and without the flops (12 s without).
- **Fine-delay bench model.** A bench model of clk_finedly built from ideal delay lines of 2.5 ps a code held the whole lane at sub-femtosecond steps. It was replaced by a plain buffer that ignores its code, so the bring-up runs chose the phase by phsel alone.
- **Raw file names.** Two bring-up runs of the lane lost their waveforms because loop variables in the deck writer shadowed the run's name, so ngspice wrote `aggb.raw` and `bench.raw`. The loops now use their own names. Shown by `lane: lane_short: no waveform file lane_short.raw was written`.
