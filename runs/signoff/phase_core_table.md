| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest DC resistance from an RF pin of the core to vss, over the 32 codes, every coil in place | at most 2000 | 1922.7 | ohm | ss_cold | 1604.4 | 1922.7 | met |
