| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vdd current in power-down | at most 10 | 0.033017 | uA | tt | 0.033017 | 0.033017 | met |
| vdd power while enabled | at most 24 | 23.769 | mW | tt | 23.769 | 23.769 | met |
