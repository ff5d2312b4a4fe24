rovstep datasheet
=================

rovstep is a 4-bit digital step attenuator for 31 to 33 GHz, delivered as a
hard macro on IHP SG13G2. It adds 0 to 7.5 dB to its reference state in
0.5 dB steps and holds the insertion phase of all 16 states within a few
degrees of each other, so a phased-array channel can set its amplitude taper
without moving its beam. It runs from one supply of 1.08 to 1.32 V between
-40 and 85 C and draws no static current once its control pins settle.

The drawn core (rovstep_core, 203 x 117 um, 23,759 um2) holds four switched-T
bits and their CMOS drivers. The five coils that match the bits to each other
and to 50 ohm are placed by the chip, beside the core.

Each bit is a T of two rsil series resistors and a shunt arm (Rsh and the
shunt switch Mp), bypassed by the series switch Ms. In the reference state Ms
is on and Mp off. To attenuate, Ms turns off and Mp grounds the shunt arm. The
off capacitance of Ms lets the attenuating state lead the reference state in
phase, so each bit carries a correction branch (two cap_cmim capacitors and a
series rsil to vss) that adds the same amount of lag while the bit attenuates.
The bits are cascaded in the order 2, 1, 0.5 and 4 dB.

Block diagram
-------------

::

   rf_in -(l0)- rfi -[2 dB]- l1a -(l1)- l1b -[1 dB]- l2a -(l2)- l2b -[0.5 dB]- l3a -(l3)- l3b -[4 dB]- rfo -(l4)- rf_out
                        |                       |                        |                        |
                    ser2 shu2               ser1 shu1                ser0 shu0                ser3 shu3
                        |                       |                        |                        |
                +-------+-----------------------+------------------------+------------------------+------+
                | driver bank: one slice per bit, ser = NOR(d, pd) with its rise delayed, shu = NOT ser  |
                +----------------------------------------------------------------------------------------+
                                                   d0 d1 d2 d3 pd vdd vss

The core holds everything from rfi to rfo and the driver bank. The coils, in
parentheses, are placed by the chip. Each driver slice drives ``ser`` as the
NOR of its code bit and ``pd``, and ``shu`` as its inverse. A high code bit, or
a high ``pd``, turns the bit to its attenuating state. The slice passes an
attenuating edge at once and holds back a releasing one, so that every bit
attenuates before any other releases and a code change passes through more
attenuation than either code, never less.

Pins
----

The macro (subcircuit ``rovstep`` in cells/rovstep.spice) has these pins:

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - rf_in, rf_out
     - analog
     - RF input and output, 50 ohm, DC level 0 V
   * - d0, d1, d2, d3
     - input
     - 0.5, 1, 2 and 4 dB bits, CMOS levels of the vdd domain, high attenuates
   * - pd
     - input
     - power-down, high puts every bit in its attenuating state (code 15)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, and ground

The code is k = 8 d3 + 4 d2 + 2 d1 + d0, and it sets 0.5 k dB above the
reference state (k = 0). The control pins are static. Each code pin drives the
gates of one driver slice and ``pd`` those of all four. In every simulation
below each control pin was driven by the kit's sg13g2_buf_1.

The core adds the inner RF nodes, where the coils land. All pins of the core
are labelled in its GDS. Locations are the label positions in um, in the
cell's own coordinates, in which the cell spans x from -3.5 to 199.7 and y
from -108.2 to 8.7.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Core pin
     - Layer
     - Location (x, y)
     - Connects to
   * - rfi
     - TopMetal2
     - -2.0, 0.0 (west edge)
     - coil l0 from rf_in
   * - l1a, l1b
     - TopMetal2
     - 32.4 and 57.9, 7.7 (north edge)
     - both ends of coil l1
   * - l2a, l2b
     - TopMetal2
     - 102.3 and 122.2, 7.7
     - both ends of coil l2
   * - l3a, l3b
     - TopMetal2
     - 142.2 and 157.5, 7.7
     - both ends of coil l3
   * - rfo
     - TopMetal2
     - 198.7, 0.0 (east edge)
     - coil l4 to rf_out
   * - d2, pd, d1, d0, d3
     - Metal2
     - 7.4, 10.5, 69.7, 122.8 and 154.0, -105.2 (pd -106.7, south edge)
     - control
   * - vss, vdd
     - Metal2
     - -2.5 and -0.5, -107.7 (south-west corner)
     - supply

Instantiation
-------------

