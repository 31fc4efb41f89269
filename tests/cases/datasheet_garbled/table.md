| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eye width at the RX pad, transistors | at least 0.6 | 0.91 | UI | ss | 0.91 | 0.91 | met on the schematic |
eye width at the RX pad, transistors, at least 0.6, met
