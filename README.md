# rovstep and rovphase

rovstep is a 4-bit digital step attenuator (0.5 dB steps to 7.5 dB, phase held
flat) and rovphase a 5-bit passive phase shifter (11.25 deg steps over 360 deg,
amplitude held flat). They are hard macros for each channel of a Ka-band
phased-array beamformer on IHP SG13G2, both for 31 to 33 GHz, 50 ohm ports, one
1.08 to 1.32 V supply and -40 to 85 C. rovstep sets the channel's amplitude and
rovphase its phase. They share their corners, their coil convention (lumped
coils of Q 15 outside the core), their driver slice, their control style and
their sign-off, and their cores sit end to end with one coil between them.
Neither draws current once its control pins settle.

## rovstep

rovstep is a 4-bit digital step attenuator. It steps from its reference state
to 7.5 dB in 0.5 dB steps and keeps the insertion phase flat across all 16
states, so a phased-array channel can set its amplitude taper without
steering its beam.

Each bit is a switched T of sg13_lv_nmos switches and rsil resistors, with
large rhigh gate resistors and a second-order correction branch of two cap_cmim
capacitors and a series rsil resistor that lags the attenuation state to cancel
the lead of the series switch's off capacitance (after "A Ka-band 4-bit BiCMOS
digital step attenuator with second-order phase correction", section Circuit
Design). The bits cascade in the order 2, 1, 0.5 and 4 dB between five coils of
Q 15 that sit outside the core. A static CMOS driver slice per bit takes the
control pin and the power-down pin. It turns its bit to attenuation at once
and back about 0.5 ns later, so a code change never passes through less
attenuation than both codes.

```
        l0              l1              l2                l3              l4
rf_in -LLL-[bit_2db]--LLL--[bit_1db]--LLL--[bit_0p5db]--LLL--[bit_4db]-LLL- rf_out
              |               |               |                 |
         ser2/shu2       ser1/shu1       ser0/shu0         ser3/shu3
              +---------- driver bank <- d3 d2 d1 d0 pd ---------+
```

### Results

Every figure below comes from the extracted core: Magic's extraction of the
drawn rovstep_core (capacitance only), with the fingers of each transistor
merged back into the kit's multi-finger device, between the five coils, the
estimated inductance of the drawn RF line and each bit's RF ground estimate.
They were made by `signoff run signoff/rovstep.toml -j 7` on the rovstep
files of this commit, in its working tree, and the full table per corner is
runs/signoff/values.csv. Worst is the worst of the five corners tt, ss_hot,
ff_cold, ss_cold and ss_bcs_cold. The DC return row is the drawn core's own,
from `signoff run signoff/rovstep_core.toml` at tt, ss_cold and ff_cold on the
same commit. Rows marked own are the project's, beyond the specification.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| RMS amplitude error, 15 states, 31-33 GHz | at most 0.6 dB | 0.085 dB | 0.327 dB (ss_bcs_cold) |
| RMS phase error, 15 states, 31-33 GHz | at most 7 deg (stretch 4) | 1.33 deg | 3.45 deg (ss_bcs_cold) |
| Reference insertion loss, 32 GHz | at most 10 dB | 6.44 dB | 7.23 dB (ss_bcs_cold) |
| Return loss, 16 states, both ports | at least 8 dB | 13.4 dB | 11.5 dB (ff_cold) |
| RMS amplitude error, 30 mismatch samples | at most 0.7 dB | | 0.209 dB (ss_cold, sample 15) |
| Envelope RMS error, 15 codes and pd, transient | at most 0.6 dB | 0.070 dB | 0.316 dB (ss_bcs_cold) |
| Wake-up from power-down | at most 10 ns | 1.88 ns | 3.16 ns (ss_cold) |
| Wake-up, ports AC-coupled through 0.5 pF (own) | at most 10 ns | 1.91 ns | 3.38 ns (ss_cold) |
| Static supply current | at most 1 uA (tt) | 0.024 uA | |
| Input 1 dB compression, reference state | at least 8 dBm (stretch, tt) | 10.4 dBm | |
| Model against transistors | within 0.15 dB | 0.0036 dB | 0.0083 dB (ss_hot) |
| RMS amplitude error of the model (own) | at most 0.6 dB | 0.082 dB | 0.327 dB (ss_bcs_cold) |
| Rise above both codes over the carries of the states run (own) | at most 0.3 dB | 0.012 dB | 0.013 dB (ss_cold) |
| Rise over the 7 to 8 carry and back (own, tt) | at most 0.3 dB | 0.012 dB | |
| Power-down level against code 15 (own) | at most 0.1 dB | 0.0034 dB | 0.0036 dB (ss_bcs_cold) |
| Power-down level against code 15, AC-coupled (own) | at most 0.1 dB | 0.0027 dB | 0.0029 dB (ss_cold) |
| DC return of the RF line (core, own) | at most 2 kOhm | 1.18 kOhm | 1.70 kOhm (ss_cold) |