Coils
~~~~~

The coils are not part of the core. Place each between the pins listed, with
a Q of at least 15 at 32 GHz. The values below already allow for the drawn
TopMetal2 line and stubs inside the core, whose inductance Magic does not
extract. That inductance was estimated from the drawn lengths (0.45 pH/um for
the line, 0.55 pH/um for the stubs) and taken out of each coil, so the value
to place is that of the coil alone, between the two pins it joins.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Inductance to place
     - Core wiring in series
     - Total the bits were tuned to
   * - l0
     - rf_in and rfi
     - 163 pH
     - 9.2 pH
     - 172 pH
   * - l1
     - l1a and l1b
     - 293 pH
     - 21.8 pH
     - 315 pH
   * - l2
     - l2a and l2b
     - 162 pH
     - 20.5 pH
     - 183 pH
   * - l3
     - l3a and l3b
     - 208 pH
     - 15.4 pH
     - 224 pH
   * - l4
     - rfo and rf_out
     - 170 pH
     - 13.2 pH
     - 184 pH

In every figure here the coils are ideal inductors with a series resistance
that gives Q = 15 at 32 GHz, with no coupling between them and nothing to the
substrate. The chip's own coil models, coupling included, should replace them
when the macro is simulated in place. cells/rovstep.spice holds the macro as
simulated here, with the coils and the wiring estimates in series.

DC returns and AC coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every RF node of the core (rfi, l1a to l3b, rfo) returns to vss through its
own rhigh of about 9.4 kOhm, which holds the whole line at 0 V. Together they
are 1.18 kOhm at tt and at most 1.70 kOhm (ss_cold), from the core's own
dc_return row at tt, ss_cold and ff_cold.

Because of these returns, rf_in and rf_out may be AC-coupled on the chip, and
they must be if the neighbouring blocks hold their RF nodes at a DC level
other than 0 V. When pd is released, the gate edges push charge into the line,
which must leave through the returns. With 0.5 pF cap_cmim capacitors in
series with both ports, wake-up grows from 2.29 to 2.48 ns at the slowest
corner (row wakeup_ac_coupled below). Other coupling capacitors were not
simulated.

Supply and controls
~~~~~~~~~~~~~~~~~~~

vdd feeds the driver bank only. No current flows through the RF path, and the
largest static current over the 16 codes and power-down is 0.036 uA at tt.
Drive d0 to d3 and pd from standard cells in the same supply domain. A change
that toggles several bits at once (the 7 to 8 carry above all) passes through
more attenuation than either code, as described under Switching time. A bit
that releases less than about 2 ns after it attenuated gets a shorter release
delay.

Electrical characteristics
--------------------------

All values come from ``signoff run signoff/rovstep.toml`` on the extracted
core: Magic's extraction of the drawn rovstep_core (capacitance only), with
the fingers of each transistor merged back into the kit's multi-finger
device, between the five coils and the estimated line inductance. The
committed copy of its figures is runs/signoff/values.csv. The DC return row
is from ``signoff run signoff/rovstep_core.toml`` (runs/signoff/core_values.csv).
The switching time and the error without correction come from the same run's
records, as described in their own sections. Both ports see 50 ohm.

These figures predate the driver slice that holds back each release. With
it, on the extracted core, the slowest wake-up is 3.04 ns, or 3.26 ns with
AC-coupled ports (ss_cold), the envelope RMS error moves by at most 0.002 dB,
the small-signal rows by at most 0.02 dB and 0.005 deg, and the static current
at tt is 0.024 uA (``signoff sim`` of the wakeup, wakeup_ac, states, sparams
and idle benches at the five corners, idle at tt). The tables below have not
been rerun.

The corners pair slow transistors with the kit's worst-case passives and fast
ones with best-case passives, and ss_bcs_cold adds slow transistors with
best-case passives, where Ron and rsil move apart:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - vdd
     - Temperature
   * - tt
     - typical
     - typical
     - 1.20 V
     - 27 C
   * - ss_hot
     - slow
     - worst case
     - 1.08 V
     - 85 C
   * - ff_cold
     - fast
     - best case
     - 1.32 V
     - -40 C
   * - ss_cold
     - slow
     - worst case
     - 1.08 V
     - -40 C
   * - ss_bcs_cold
     - slow
     - best case
     - 1.08 V
     - -40 C

