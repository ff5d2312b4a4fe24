| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error of the 32 GHz output over the stepped codes and power-down, each against its ideal shift of -11.25 deg per code | at most 5.625 | 1.4915 | deg | tt | 1.4915 | 1.4915 | met |
| as function_typical, at every corner | at most 5.625 | 2.1653 | deg | ss_bcs_cold | 0.59474 | 2.1653 | met |
| absolute difference between the model's cascaded and the whole circuit's simulated 32-code RMS phase error | at most 0.5 |  | deg |  |  |  | not measured |
| largest static supply current over the 32 codes and power-down, from a settled transient | at most 1 | 0.049944 | uA | tt | 0.049944 | 0.049944 | met |
| input 1 dB compression point of code 0 at 32 GHz | at least 8 | 12.558 | dBm | tt | 12.558 | 12.558 | met (stretch) |
| RMS over codes 1 to 31 of each code's insertion phase against code 0 less its ideal -11.25 deg per code, wrapped, worst frequency in 31-33 GHz | at most 5.625 | 2.6108 | deg | ss_bcs_cold | 1.5405 | 2.6108 | met |
| RMS phase error, stretch goal | at most 3 | 2.6108 | deg | ss_bcs_cold | 1.5405 | 2.6108 | met (stretch) |
| RMS over the 32 codes of each code's \|S21\| in dB less the mean of the 32, worst frequency in 31-33 GHz | at most 0.6 | 0.38126 | dB | ss_cold | 0.26544 | 0.38126 | met |
| mean over the 32 codes of -20log\|S21\| at 32 GHz | at most 12 | 11.785 | dB | ss_hot | 9.0689 | 11.785 | met |
| smallest of -20log\|S11\| and -20log\|S22\| over the 32 codes and 31-33 GHz | at least 8 | 10.535 | dB | ss_cold | 10.535 | 12.016 | met |
| RMS phase error of each of 30 fixed-seed mismatch samples at 1.08 V, slow, -40 C | at most 5.625 | 1.6774 | deg | ss_cold sample 17 | 1.329 | 1.6774 | met |
| longest time in the function run from a code change to the 32 GHz output staying within 2 deg and 0.2 dB of the new code's level | at most 4 | 3.5 | ns | ss_cold | 1.7187 | 3.5 | met |
| phase of the 32 GHz output held in power-down over code 0 against that of code 31 just before it | at most 5.625 | 0.00061822 | deg | ff_cold | 0.00057178 | 0.00061822 | met |
| time from power-down release to the 32 GHz output staying within 2 deg and 0.2 dB of its final code-0 value | at most 10 | 3.3188 | ns | ss_cold | 1.6625 | 3.3188 | met |
| phase held in the wake-up run's power-down window against code 31's just before it, checked before the wake-up time is taken as meaningful | at most 5.625 | 0.00067221 | deg | ss_hot | 0.00063572 | 0.00067221 | met |
| RMS phase error of the cascade model's 32 codes, as rms_phase_err | at most 5.625 |  | deg |  |  |  | not measured |
