| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eye width at the RX pad, transistors | at least 0.6 | 0.91 | UI | ss | 0.91 | 0.91 | met on the schematic |
| energy of the lane, transistors | at most 1.6 | 0.58 | pJ/bit | tt | 0.58 | 0.58 | met on the schematic |
| reset to link-up, model, RTL and C training | at most 200 | 25.8 | us | ss | 23.8 | 25.8 | met on the schematic |
| model against transistors, eye width | at most 20 | 2.1 | % | tt | 1.5 | 2.1 | met on the schematic |
| trace loss at 8 GHz, channel model | at least 3 | 3.05 | dB | tt | 3.05 | 3.05 | met on the schematic |
| bit errors with doubled wire loads, transistors | at most 0 | 0 |  | ss wscale=2.0 | 0 | 0 | met on the schematic (stretch) |
| worst setup slack after routing | at least 0 |  | ps |  |  |  | not measured |
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| smallest gap between the sampling clocks | at least 0 | 2.7 | ps | ss | 2.7 | 2.7 | met on the schematic |
| largest tap-1 code step | at most 1 | 0.52 | ps | tt | 0.52 | 0.52 | missed on the schematic |
