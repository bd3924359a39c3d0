| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rise of load current | at most 250 | 158 | ps | ss_hot | 110.25 | 158 | met on the schematic |
| Fall of load current | at most 250 | 180.5 | ps | ff_hot | 140 | 180.5 | met on the schematic |
| Full scale, with mismatch | at least 28.8, at most 35.2 | 30.5 | mA | ss_hot sample 1 | 30.5 | 34 | met on the schematic |
| Least summed switch current | at least 90 | 77.5 | % | ss_hot | 77.5 | 87.25 | missed on the schematic |
| Model rise against the circuit | at most 15 |  | % |  |  |  | not measured |
| Pulse-width error, model | at most 60 |  | ps |  |  |  | not measured (stretch) |
