| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency | at most 450 | 460 | MHz | ss | 400 | 460 | missed on the schematic |
| least pump margin | at least 0 | -2 | mV | tt sample 2 | -2 | 7 | missed on the schematic |
| crossover (model) | at least 0.8, at most 2.4 | 2.35 | MHz | ss temp=125 | 0.9 | 2.35 | met on the schematic |
| whole IP \| in lock | at most 16 |  | mW |  |  |  | not measured |
