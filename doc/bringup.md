# Lane bring-up

The lane was first closed with bench models of the blocks (bench/behavioural/), then each block or level was swapped for its transistor netlist and the lane was run again at tt. Every run below is `python -m rocpet.lane` at tt on the lane deck, with 20 half-words unless noted, and the codes fixed by hand while the block runs that choose them did not yet exist.

| Step | Transistor blocks | Bench models | bit_errors / bits | eye width, height | latency | Notes |
|---|---|---|---|---|---|---|
| 0 | tx_clkin | every other block | 0 / 146 | 0.877 UI, 250 mV | 0.573 ns | codes zpu = zpd = 32, phsel = 2; the bench models draw no supply current of their own, so energy is not meaningful here |
| 1 | tx_clkin, tx_predrv, tx_driver | every other block | 0 / 146 | 0.854 UI, 252 mV | 0.597 ns | same codes; 31 min of CPU for the short and full runs |
| 2 | every block | none | 0 / 149 | 0.971 UI, 251 mV | 0.843 ns | first versions of every block, taken together because they landed within the same hour and a run costs 40 min; the lane now powers up from zero (uic) because the operating point of the whole deck failed; energy 0.569 pJ/bit |
| 3 | every block | none | 0 / 277 | 0.969 UI, 250.5 mV | 0.851 ns | 36 half-words; codes chosen by the lane bench from block runs at the corner (zpu = zpd = 32, pe1 = 2, pe2 = pe3 = 0, phsel = 2, fine = 3); energy 0.570 pJ/bit (vdd_tx 0.109, vdd_clk 0.133, vdd_rx 0.329) and 0.486 pJ/bit on the aggressor supply; 100 min of wall time with up to ten ngspice runs sharing the 8 cores, 65 min of it the full run; the run stopped on the latch comparison (doc/failures.md, latch decisions read on a start-up edge) and its waveforms were read again with the fixed code |

The run of step 3 is `signoff sim signoff/rocpet.toml lane --corner tt` on the transistor schematics. The same bench at ss (`--corner ss`) gave 0 / 277, 0.926 UI, 244.6 mV, 0.872 ns and 0.488 pJ/bit with codes zpu = 55, zpd = 52, pe1 = 3, pe2 = pe3 = 0, phsel = 0, fine = 4. The run at ss with doubled wire loads was stopped to free cores and gave no figure there; the run of .ci/run on a clean clone gave 0 / 285, 0.921 UI and 243.7 mV for it, and repeated the tt, ss and ff figures above. doc/plots/eye_tt.png is the eye of step 3, written by rocpet/lane.py (rocpet/eyeplot.py) from the tt waveforms.
