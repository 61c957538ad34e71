| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Receive efficiency at 50 mA | at least 80 | 94.053 | % | ss_hot vdd=3.7 | 94.053 | 95.018 | met on the schematic |
| Charge current at 5 mA | at least 4.75, at most 5.25 |  | mA |  |  |  | not measured |
