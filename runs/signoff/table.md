| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS amplitude error of the 15 attenuated states against the reference state less 0.5 dB per code, no trim, worst frequency in 31-33 GHz | at most 0.6 | 0.26397 | dB | ss_cold | 0.030834 | 0.26397 | met on the schematic |
| RMS insertion-phase difference of the 15 attenuated states against the reference state, worst frequency in 31-33 GHz | at most 7 | 1.1043 | deg | ss_hot | 0.53719 | 1.1043 | met on the schematic |
| RMS phase error, stretch goal | at most 4 | 1.1043 | deg | ss_hot | 0.53719 | 1.1043 | met on the schematic (stretch) |
| insertion loss -20log\|S21\| of the reference state at 32 GHz | at most 10 | 4.9995 | dB | ff_cold | 4.6673 | 4.9995 | met on the schematic |
| smallest of -20log\|S11\| and -20log\|S22\| over the 16 states and 31-33 GHz | at least 8 | 14.244 | dB | ff_cold | 14.244 | 16.297 | met on the schematic |
| RMS amplitude error of each of 30 fixed-seed mismatch samples at 1.08 V, slow, -40 C | at most 0.7 | 0.27135 | dB | ss_cold sample 23 | 0.24142 | 0.27135 | met on the schematic |
| RMS error of the 32 GHz output envelope over the 15 attenuated codes and power-down, each against its ideal step from the reference code | at most 0.6 | 0.031667 | dB | tt | 0.031667 | 0.031667 | met on the schematic |
| as function_typical, at every corner | at most 0.6 | 0.28196 | dB | ss_cold | 0.031667 | 0.28196 | met on the schematic |
| time from power-down release to the 32 GHz output envelope staying within 0.2 dB of its final reference-state level | at most 10 | 2.5063 | ns | ss_cold | 1.1313 | 2.5063 | met on the schematic |
| largest static supply current over the 16 codes and power-down, from a settled transient | at most 1 | 0.025681 | uA | tt | 0.025681 | 0.025681 | met on the schematic |
| absolute difference between the model's cascaded and the whole circuit's simulated 16-state RMS amplitude error | at most 0.15 |  | dB |  |  |  | not measured |
| input 1 dB compression point of the reference state at 32 GHz | at least 8 | 10.281 | dBm | tt | 10.281 | 10.281 | met on the schematic (stretch) |
| as wakeup, with both RF ports AC-coupled through 0.5 pF | at most 10 | 3.475 | ns | ss_cold | 1.2875 | 3.475 | met on the schematic |
