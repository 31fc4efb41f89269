# Lane bring-up

The lane was first closed with bench models of the blocks (bench/behavioural/), then each block or level was swapped for its transistor netlist and the lane was run again at tt. Every run below is `python -m rocpet.lane` at tt on the lane deck, with 20 half-words unless noted, and the codes fixed by hand while the block runs that choose them did not yet exist.

| Step | Transistor blocks | Bench models | bit_errors / bits | eye width, height | latency | Notes |
|---|---|---|---|---|---|---|
| 0 | tx_clkin | every other block | 0 / 146 | 0.877 UI, 250 mV | 0.573 ns | codes zpu = zpd = 32, phsel = 2; the bench models draw no supply current of their own, so energy is not meaningful here |
