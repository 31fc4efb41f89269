# Lane bring-up

The lane was first closed with bench models of the blocks (bench/behavioural/), then each block or level was swapped for its transistor netlist and the lane was run again at tt. Every run below is `python -m rocpet.lane` at tt on the lane deck, with 20 half-words unless noted, and the codes fixed by hand while the block runs that choose them did not yet exist.

| Step | Transistor blocks | Bench models | bit_errors / bits | eye width, height | latency | Notes |
|---|---|---|---|---|---|---|
| 0 | tx_clkin | every other block | 0 / 146 | 0.877 UI, 250 mV | 0.573 ns | codes zpu = zpd = 32, phsel = 2; the bench models draw no supply current of their own, so energy is not meaningful here |
| 1 | tx_clkin, tx_predrv, tx_driver | every other block | 0 / 146 | 0.854 UI, 252 mV | 0.597 ns | same codes; 31 min of CPU for the short and full runs |
| 2 | every block | none | 0 / 149 | 0.971 UI, 251 mV | 0.843 ns | first versions of every block, taken together because they landed within the same hour and a run costs 40 min; the lane now powers up from zero (uic) because the operating point of the whole deck failed; energy 0.569 pJ/bit |
