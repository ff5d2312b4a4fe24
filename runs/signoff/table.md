| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS amplitude error of the 15 attenuated states against the reference state less 0.5 dB per code, no trim, worst frequency in 31-33 GHz | at most 0.6 | 0.32671 | dB | ss_bcs_cold | 0.085145 | 0.32671 | met |
| RMS insertion-phase difference of the 15 attenuated states against the reference state, worst frequency in 31-33 GHz | at most 7 | 3.4479 | deg | ss_bcs_cold | 1.1637 | 3.4479 | met |
| RMS phase error, stretch goal | at most 4 | 3.4479 | deg | ss_bcs_cold | 1.1637 | 3.4479 | met (stretch) |
| insertion loss -20log\|S21\| of the reference state at 32 GHz | at most 10 | 7.2305 | dB | ss_bcs_cold | 6.4408 | 7.2305 | met |
| smallest of -20log\|S11\| and -20log\|S22\| over the 16 states and 31-33 GHz | at least 8 | 11.544 | dB | ff_cold | 11.544 | 14.49 | met |
| RMS amplitude error of each of 30 fixed-seed mismatch samples at 1.08 V, slow, -40 C | at most 0.7 | 0.2089 | dB | ss_cold sample 15 | 0.19293 | 0.2089 | met |
| RMS error of the 32 GHz output envelope over the 15 attenuated codes and power-down, each against its ideal step from the reference code | at most 0.6 | 0.06795 | dB | tt | 0.06795 | 0.06795 | met |
| as function_typical, at every corner | at most 0.6 | 0.31296 | dB | ss_bcs_cold | 0.06795 | 0.31296 | met |
| time from power-down release to the 32 GHz output envelope staying within 0.2 dB of its final reference-state level | at most 10 | 3.1625 | ns | ss_cold | 1.5375 | 3.1625 | met |
| largest static supply current over the 16 codes and power-down, from a settled transient | at most 1 | 0.024375 | uA | tt | 0.024375 | 0.024375 | met |
| absolute difference between the model's cascaded and the whole circuit's simulated 16-state RMS amplitude error | at most 0.15 | 0.0082463 | dB | ss_hot | 0.00013455 | 0.0082463 | met |
| input 1 dB compression point of the reference state at 32 GHz | at least 8 | 10.406 | dBm | tt | 10.406 | 10.406 | met (stretch) |
| largest rise of the 32 GHz output envelope (baseband taken out) during a code change above the higher of the two codes' settled levels, over the major carries in both directions | at most 0.3 | 0.018683 | dB | ff_cold | 0.0047594 | 0.018683 | met |
| as carry_rise, over the 7 to 8 carry and back alone | at most 0.3 | 0.00249 | dB | tt | 0.00249 | 0.00249 | met |
| distance of the level held in power-down over code 0000 from that of code 15 just before it | at most 0.1 | 0.00029557 | dB | ss_hot | 1.0337e-06 | 0.00029557 | met |
| as pd_held, at the typical corner | at most 0.1 | 3.1413e-06 | dB | tt | 3.1413e-06 | 3.1413e-06 | met |
| as pd_held, with both RF ports AC-coupled through 0.5 pF | at most 0.1 | 0.000198 | dB | ss_hot | 2.9102e-06 | 0.000198 | met |
| as wakeup, with both RF ports AC-coupled through 0.5 pF | at most 10 | 3.3812 | ns | ss_cold | 1.5062 | 3.3812 | met |
| RMS amplitude error of the 15 attenuated states of the cascade model, as rms_amp_err | at most 0.6 | 0.32658 | dB | ss_bcs_cold | 0.081584 | 0.32658 | met |