Typical is tt. Minimum and maximum are taken over the five corners, and the
corner where each occurs is given in parentheses. RMS errors are taken over
the 15 attenuated states against the reference state at each frequency, and
the worst frequency in 31 to 33 GHz is reported.

.. list-table::
   :header-rows: 1
   :widths: 24 26 12 8 12 6 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Frequency range
     -
     - 31
     -
     - 33
     - GHz
     -
   * - Attenuation range
     - code 15 against code 0, nominal
     -
     - 7.5
     -
     - dB
     -
   * - Attenuation step
     - nominal
     -
     - 0.5
     -
     - dB
     -
   * - Insertion loss, reference state
     - code 0, 32 GHz
     - 5.98 (tt)
     - 5.98
     - 6.80 (ss_bcs_cold)
     - dB
     - at most 10
   * - RMS amplitude error
     - no trim
     - 0.034 (tt)
     - 0.034
     - 0.314 (ff_cold)
     - dB
     - at most 0.6
   * - RMS phase error
     -
     - 1.47 (ss_hot)
     - 1.75
     - 3.84 (ss_bcs_cold)
     - deg
     - at most 7
   * - Return loss
     - smallest over both ports, 16 codes, 31-33 GHz
     - 11.6 (ff_cold)
     - 15.5
     - 18.3 (ss_hot)
     - dB
     - at least 8
   * - RMS amplitude error with mismatch
     - 30 samples at ss_cold
     - 0.137
     -
     - 0.157
     - dB
     - at most 0.7
   * - Envelope RMS error, transient
     - 32 GHz, 15 codes and pd against code 0
     - 0.024 (tt)
     - 0.024
     - 0.295 (ff_cold)
     - dB
     - at most 0.6
   * - Switching time between codes
     - worst of the 15 changes in the states run, to 0.2 dB
     - 0.94 (tt)
     - 0.94
     - 1.97 (ss_cold)
     - ns
     -
   * - Wake-up from power-down
     - code 0, to 0.2 dB of the final level
     - 1.13 (ff_cold)
     - 1.38
     - 2.29 (ss_cold)
     - ns
     - at most 10
   * - Wake-up, AC-coupled ports
     - as above, 0.5 pF at both ports
     - 1.13 (ff_cold)
     - 1.44
     - 2.48 (ss_cold)
     - ns
     - at most 10
   * - Static supply current
     - largest over 16 codes and pd, tt only
     -
     - 0.036
     -
     - uA
     - at most 1
   * - Input 1 dB compression
     - code 0, 32 GHz, tt only
     -
     - 10.7
     -
     - dBm
     - at least 8 (stretch)
   * - DC return of the RF line
     - core alone, tt, ss_cold and ff_cold
     - 1.05 (ff_cold)
     - 1.18
     - 1.70 (ss_cold)
     - kOhm
     - at most 2

The verdict of that run is SIGNOFF PASS.

