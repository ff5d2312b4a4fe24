| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS error, against their codes, of the 32 GHz levels set through the serial interface: codes 10 and 5, power-down from the pd pin, from the frame and from reset, each against code 0 | at most 0.6 | 0.35371 | dB | ss_bcs_cold | 0.019116 | 0.35371 | met |
| time from rising le at the pin to the 32 GHz output within 0.2 dB of its new level, out of power-down into code 0, where all four bits release | at most 10 | 3.5084 | ns | ss_cold | 1.6977 | 3.5084 | met |
