| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC resistance from the RF line to vss in the reference state, inner coils in place | at most 2000 | 1703.1 | ohm | ss_cold | 1050.3 | 1703.1 | met |