The transient rows run with ngspice's reltol at 1e-3 (design notes, "CI past
its aim with two macros"); at 1e-4 the power-down level reads 0.000003 dB
and the carry rises 0.007 and 0.002 dB at tt (runs/convergence/tt.txt), so
the figures of a few thousandths of a dB above are the solver's tolerance.

Both configurations end with SIGNOFF PASS. The core is 145.6 x 86.8 um,
12,627 um2 (rovstep_core.area_um2 of the same run, against 23,967 um2 as
first drawn), with DRC clean in the kit's KLayout deck and LVS matched by
netgen. At the five crossings of transistors against passives that the
corners leave out, the worst RMS amplitude error on the extracted core is
0.370 dB (slow transistors, low passives, 85 C) and the worst RMS phase error
3.00 deg (runs/crossings/extracted.txt, `make crossings`). With each bit's
ground estimate doubled, the RMS phase error is at most 3.88 deg
(ss_bcs_cold, runs/ground/sweep.txt, `make ground`).

![States at ss_bcs_cold](doc/img/states_ss_bcs_cold.png)

The plot shows the 16 states at ss_bcs_cold, the corner with the largest
amplitude and phase error, from the sparams run of the same CI run
(tools/plot_states.py).

![Layout of rovstep_core](doc/img/rovstep_core_layout.png)

The drawn core (tools/plot_layout.py on build/gds/rovstep_core.gds): the RF
line on TopMetal2 near the top edge, between the vss ground to the north with
the coil pins through it and the four bits to the south in the order 2, 1,
0.5 and 4 dB. Each bit hangs below its series switch with its driver slice,
over its own ground island, which reaches the core's edge as pin gnd0 to
gnd3.

## rovphase

rovphase is a 5-bit passive phase shifter. Code k lags code 0 by 11.25 k deg
over 360 deg, and its amplitude stays flat across all 32 states. Code
k = 16 p4 + 8 p3 + 4 p2 + 2 p1 + p0, and pd forces code 31.

The five bits cascade in the order 22.5, 180, 11.25, 90 and 45 deg between
six line coils of Q 15 outside the core, which keeps the two largest bits
apart. The 45, 90 and 180 deg bits are switched high-pass and low-pass pairs:
a high-pass T (two series cap_cmim capacitors and a shunt coil) and a
low-pass pi (a series coil and two shunt capacitors), each chosen by a series
sg13_lv_nmos switch at both ends, while shunt switches ground the idle path's
ends. Both states hold capacitors and coils, so the step tracks the MIM
corners. The 11.25 deg bit is a switched MIM capacitor on the node where l2
and l3 meet. The 22.5 deg bit is a series MIM capacitor that a switch
bypasses while a shunt MIM arm lags through its own switch, a form of our own
that tracks the capacitor corners where a switched shunt capacitance could
not (design notes, "The split 22.5 deg bit missed its phase budget"). Every
switch gate is fed through a large rhigh resistor, and each bit takes the
same driver slice as rovstep's (cells/driver_slice.sch, one file for both
cores).

```
        l0          l1           l2       l3           l4         l5
rf_in -LLL-[22.5]--LLL--[180 pair]--LLL--o--LLL--[90 pair]--LLL--[45 pair]-LLL- rf_out
             |              |            |            |              |
            p1             p4         [11.25]        p3             p2
             +--------- driver bank <- p4 p3 p2 p1 p0 pd -----------+
```

### Results

