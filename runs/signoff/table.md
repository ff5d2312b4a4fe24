| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS amplitude error of the 15 attenuated states against the reference state less 0.5 dB per code, no trim, worst frequency in 31-33 GHz | at most 0.6 | 0.31428 | dB | ff_cold | 0.034325 | 0.31428 | met |
| RMS insertion-phase difference of the 15 attenuated states against the reference state, worst frequency in 31-33 GHz | at most 7 | 3.8353 | deg | ss_bcs_cold | 1.4691 | 3.8353 | met |
| RMS phase error, stretch goal | at most 4 | 3.8353 | deg | ss_bcs_cold | 1.4691 | 3.8353 | met (stretch) |
| insertion loss -20log\|S21\| of the reference state at 32 GHz | at most 10 | 6.798 | dB | ss_bcs_cold | 5.9786 | 6.798 | met |
| smallest of -20log\|S11\| and -20log\|S22\| over the 16 states and 31-33 GHz | at least 8 | 11.612 | dB | ff_cold | 11.612 | 18.315 | met |
| RMS amplitude error of each of 30 fixed-seed mismatch samples at 1.08 V, slow, -40 C | at most 0.7 | 0.15732 | dB | ss_cold sample 3 | 0.13663 | 0.15732 | met |
| RMS error of the 32 GHz output envelope over the 15 attenuated codes and power-down, each against its ideal step from the reference code | at most 0.6 | 0.023968 | dB | tt | 0.023968 | 0.023968 | met |
| as function_typical, at every corner | at most 0.6 | 0.29473 | dB | ff_cold | 0.023968 | 0.29473 | met |
| time from power-down release to the 32 GHz output envelope staying within 0.2 dB of its final reference-state level | at most 10 | 2.2875 | ns | ss_cold | 1.1313 | 2.2875 | met |
| largest static supply current over the 16 codes and power-down, from a settled transient | at most 1 | 0.035598 | uA | tt | 0.035598 | 0.035598 | met |
| absolute difference between the model's cascaded and the whole circuit's simulated 16-state RMS amplitude error | at most 0.15 | 0.00019771 | dB | ff_cold | 4.2133e-05 | 0.00019771 | met |
| input 1 dB compression point of the reference state at 32 GHz | at least 8 | 10.741 | dBm | tt | 10.741 | 10.741 | met (stretch) |
| as wakeup, with both RF ports AC-coupled through 0.5 pF | at most 10 | 2.475 | ns | ss_cold | 1.1313 | 2.475 | met |
| RMS amplitude error of the 15 attenuated states of the cascade model, as rms_amp_err | at most 0.6 | 0.31448 | dB | ff_cold | 0.034475 | 0.31448 | met |
