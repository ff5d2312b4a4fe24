# rovstep

rovstep is a hard-macro 4-bit digital step attenuator for 31 to 33 GHz on IHP
SG13G2. It steps from its reference state to 7.5 dB in 0.5 dB steps and keeps
the insertion phase flat across all 16 states, so a phased-array channel can set
its amplitude taper without steering its beam. It runs from one 1.08 to 1.32 V
supply between -40 and 85 C and draws no current once its control pins settle.

Each bit is a switched T of sg13_lv_nmos switches and rsil resistors, with
large rhigh gate resistors and a second-order correction branch of two cap_cmim
capacitors and a series rsil resistor that lags the attenuation state to cancel
the lead of the series switch's off capacitance (after "A Ka-band 4-bit BiCMOS
digital step attenuator with second-order phase correction", section Circuit
Design). The bits cascade in the order 2, 1, 0.5 and 4 dB between five coils of
Q 15 that sit outside the core. A static CMOS driver slice per bit takes the
control pin and the power-down pin.

```
        l0              l1              l2                l3              l4
rf_in -LLL-[bit_2db]--LLL--[bit_1db]--LLL--[bit_0p5db]--LLL--[bit_4db]-LLL- rf_out
              |               |               |                 |
         ser2/shu2       ser1/shu1       ser0/shu0         ser3/shu3
              +---------- driver bank <- d3 d2 d1 d0 pd ---------+
```

## Results

Every figure below comes from the schematic (transistors, kit resistors and
capacitors, junction areas, estimated wire loads), made by
`signoff run signoff/rovstep.toml` on the commit that added this table. The
full table per corner is runs/signoff/values.csv. Nothing is drawn yet, so no
figure is from an extracted layout.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| RMS amplitude error, 15 states, 31-33 GHz | at most 0.6 dB | 0.031 dB | 0.264 dB (ss_cold) |
| RMS phase error, 15 states, 31-33 GHz | at most 7 deg (stretch 4) | 0.64 deg | 1.10 deg (ss_hot) |
| Reference insertion loss, 32 GHz | at most 10 dB | 4.67 dB | 5.00 dB (ff_cold) |
| Return loss, 16 states, both ports | at least 8 dB | 16.3 dB | 14.2 dB (ff_cold) |
| RMS amplitude error, 30 mismatch samples | at most 0.7 dB | | 0.271 dB (ss_cold, sample 23) |
| Envelope RMS error, 15 codes and pd, transient | at most 0.6 dB | 0.032 dB | 0.282 dB (ss_cold) |
| Wake-up from power-down | at most 10 ns | 1.54 ns | 2.51 ns (ss_cold) |
| Wake-up, ports AC-coupled through 0.5 pF | at most 10 ns | 1.82 ns | 3.48 ns (ss_cold) |
| Static supply current | at most 1 uA (tt) | 0.026 uA | |
| Input 1 dB compression, reference state | at least 8 dBm (stretch, tt) | 10.3 dBm | |
| Model against transistors | within 0.15 dB | not built | |

![States at ss_cold](doc/img/states_ss_cold.png)

The plot shows the 16 states at ss_cold, the corner with the largest amplitude
error, from the same run (tools/plot_states.py).

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in, rf_out | analog | RF input and output, 50 ohm, DC level 0 V |
| d0, d1, d2, d3 | input | 0.5, 1, 2 and 4 dB bits, high attenuates, CMOS levels |
| pd | input | power-down, high forces code 15 with the drivers powered |
| vdd, vss | supply | 1.08 to 1.32 V and ground |

Code k = 8 d3 + 4 d2 + 2 d1 + d0 sets 0.5 k dB above the reference state. The
core (rovstep_core) also brings out rfi, rfo and both ends of the inner coils
(l1a l1b, l2a l2b, l3a l3b). Its eight RF nodes each return to vss through
10.4 kOhm, 1.3 kOhm in all, so the RF pins may be AC-coupled on the chip.

## Getting started

Two commands do the whole set-up on a fresh machine with the IHP PDK under
`$PDK_ROOT`, ngspice, xschem and `signoff`:

```
make check     # Python package, netlists, tests, then signoff run on every configuration
make test      # the tests alone
```

`make sim BENCH=states CORNER=ss_cold` runs one bench at one corner while
designing, and `make bits` records each bit alone at four corners under
runs/bits. CI runs `bash .ci/run`.

The project needs `signoff`, the sign-off command installed on this machine.
It runs the benches at every corner of the locked limits and judges each figure.
Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the
verdict is SIGNOFF OPEN, because the items in signoff/pending (the model, the
layout, the planted faults and others) are not built yet.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols (bits, driver slice), core, coil and macro netlists |
| benches/ | ngspice testbenches |
| python/rovstep/ | Touchstone reading, RMS metrics, envelope demodulation, bench post-processing |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| runs/ | recorded runs with the commands that made them |
