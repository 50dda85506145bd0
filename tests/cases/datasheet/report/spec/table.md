| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrated 10 kHz to 50 MHz at 0.75 GHz; estimate | at most 15 | 42.5 | ps | tt n_target=7.5 | 42.5 | 42.5 | missed on the schematic |
| DCO current from vreg at 0.75 GHz; schematic | at most 3 | 1.61 | mA | ss temp=-40 | 1.19 | 1.61 | met on the schematic |
| supply power in lock | at most 16 |  | mW |  |  |  | not measured |