Every figure below is from the extracted core: Magic's extraction of
layout/rovphase_core.py with the fingers merged, inside the macro
cells/rovphase.spice with the drawn wiring, each bit's drawn RF ground and the
twelve coils. The figures come from `signoff run signoff/rovphase.toml -j 6`
on commit 28692ce with this sizing (its spec/values.csv and table.md are kept
in runs/signoff/phase_values.csv and phase_table.md). Worst is the worst of
the five corners. Rows marked own are the project's.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| RMS phase error, 31 codes, 31-33 GHz | at most 5.625 deg (stretch 3) | 1.78 deg | 2.61 deg (ss_bcs_cold) |
| RMS amplitude error, 32 codes against their mean | at most 0.6 dB | 0.265 dB | 0.381 dB (ss_cold) |
| Mean insertion loss, 32 codes, 32 GHz | at most 12 dB | 10.00 dB | 11.79 dB (ss_hot) |
| Return loss, 32 codes, both ports | at least 8 dB | 11.0 dB | 10.5 dB (ss_cold) |
| RMS phase error, 30 mismatch samples | at most 5.625 deg | | 1.68 deg (ss_cold, sample 17) |
| Function run, RMS phase error over 12 codes and pd | at most 5.625 deg | 1.49 deg | 2.17 deg (ss_bcs_cold) |
| Switching time, code change to 2 deg and 0.2 dB (own) | at most 4 ns | 2.34 ns | 3.50 ns (ss_cold) |
| Power-down against code 31 (own pd bench) | at most 5.625 deg | 0.0006 deg | 0.0006 deg (ff_cold) |
| Wake-up from power-down, 2 deg and 0.2 dB | at most 10 ns | 2.10 ns | 3.32 ns (ss_cold) |
| Held phase in the wake-up run against code 31 (own) | at most 5.625 deg | 0.0006 deg | 0.0007 deg (ss_hot) |
| Static supply current | at most 1 uA (tt) | 0.050 uA | |
| Input 1 dB compression, code 0 | at least 8 dBm (stretch, tt) | 12.6 dBm | |
| Model against transistors, model's own RMS phase error | within 0.5 deg, at most 5.625 deg | not built | |

The cascade model is not built yet, so its two rows stand open in
signoff/pending, and the configuration ends with SIGNOFF OPEN. When the
180 deg pair changes, the output dips 32.5 to 43.6 dB below its level for a
few hundred picoseconds before it settles (dip_db of the states runs). At the
ten crossings of transistors against passives every row holds on the
extracted core: the RMS phase error reaches 3.15 deg, the return loss
10.5 dB and the mean insertion loss 11.96 dB, all at ss_bcs_hot, the loss
0.04 dB inside its limit and over the 11 dB that we aimed for (`make
phase-crossings`, runs/phase/crossings_extracted.txt; design notes,
"Crossings of the phase shifter on both views"). The coils are sized for the
capacitance that the drawing adds at every coil node, so the schematic alone,
which lacks it, misses the RF rows (runs/phase/crossings_schematic.txt) and
is not a view that the rows judge.

### Drawn core

![Layout of rovphase_core](doc/img/rovphase_core_layout.png)

The drawn core (tools/plot_layout.py on build/gds/rovphase_core.gds,
layout/rovphase_core.py): 443.6 x 86.75 um (38,485 um2), with the bits west
to east in the order 22.5, 180, 11.25, 90 and 45 deg under the line, each
over its own ground, and every coil pin on the north edge, each pair's four
coil pins together over the pair (lpaK, hpK, the tongue gndK, lpbK). rfi and rfo sit at the same height above the
south edge and with the same grounds beside them as in rovstep_core. `signoff
run signoff/rovphase_core.toml` ends with SIGNOFF PASS: DRC clean in the
kit's KLayout deck, LVS matched by netgen, Magic's extraction, the largest DC
return of an RF pin over every code (row dc_return, at most 2000 ohm) and a
layout fault.

### Coils to place

