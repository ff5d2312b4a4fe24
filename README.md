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

Every figure below comes from the extracted core: Magic's extraction of the
drawn rovstep_core (capacitance only), with the fingers of each transistor
merged back into the kit's multi-finger device, between the five coils and
the estimated inductance of the drawn RF line. They were made by
`signoff run signoff/rovstep.toml` on the commit that added this table; the
full table per corner is runs/signoff/values.csv. Worst is the worst of the
five corners tt, ss_hot, ff_cold, ss_cold and ss_bcs_cold. The DC return row
is the drawn core's own, from `signoff run signoff/rovstep_core.toml` at tt,
ss_cold and ff_cold.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| RMS amplitude error, 15 states, 31-33 GHz | at most 0.6 dB | 0.034 dB | 0.314 dB (ff_cold) |
| RMS phase error, 15 states, 31-33 GHz | at most 7 deg (stretch 4) | 1.75 deg | 3.84 deg (ss_bcs_cold) |
| Reference insertion loss, 32 GHz | at most 10 dB | 5.98 dB | 6.80 dB (ss_bcs_cold) |
| Return loss, 16 states, both ports | at least 8 dB | 15.5 dB | 11.6 dB (ff_cold) |
| RMS amplitude error, 30 mismatch samples | at most 0.7 dB | | 0.157 dB (ss_cold, sample 3) |
| Envelope RMS error, 15 codes and pd, transient | at most 0.6 dB | 0.024 dB | 0.295 dB (ff_cold) |
| Wake-up from power-down | at most 10 ns | 1.38 ns | 2.29 ns (ss_cold) |
| Wake-up, ports AC-coupled through 0.5 pF | at most 10 ns | 1.44 ns | 2.48 ns (ss_cold) |
| Static supply current | at most 1 uA (tt) | 0.036 uA | |
| Input 1 dB compression, reference state | at least 8 dBm (stretch, tt) | 10.7 dBm | |
| Model against transistors | within 0.15 dB | not built | |
| DC return of the RF line (core, own row) | at most 2 kOhm | 1.18 kOhm | 1.70 kOhm (ss_cold) |

The core is 23,967 um2 (rovstep_core.area_um2 of
`signoff run signoff/rovstep_core.toml`), with DRC clean in the kit's KLayout
deck and LVS matched by netgen. At the five crossings of transistors against
passives that the corners leave out, the worst RMS amplitude error on the
extracted core is 0.371 dB (slow transistors, low passives, 85 C;
runs/crossings/extracted.txt, `make crossings`).

![States at ff_cold](doc/img/states_ff_cold.png)

The plot shows the 16 states at ff_cold, the corner with the largest
amplitude error, from the same run (tools/plot_states.py).

![Layout of rovstep_core](doc/img/rovstep_core_layout.png)

The drawn core (tools/plot_layout.py on build/gds/rovstep_core.gds): the RF
line on TopMetal2 along the top edge with the coil pins on it, the four bits
below it in the order 2, 1, 0.5 and 4 dB, and the driver bank along the
bottom edge.

## Coils to place

The five coils are not part of the core; the chip places them at the core's
coil pins. Magic extracts no inductance, so the drawn TopMetal2 line and its
stubs are estimated from their length (0.45 pH/um for the line, 0.55 pH/um
for the stubs, microstrip 9.8 um over Metal1) and taken out of each coil.
The values below are the coils to place, each with a Q of at least 15 at
32 GHz; cells/rovstep.spice holds them with the wiring in series.

| Coil | Between | Inductance to place | Wiring in series | Total |
|---|---|---|---|---|
| l0 | rf_in pad and rfi | 163 pH | 9.2 pH | 172 pH |
| l1 | l1a and l1b | 293 pH | 21.8 pH | 315 pH |
| l2 | l2a and l2b | 162 pH | 20.5 pH | 183 pH |
| l3 | l3a and l3b | 208 pH | 15.4 pH | 224 pH |
| l4 | rfo and rf_out pad | 170 pH | 13.2 pH | 184 pH |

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
an rhigh of about 9.4 kOhm, 1.2 kOhm in all at tt and at most 1.7 kOhm
(ss_cold, extracted, row dc_return of `signoff run signoff/rovstep_core.toml`,
at most 2 kOhm), so the
RF pins may be AC-coupled on the chip: the row wakeup_ac_coupled holds the
wake-up with 0.5 pF at both ports.

## Getting started

The set-up needs the IHP PDK under `$PDK_ROOT`, ngspice, xschem, KLayout,
Magic, netgen and `signoff` on the machine:

```
make check     # Python package, netlists, layout, extraction, tests, then signoff run on every configuration
make test      # the tests alone (the README's test command)
```

`make layout` draws the core (build/gds/rovstep_core.gds) from the leaf
netlists with layout/rovstep_core.py in KLayout, and `make extracted` extracts
it through `signoff extract` and merges the fingers of each transistor
(build/extracted/rovstep_core_merged.spice), the netlist every row simulates.
`make sim BENCH=states CORNER=ss_cold` runs one bench at one corner while
designing. Longer runs are kept under runs/ with the commands that made
them and are not part of CI: `make bits` (each bit alone at the five
corners), `make crossings` (the five crossings and the five corners, on the
schematic and on the extracted core) and `make fingers` (sparams at the five corners on the
merged and on Magic's single-finger netlist). tools/plot_layout.py and
tools/plot_states.py make the PNGs in doc/img; they need matplotlib and
KLayout's Python module (`python3 -m pip install -e ".[plot]"`). CI runs
`bash .ci/run`.

The project needs `signoff`, the sign-off command installed on this machine.
It runs the benches at every corner of the locked limits and judges each
figure. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Today the verdict of signoff/rovstep.toml is SIGNOFF OPEN, because the items in
signoff/pending (the model and its agreement row, the yield records, three
planted faults and the datasheet) are not built yet.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols (bits, driver slice), core, coil and macro netlists |
| layout/ | KLayout scripts that draw the core and the driver slice from the kit's PCells |
| tools/ | plot scripts for doc/img |
| benches/ | ngspice testbenches |
| python/rovstep/ | Touchstone reading, RMS metrics, envelope demodulation, bench post-processing |
| tests/ | pytest tests, their cases and the planted faults (tests/faults) |
| signoff/ | sign-off configurations (the macro, the drawn core, the crossings), the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| runs/ | recorded runs with the commands that made them |
