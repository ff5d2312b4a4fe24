| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS amplitude error of the 15 attenuated states against the reference state less 0.5 dB per code, no trim, worst frequency in 31-33 GHz | at most 0.6 | 0.32726 | dB | ss_bcs_cold | 0.085308 | 0.32726 | met |
| RMS insertion-phase difference of the 15 attenuated states against the reference state, worst frequency in 31-33 GHz | at most 7 | 3.4484 | deg | ss_bcs_cold | 1.1641 | 3.4484 | met |
| RMS phase error, stretch goal | at most 4 | 3.4484 | deg | ss_bcs_cold | 1.1641 | 3.4484 | met (stretch) |
| insertion loss -20log\|S21\| of the reference state at 32 GHz | at most 10 | 7.2313 | dB | ss_bcs_cold | 6.4414 | 7.2313 | met |
| smallest of -20log\|S11\| and -20log\|S22\| over the 16 states and 31-33 GHz | at least 8 | 11.544 | dB | ff_cold | 11.544 | 14.489 | met |
| RMS amplitude error of each of 30 fixed-seed mismatch samples at 1.08 V, slow, -40 C | at most 0.7 | 0.20936 | dB | ss_cold sample 15 | 0.19339 | 0.20936 | met |
| RMS error of the 32 GHz output envelope over the 15 attenuated codes and power-down, each against its ideal step from the reference code | at most 0.6 | 0.069621 | dB | tt | 0.069621 | 0.069621 | met |
| as function_typical, at every corner | at most 0.6 | 0.31645 | dB | ss_bcs_cold | 0.069621 | 0.31645 | met |
| time from power-down release to the 32 GHz output envelope staying within 0.2 dB of its final reference-state level | at most 10 | 3.1625 | ns | ss_cold | 1.5375 | 3.1625 | met |
| largest static supply current over the 16 codes and power-down, from a settled transient | at most 1 | 0.024375 | uA | tt | 0.024375 | 0.024375 | met |
| absolute difference between the model's cascaded and the whole circuit's simulated 16-state RMS amplitude error | at most 0.15 | 0.0082503 | dB | ss_hot | 0.00014489 | 0.0082503 | met |
| input 1 dB compression point of the reference state at 32 GHz | at least 8 | 10.406 | dBm | tt | 10.406 | 10.406 | met (stretch) |
| mismatches of the interface against the self-checking bench's reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed interface at the slow Liberty, with a 5% derate | at least 0 | 1.0897 | ns | tt | 1.0897 | 1.0897 | met |
| worst hold slack of the routed interface at the slow Liberty, with a 5% derate | at least 0 | 0.6823 | ns | tt | 0.6823 | 0.6823 | met |
| worst setup slack of the routed interface at the fast Liberty, with a 5% derate | at least 0 | 1.6165 | ns | tt | 1.6165 | 1.6165 | met |
| worst hold slack of the routed interface at the fast Liberty, with a 5% derate | at least 0 | 0.2558 | ns | tt | 0.2558 | 0.2558 | met |
| violations left by the detailed router | at most 0 | 0 |  | tt | 0 | 0 | met |
| RMS error, against their codes, of the 32 GHz levels set through the serial interface: codes 10 and 5, power-down from the pd pin, from the frame and from reset, each against code 0 | at most 0.6 | 0.019116 | dB | tt | 0.019116 | 0.019116 | met |
| time from rising le at the pin to the 32 GHz output within 0.2 dB of its new level, out of power-down into code 0, where all four bits release | at most 10 | 2.1418 | ns | tt | 2.1418 | 2.1418 | met |
| slew, capacitance and fanout violations at the slow Liberty | at most 0 | 0 |  | tt | 0 | 0 | met |
| slew, capacitance and fanout violations at the fast Liberty | at most 0 | 0 |  | tt | 0 | 0 | met |
| antenna violations of the routed interface | at most 0 | 0 |  | tt | 0 | 0 | met |
| errors of the platform's KLayout deck on the interface's GDS, density rules left out (they are the chip's, after fill) | at most 0 | 0 |  | tt | 0 | 0 | met |
| largest rise of the 32 GHz output envelope (baseband taken out) during a code change above the higher of the two codes' settled levels, over the major carries in both directions | at most 0.3 | 0.013362 | dB | ss_cold | 0.011512 | 0.013362 | met |
| as carry_rise, over the 7 to 8 carry and back alone | at most 0.3 | 0.011541 | dB | tt | 0.011541 | 0.011541 | met |
| distance of the level held in power-down over code 0000 from that of code 15 just before it | at most 0.1 | 0.0035876 | dB | ss_bcs_cold | 0.0033673 | 0.0035876 | met |
| as pd_held, at the typical corner | at most 0.1 | 0.0033673 | dB | tt | 0.0033673 | 0.0033673 | met |
| as pd_held, with both RF ports AC-coupled through 0.5 pF | at most 0.1 | 0.0028548 | dB | ss_cold | 0.0026216 | 0.0028548 | met |
| as wakeup, with both RF ports AC-coupled through 0.5 pF | at most 10 | 3.3812 | ns | ss_cold | 1.5062 | 3.3812 | met |
| RMS amplitude error of the 15 attenuated states of the cascade model, as rms_amp_err | at most 0.6 | 0.32712 | dB | ss_bcs_cold | 0.081722 | 0.32712 | met |