The twelve coils sit outside the core at its coil pins, each with a Q of at
least 15 at 32 GHz. They were sized with the extracted core in the loop,
with the drawn wiring of cells/rovphase.spice in series (0.8 to 20.5 pH a
pin; design notes, "Sizing on the extracted core"). A pair tracks a common
coil error but not one coil alone (design notes, "The 180 deg pair could not
be split 90 and 90"), so the coils of one pair must be drawn alike. `make
phase-coils` runs sparams at tt and ss_bcs_cold with every coil at 0.95, 1
and 1.05 of its value (runs/phase/coils.txt, extracted): the RMS phase
error stays between 1.70 and 2.76 deg, the RMS amplitude error at most
0.386 dB and the mean loss at most 10.78 dB.

| Coil | Between | Inductance |
|---|---|---|
| l0 | rf_in pad and rfi | 66.2 pH |
| l1 | l1a and l1b | 165.2 pH |
| l2 | l2a and l2b | 138.4 pH |
| l3 | l2b and l3b | 115.1 pH |
| l4 | l4a and l4b | 328.9 pH |
| l5 | rfo and rf_out pad | 176.1 pH |
| hp4, lp4 | hp4 to gnd4; lpa4 and lpb4 (180 deg) | 73.1 pH; 137.4 pH |
| hp3, lp3 | hp3 to gnd3; lpa3 and lpb3 (90 deg) | 147.0 pH; 307.3 pH |
| hp2, lp2 | hp2 to gnd2; lpa2 and lpb2 (45 deg) | 253.0 pH; 222.9 pH |

The core brings out rfi and rfo, both ends of every coil, and each bit's RF
ground gndK (K being the bit's control pin), which the macro joins to vss
through the R and L of its drawn path, as layout/rovphase_core.py prints
them: 0.090 ohm and 20.92 pH for gnd0, 0.167 ohm and 6.70 pH for gnd1,
0.410 ohm and 14.91 pH for gnd2, 0.317 ohm and 14.43 pH for gnd3, and
0.391 ohm and 15.48 pH for gnd4. rfi, the l1 group and the l2 group return
to vss through an rppd each (1.77, 1.77 and 1.66 kOhm). The 45 and 90 deg
bits carry a 330 ohm rppd across each high-pass capacitor, so their ports
return through the shunt coil or, once switched, through the low-pass path
to l2b. Every line node stays within 2 kOhm of vss in every code (row
dc_return), so the RF pins may be AC-coupled.

## rovstep's cascade model and yield

The model (python/rovstep/model.py) sees the core as four sections, one bit
each, between its coil ports. The model bench (`python3 -m rovstep model`,
bench model of signoff/rovstep.toml) simulates benches/sections.sp through
signoff's corner header and the extracted core: one sp run with all four bits
low and one with all four high, with a 50 ohm port on each of the eight RF
nodes, so every section is seen in both of its states. Each section becomes a
2-port Touchstone file, the coils and the wiring inductance are read from
cells/rovstep.spice, and the line is cascaded as ABCD matrices for the 16
codes. The coils use the coil_q15 model (series resistance 2 pi 32 GHz L / 15).
The cascade goes through the same RMS formulas as the sparams bench. The same
command then simulates the whole macro with the sparams deck and prints
agreement_db, the difference of the two RMS amplitude errors. The coupling
between sections that the cascade leaves out is printed as
section_coupling_db. On the compact core it is -48.8 to -50.4 dB over the
five corners (-83 dB as first drawn), and the model agrees with the whole
macro to 0.0001 to 0.0083 dB (bench model of the CI run above, extracted). A project row holds the model's own RMS
amplitude error to 0.6 dB, so a slip in a section shows in the model as well.

Mismatch spread comes from transistor Monte Carlo of the sections. `make
yield` runs the sections bench at each corner once at nominal and for 30
mismatch samples with seeds 1 to 30 (the kit's mismatch models of the MOS,
resistor and capacitor libraries). For each section and state it takes the
sigma of |S21| in dB and of its phase at every frequency, and for each
section the correlation of those four deviations. The two states of a section
move together (correlation 0.55 to 0.99 in dB), so drawing them independently
would overstate the spread about threefold. It then draws 10,000 model samples
with seed 1 and counts them against 0.6 dB and 7 deg. The records are in
runs/yield with the commands that made them (model, on sections of the
extracted core):

| Corner | Nominal | Mean | Sigma | Largest | Largest phase | Within 0.6 dB and 7 deg |
|---|---|---|---|---|---|---|
| tt | 0.082 dB | 0.082 dB | 0.0032 dB | 0.095 dB | 1.45 deg | 10,000 of 10,000 |
| ss_hot | 0.122 dB | 0.122 dB | 0.0050 dB | 0.143 dB | 1.42 deg | 10,000 of 10,000 |
| ff_cold | 0.316 dB | 0.316 dB | 0.0046 dB | 0.337 dB | 2.36 deg | 10,000 of 10,000 |
| ss_cold | 0.201 dB | 0.201 dB | 0.0038 dB | 0.216 dB | 1.25 deg | 10,000 of 10,000 |
| ss_bcs_cold | 0.327 dB | 0.327 dB | 0.0039 dB | 0.341 dB | 3.55 deg | 10,000 of 10,000 |

At ss_cold every model sample is also within the 0.7 dB low-voltage bar. The
whole macro's 30 mismatch samples there (the lowv_yield samples, rerun by
`make yield`) give a mean of 0.202 dB, a sigma of 0.0044 dB and at most
0.209 dB, beside the model's 0.201, 0.0038 and 0.216 dB.

## rovstep's coils

The five coils are not part of the core; the chip places them at the core's
coil pins. Magic extracts no inductance, so the drawn TopMetal2 line and its
stubs are estimated by the layout script (0.2547 pH/um for the coplanar line,
each 9 um stub as a straight bar) and taken out of each coil.
The values below are the coils to place, each with a Q of at least 15 at
32 GHz; cells/rovstep.spice holds them with the wiring in series.

| Coil | Between | Inductance to place | Wiring in series | Total |
|---|---|---|---|---|
| l0 | rf_in pad and rfi | 162.7 pH | 3.4 pH | 166 pH |
| l1 | l1a and l1b | 288.1 pH | 15.9 pH | 304 pH |
| l2 | l2a and l2b | 92.5 pH | 15.1 pH | 108 pH |
| l3 | l3a and l3b | 239.4 pH | 12.3 pH | 252 pH |
| l4 | rfo and rf_out pad | 176.3 pH | 2.9 pH | 179 pH |

## Ports

rovstep:

| Port | Direction | Description |
|---|---|---|
| rf_in, rf_out | analog | RF input and output, 50 ohm, DC level 0 V |
| d0, d1, d2, d3 | input | 0.5, 1, 2 and 4 dB bits, high attenuates, CMOS levels |
| pd | input | power-down, high forces code 15 with the drivers powered |
| vdd, vss | supply | 1.08 to 1.32 V and ground |
| vss (core) | ground | TopMetal2 along the core's north edge between the coil pins, and beside rfi and rfo (ground, signal, ground) |
| gnd0, gnd1, gnd2, gnd3 (core) | ground | RF ground of the 0.5, 1, 2 and 4 dB bits, TopMetal2 along the south and side edges, where the chip's ground plane meets the core |

Code k = 8 d3 + 4 d2 + 2 d1 + d0 sets 0.5 k dB above the reference state. The
core (rovstep_core) also brings out rfi, rfo, both ends of the inner coils
(l1a l1b, l2a l2b, l3a l3b) and the RF ground of each bit (gndK for the bit
that dK drives), which the macro joins to vss through the estimate of its
drawn path (rf_ground in cells/rovstep.spice, with the macro's parameter
ground scaling it): 1.56 ohm and 7.09 pH for gnd0, 1.52 ohm and 3.98 pH for
gnd1, 0.97 ohm and 5.72 pH for gnd2, and 0.54 ohm and 4.02 pH for gnd3, as
layout/rovstep_core.py prints them. The chip's ground plane should meet
every vss and gnd pin along its whole length. Its eight RF nodes each return to vss through
an rhigh of about 9.4 kOhm, 1.2 kOhm in all at tt and at most 1.7 kOhm
(ss_cold, extracted, row dc_return of `signoff run signoff/rovstep_core.toml`,
at most 2 kOhm), so the
RF pins may be AC-coupled on the chip: the row wakeup_ac_coupled holds the
wake-up with 0.5 pF at both ports.

rovphase:

| Port | Direction | Description |
|---|---|---|
| rf_in, rf_out | analog | RF input and output, 50 ohm, DC level 0 V |
| p0, p1, p2, p3, p4 | input | 11.25, 22.5, 45, 90 and 180 deg bits, high lags, CMOS levels |
| pd | input | power-down, high forces code 31 with the drivers powered |
| vdd, vss | supply | 1.08 to 1.32 V and ground |
| rfi, rfo, l1a, l1b, l2a, l2b, l3b, l4a, l4b (core) | analog | line coil pins (l3 runs from l2b to l3b) |
| hp2, lpa2, lpb2, hp3, lpa3, lpb3, hp4, lpa4, lpb4 (core) | analog | pair coil pins of the 45, 90 and 180 deg bits |
| vss (core) | ground | TopMetal2 along the core's north edge between the coil pins, and beside rfi and rfo (ground, signal, ground) |
| gnd0 to gnd4 (core) | ground | RF ground of the bit that pK drives, TopMetal2 along the south edge, the core's ends and each pair's tongue to the north edge |

## Serial control interface

rovstep_ctrl (rtl/rovstep_ctrl.sv) loads the code over a daisy chain. An
8-bit frame (d3 d2 d1 d0 pd and three reserved zeros) is shifted in on sdi at
rising sclk, most significant bit first, and leaves on sdo eight clocks later,
changing on falling sclk. A rising le copies the frame into the output latch,
so every channel on the chain changes code on the same edge. rst_n low clears
the frame and latches power-down without a clock. mode low hands the bank to
the parallel pins, and the pd pin forces power-down in both modes.

| Port | Direction | Description |
|---|---|---|
| sclk, sdi, le | input | serial clock (100 MHz at most), data, latch enable |
| sdo | output | serial data to the next channel, one frame later |
| rst_n | input | asynchronous reset to power-down |
| mode | input | high: the latch drives the bank; low: d0 to d3 and pd |
| bank_d0 to bank_d3, bank_pd | output | to the driver bank |

| Figure | Value | Run |
|---|---|---|
| setup / hold slack, slow Liberty, 100 MHz, 5% derate | 1.09 / 0.68 ns | `make flow`, runs/ctrl/flow.txt |
| setup / hold slack, fast Liberty | 1.62 / 0.26 ns | same |
| route and DRC violations | 0 and 0 (15 density errors, the chip's after fill) | same |
| cell area, die | 1,092 um2 in 53 cells, 97.7 x 97.7 um | same |
| sdi setup / hold at the pin | 0.23 / 0.22 ns | same |
| sdo delay from falling sclk | 0.30 to 0.80 ns | same |
| le to rf_out within 0.2 dB | 1.70 to 3.51 ns (ss_cold) | `make serial`, extracted core, runs/serial |
| RMS level error through the interface | 0.019 dB (tt) to 0.354 dB (ss_bcs_cold) | same |
| Icarus bench, 342,593 checks | 0 failures, 0 unknown outputs after reset | `make tb`, runs/ctrl/tb.txt |

To load N channels, shift 8 N bits, the frame of the farthest channel first,
then pulse le once. doc/datasheet.rst (Serial control interface) has the pin
timing, a timing diagram and a three-channel example. CI holds the serial
bench's rows at tt only, because a run takes 16 minutes there and 38 at the
cold slow corners. `make serial` runs the five corners.

## Getting started

The set-up needs the IHP PDK under `$PDK_ROOT`, ngspice, xschem, KLayout,
Magic, netgen, Yosys, Icarus Verilog, OpenROAD with its flow scripts under
`$FLOW_HOME`, and `signoff` on the machine:

```
make check     # Python package, netlists, layout, extraction, tests, then signoff run on every configuration
make test      # the tests alone (the README's test command)
```

`make layout` draws the core (build/gds/rovstep_core.gds) from the leaf
netlists with layout/rovstep_core.py in KLayout, and `make extracted` extracts
it through `signoff extract` and merges the fingers of each transistor
(build/extracted/rovstep_core_merged.spice), the netlist every row simulates.
`make ctrl` maps the interface with Yosys on the kit's typical Liberty and
writes it as a subcircuit of the kit's cells (build/ctrl/rovstep_ctrl.spice)
for the serial bench, whose deck benches/serial.sp is written by
`python3 -m rovstep.serial deck`. `make tb` and `make flow` run the Icarus
bench and the stock OpenROAD flow. `make sim BENCH=states CORNER=ss_cold`
runs one bench at one corner while designing. Longer runs are kept under runs/ with the commands that made
them and are not part of CI: `make bits` (each bit alone at the five
corners), `make crossings` (the five crossings and the five corners, on the
schematic and on the extracted core), `make fingers` (sparams at the five
corners on the merged and on Magic's single-finger netlist), `make yield`
(the model's Monte Carlo, above), `make uncorrected` (sparams on the
extracted core with its phase-correction branches removed) and `make ground`
(sparams on the extracted core with the ground estimate at 0, 0.5, 1 and 2
times its value). For rovphase, `make phase-bits` runs each bit alone at the
five corners and at the capacitor corners (typical transistors, cap_cmim at
0.9 and 1.1 of typical), and `make phase-coils` runs sparams at tt and
ss_bcs_cold with every coil at 0.95, 1 and 1.05 of its value (runs/phase).
`python3 tools/phase_coils.py --run FOLDER` cascades the sections bench's
output and sizes the line coils. `make datasheet`
redraws the plots of doc/datasheet.rst from a sign-off run folder
(build/signoff/rovstep/spec by default) and the yield records. The plot
scripts in tools/ need matplotlib and KLayout's Python module
(`python3 -m pip install -e ".[plot]"`). CI runs `bash .ci/run`.

The project needs `signoff`, the sign-off command installed on this machine.
It runs the benches at every corner of the locked limits and judges each
figure. Its last line is the verdict, and only SIGNOFF PASS is signed off.
rovstep's configurations, signoff/rovstep.toml and signoff/rovstep_core.toml,
and rovphase's drawn core alone, signoff/rovphase_core.toml, end with SIGNOFF
PASS. signoff/rovphase.toml ends with SIGNOFF OPEN: signoff/pending, which CI
prints, lists its two model rows, whose cascade model is not built yet, beside
the parts not built yet (rovphase's model and datasheet), three aims missed
outside the rows (rovphase's 11 dB loss aim, its 3 deg stretch aim and its
180 deg step's 1.5 deg over the band) and one item that signoff can't judge
(wide_metal_space, below). The interface's Icarus bench
and its flow are command benches of signoff/rovstep.toml with rows at one
corner (ctrl_failures, ctrl_unknown_after_reset, the slack, electrical, route,
antenna and DRC rows), and a sixth fault shifts the frame least significant
bit first (ctrl_failures). Each configuration also plants its faults in a copy of the
project (tests/faults): the 4 dB bit's shunt resistor at half length (rows
rms_amp_err and model_rms_amp_err), its correction capacitor Cb joined to vss
(rms_phase_err), pd of the 4 dB driver slice tied to vss (pd_held_typical),
every slice's release delay turned onto the attenuating edge
(carry_rise_major) and the 4 dB series switch's gate left without contacts
(lvs). Each fault reruns its row at the row's corners two at a time, so the
pd and carry faults are aimed at short runs at the typical corner. rovphase's
faults are the 180 deg bit's high-pass capacitors at half area and the
22.5 deg bit's shunt capacitor joined to its ground past its switch (both
rms_phase_err, on sparams), and pd of the 11.25 deg slice tied to vss
(pd_error, on the 10 ns pd bench).

The kit's KLayout deck, which signoff's DRC runs, writes its rules on space
beside wide metal (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) in a form that reports
nothing, so tests/test_wide_metal_space.py runs those rules on both drawn
cores in `make test`. It finds no place in either core; the item stands in
signoff/pending (wide_metal_space) with its reason.

The datasheet for integrating rovstep is doc/datasheet.rst. rovphase's is not written yet and stands in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols (both macros' bits, the shared driver slice), core, coil and macro netlists |
| rtl/, tb/, flow/ | the serial interface, its Icarus bench, and its OpenROAD flow configuration |
| layout/ | KLayout scripts that draw both cores and the driver slice from the kit's PCells, on the drawing helpers they share (layout/drawing.py) |
| tools/ | plot scripts for doc/img, the run without correction branches, the runners of the Icarus bench and the flow, rovphase's line-coil sizing, and a layer-by-layer XOR of two GDS files |
| benches/ | ngspice testbenches |
| python/rovstep/ | Touchstone reading, RMS metrics of both macros, envelope and phase demodulation, bench post-processing, rovstep's cascade model and its Monte Carlo |
| tests/ | pytest tests, their cases and the planted faults (tests/faults) |
| signoff/ | sign-off configurations (both macros, both drawn cores, the crossings and rovphase's capacitor corners), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
| runs/ | recorded runs with the commands that made them |