The figures at each corner, with the step and phase of each bit alone at
32 GHz (the bit's code against code 0):

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ss_bcs_cold
   * - Insertion loss, code 0, 32 GHz (dB)
     - 5.98
     - 6.03
     - 6.39
     - 6.07
     - 6.80
   * - RMS amplitude error (dB)
     - 0.034
     - 0.101
     - 0.314
     - 0.150
     - 0.225
   * - RMS phase error (deg)
     - 1.75
     - 1.47
     - 2.65
     - 1.65
     - 3.84
   * - Return loss (dB)
     - 15.5
     - 18.3
     - 11.6
     - 14.8
     - 12.3
   * - Envelope RMS error (dB)
     - 0.024
     - 0.089
     - 0.295
     - 0.134
     - 0.215
   * - Wake-up (ns)
     - 1.38
     - 1.91
     - 1.13
     - 2.29
     - 1.66
   * - Wake-up, AC-coupled (ns)
     - 1.44
     - 2.07
     - 1.13
     - 2.48
     - 1.76
   * - Switching time (ns)
     - 0.94
     - 1.16
     - 0.94
     - 1.97
     - 1.56
   * - 0.5 dB bit: step (dB), phase (deg)
     - 0.494, -0.38
     - 0.503, -0.35
     - 0.486, -0.17
     - 0.420, -0.36
     - 0.391, -0.02
   * - 1 dB bit
     - 0.990, -0.40
     - 1.144, -0.85
     - 0.885, 0.55
     - 0.912, -0.29
     - 0.800, 0.60
   * - 2 dB bit
     - 2.000, -0.04
     - 1.977, -0.14
     - 2.164, 0.29
     - 1.968, -0.32
     - 2.003, 0.85
   * - 4 dB bit
     - 4.035, 2.60
     - 3.938, 2.39
     - 4.337, 2.94
     - 3.995, 2.45
     - 4.000, 3.97

A positive phase is a lead of the attenuating state over the reference state.
The 4 dB bit keeps the largest lead at every corner.

Switching time
~~~~~~~~~~~~~~

The states bench steps the control pins through codes 0 to 15, 12 ns per code,
with a 32 GHz carrier at the input. For each of the 15 code changes we take the
time from the control edge at the bench's source (ahead of the sg13g2_buf_1,
so the buffer's delay is included) until the 32 GHz output envelope stays
within 0.2 dB of the new code's final level. The final level is the level over
the last 2 ns of the code's slot, as in the envelope error row. The envelope
is resolved cycle by cycle, so times are in steps of 31 ps. The table gives
the slowest change at each corner, from
``python3 -m rovstep.switching build/signoff/rovstep/spec/states/CORNER``,
which ``make datasheet`` also prints.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switching time
     - Slowest change
     - Overshoot of that change
   * - tt
     - 0.94 ns
     - 7 to 8
     - 0.53 dB
   * - ss_hot
     - 1.16 ns
     - 3 to 4 (and 11 to 12)
     - 0.29 dB
   * - ff_cold
     - 0.94 ns
     - 7 to 8
     - 0.54 dB
   * - ss_cold
     - 1.97 ns
     - 7 to 8
     - 0.92 dB
   * - ss_bcs_cold
     - 1.56 ns
     - 7 to 8
     - 1.33 dB

The table and the switching figure below come from the sign-off run of commit
aa75283, whose driver slice released a bit as fast as it attenuated one, and
have not been rerun since. The overshoot is how far the output went beyond the
levels of the two codes during the change. On the 7 to 8 carry the three
smaller bits left their attenuating state before the 4 dB bit had entered its
own, so for a few hundred picoseconds the output rose above the level of code
7, toward the reference state. Changes of the 0.5 dB bit alone settled in 0.28
to 0.53 ns.

The driver slice now holds back every release until the slowest shunt gate is
on (design notes, section Carries passed through less attenuation). The carry
bench steps through codes 7 8 7 3 4 3 11 12 11 1 2 1 0 15 0 and takes the
largest rise of each change above the higher of its two codes' levels, with
the baseband kick of the gate charge taken out. On the extracted core it reads
at most 0.006 dB over the five corners, against 0.36 to 1.27 dB with the
earlier slice (row carry_rise, at most 0.3 dB,
``signoff sim signoff/rovstep.toml carry``). The delay adds about half a
nanosecond to every change that releases a bit.

Phase correction
~~~~~~~~~~~~~~~~

Without its correction branches the core would not meet the phase row. To
show this we removed, in the merged extraction of the core, the two cap_cmim
capacitors and the series rsil of every bit, together with the wiring
capacitance of the branch node, and ran the sign-off run's own sparams decks
in ngspice at the five corners with that netlist in place of the core
(``make uncorrected``, record runs/uncorrected/sparams.txt). This was not done
through ``signoff sim``, which refuses a netlist that no longer matches the
schematic. The same decks with the core unchanged give the sign-off figures
to the last digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS phase error, with branches
     - RMS phase error, without
     - 4 dB bit phase at 32 GHz, without
     - RMS amplitude error, without
   * - tt
     - 1.75 deg
     - 14.7 deg
     - 12.7 deg
     - 0.227 dB
   * - ss_hot
     - 1.47 deg
     - 14.0 deg
     - 12.9 deg
     - 0.720 dB
   * - ff_cold
     - 2.65 deg
     - 14.9 deg
     - 11.6 deg
     - 0.996 dB
   * - ss_cold
     - 1.65 deg
     - 15.0 deg
     - 12.7 deg
     - 0.289 dB
   * - ss_bcs_cold
     - 3.84 deg
     - 15.4 deg
     - 12.4 deg
     - 0.566 dB

The branches take the worst RMS phase error from 15.4 to 3.84 deg. They also
add loss to each attenuating state (the branch is a capacitive shunt while Mp
is on), and the T arms were sized with them in place. So the circuit without
them also loses its steps, by up to 1.0 dB RMS at ff_cold, and its reference
loss moves (5.71 dB at tt). It is the drawn core less its branches and not a
design tuned to work without them.

Cascade model and yield
~~~~~~~~~~~~~~~~~~~~~~~

A Python model (python/rovstep) cascades the four sections of the core,
each simulated between 50 ohm ports in both of its states, with the five
coils and the wiring inductance as ABCD matrices, and applies the RMS
formulas of the sparams bench to the 16 codes. The model bench runs it beside
the whole macro at each corner. It agrees with the macro's RMS amplitude error
to 0.0002 dB or better, against the 0.15 dB that the specification allows,
because the sections couple to each other by -83 dB at most.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ss_bcs_cold
   * - Model RMS amplitude error (dB)
     - 0.034
     - 0.102
     - 0.314
     - 0.150
     - 0.225
   * - Model against macro (dB)
     - 0.00015
     - 0.00004
     - 0.00020
     - 0.00009
     - 0.00012
   * - Model RMS phase error (deg)
     - 1.75
     - 1.47
     - 2.65
     - 1.65
     - 3.84

The mismatch spread comes from 30 transistor Monte Carlo samples of the
sections at each corner, and 10,000 model samples are drawn from it
(``make yield``, runs/yield, model on the extracted core's sections). Every
model sample at every corner is within 0.6 dB and 7 deg, and at ss_cold
within the 0.7 dB low-voltage bar. The RMS amplitude error has a sigma of
0.003 to 0.006 dB, and its largest sample is 0.340 dB (ff_cold). At ss_cold
the model gives a sigma of 0.0043 dB and the whole macro's 30 mismatch
samples 0.0051 dB.

Curves
------

Every curve below is from the extracted core in the sign-off run
``signoff run signoff/rovstep.toml`` that gave the tables above, except the
dashed curves of the phase correction figure, which are from the run without
correction branches, and the yield histograms, which are from the model.
``make datasheet`` redraws them with tools/datasheet.py from a sign-off run
folder and the yield records.

.. figure:: img/datasheet_attenuation.png

   Insertion loss of the 16 codes (left) and their attenuation against code 0
   (right) at tt. Extracted core, sparams bench of the sign-off run.

.. figure:: img/datasheet_errors.png

   RMS amplitude error (top) and RMS phase error (bottom) of the 15 attenuated
   states at each corner, with the limits. Extracted core, sparams bench of
   the sign-off run.

.. figure:: img/datasheet_return_loss.png

   Return loss at the input (left) and output (right), the smallest of the
   16 codes at each frequency and corner. Extracted core, sparams bench of the
   sign-off run.

.. figure:: img/datasheet_wakeup.png

   32 GHz output level after pd is released with code 0 applied, against its
   final level, with the ports DC-coupled (left, wakeup bench) and through
   0.5 pF (right, wakeup_ac bench). The grey band is 0.2 dB. Extracted core,
   sign-off run.

.. figure:: img/datasheet_compression.png

   Output power (left) and gain change (right) of code 0 at 32 GHz and tt,
   against available input power from a 50 ohm source. The input 1 dB
   compression point is 10.7 dBm. Extracted core, p1db bench of the sign-off
   run.

.. figure:: img/datasheet_switching.png

   32 GHz output level through the 7 to 8 code change at each corner, against
   the final level of code 8. Time runs from the control edge at the bench's
   source. The grey band is 0.2 dB. Extracted core, states bench of the
   sign-off run.

.. figure:: img/datasheet_correction.png

   RMS phase error of the 15 attenuated states with the correction branches
   (solid, extracted core, sign-off run) and without them (dashed, the
   extracted core less its branches, runs/uncorrected/sparams.txt).

.. figure:: img/datasheet_yield.png

   RMS amplitude error (left) and RMS phase error (right) of 10,000 model
   samples with mismatch at each corner. Model, ``make yield``
   (runs/yield), from sections of the extracted core.

Layout
------

.. figure:: img/rovstep_core_layout.png

   The drawn rovstep_core (tools/plot_layout.py on build/gds/rovstep_core.gds).
   The RF line runs on TopMetal2 along the top edge with the coil pins on it.
   The four bits sit below it in the order 2, 1, 0.5 and 4 dB, and the driver
   bank runs along the bottom edge with the control and supply pins.

The core is DRC clean in the kit's KLayout deck and its LVS matches in netgen
(``signoff run signoff/rovstep_core.toml``, verdict SIGNOFF PASS). The
extraction holds only the core's own metal, so any metal that the chip runs
over the RF line or the coil stubs is not in these figures.
