rovstep datasheet
=================

rovstep is a 4-bit digital step attenuator for 31 to 33 GHz, delivered as a
hard macro on IHP SG13G2. It adds 0 to 7.5 dB to its reference state in
0.5 dB steps and holds the insertion phase of all 16 states within a few
degrees of each other, so a phased-array channel can set its amplitude taper
without moving its beam. It runs from one supply of 1.08 to 1.32 V between
-40 and 85 C and draws no static current once its control pins settle.

The drawn core (rovstep_core, 145.6 x 86.8 um, 12,627 um2) holds four
switched-T bits and their CMOS drivers, each bit over a TopMetal2 ground of
its own. The five coils that match the bits to each other
and to 50 ohm are placed by the chip, beside the core.

Each bit is a T of two rsil series resistors and a shunt arm (Rsh and the
shunt switch Mp), bypassed by the series switch Ms. In the reference state Ms
is on and Mp off. To attenuate, Ms turns off and Mp grounds the shunt arm. The
off capacitance of Ms lets the attenuating state lead the reference state in
phase, so each bit carries a correction branch (two cap_cmim capacitors and a
series rsil to the bit's RF ground) that adds the same amount of lag while the
bit attenuates.
The bits are cascaded in the order 2, 1, 0.5 and 4 dB.

Block diagram
-------------

::

   rf_in -(l0)- rfi -[2 dB]- l1a -(l1)- l1b -[1 dB]- l2a -(l2)- l2b -[0.5 dB]- l3a -(l3)- l3b -[4 dB]- rfo -(l4)- rf_out
                        |                       |                        |                        |
                    ser2 shu2               ser1 shu1                ser0 shu0                ser3 shu3
                        |                       |                        |                        |
                +-------+-----------------------+------------------------+------------------------+------+
                |   driver bank: one slice per bit, n = NOR(d, pd), ser = n AND (n delayed), shu = NOT ser |
                +----------------------------------------------------------------------------------------+
                                                   d0 d1 d2 d3 pd vdd vss

The core holds everything from rfi to rfo and the driver bank. The coils, in
parentheses, are placed by the chip. A high code bit, or a high ``pd``, turns
the bit to its attenuating state. Each driver slice takes the NOR of its code
bit and ``pd`` and drives ``ser`` high only while that NOR and a copy of it
delayed by about 0.5 ns (a 20 kOhm rhigh into an MOS gate capacitor) are both
high, and ``shu`` as the inverse of ``ser``. A bit therefore attenuates at
once and releases about 0.5 ns later, so every code change passes through
more attenuation than either code, never less.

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

The core adds the inner RF nodes, where the coils land, and the RF ground of
each bit. All pins of the core are labelled in its GDS. Locations are the
label positions in um, in the cell's own coordinates, in which the cell spans
x from 0 to 145.56 and y from -74.78 to 11.97. The RF line runs along y = 0.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Core pin
     - Layer
     - Location (x, y)
     - Connects to
   * - rfi
     - TopMetal2
     - 1.0, 0.0 (west edge)
     - coil l0 from rf_in
   * - l1a, l1b
     - TopMetal2
     - 30.1 and 36.1, 11.0 (north edge)
     - both ends of coil l1
   * - l2a, l2b
     - TopMetal2
     - 84.1 and 90.1, 11.0
     - both ends of coil l2
   * - l3a, l3b
     - TopMetal2
     - 113.5 and 119.5, 11.0
     - both ends of coil l3
   * - rfo
     - TopMetal2
     - 144.6, 0.0 (east edge)
     - coil l4 to rf_out
   * - vss
     - TopMetal2
     - the north edge between the coil pins (12.8, 60.1, 101.8 and 134.8,
       11.0), and 1.0 and 144.6, 9.0 (north of rfi and rfo)
     - ground
   * - gnd2
     - TopMetal2
     - the west edge below rfi (1.0, -40.4) and the south edge (6.7 and 24.0,
       -73.8)
     - RF ground of the 2 dB bit
   * - gnd1
     - TopMetal2
     - 43.9 and 70.3, -73.8 (south edge)
     - RF ground of the 1 dB bit
   * - gnd0
     - TopMetal2
     - 99.9, 125.7 and 142.8, -73.8 (south edge)
     - RF ground of the 0.5 dB bit
   * - gnd3
     - TopMetal2
     - the east edge below rfo (144.6, -37.9)
     - RF ground of the 4 dB bit
   * - d2, d1, d0, d3
     - Metal2
     - 15.4, 54.1, 112.2 and 139.2, -72.8 (south edge)
     - control
   * - vdd, pd
     - Metal2
     - 32.1, -74.4 and 34.1, -73.4 (south edge)
     - supply and power-down

Each ground pin's label marks one place on a pin that runs along the edge.
The chip's ground plane should meet every vss and gnd pin along its whole
length. The macro joins each gndK to vss through the estimated series R and L
of its drawn path, from the shunt switch's source to the pin's edge, as the
layout script prints it:

.. list-table::
   :header-rows: 1

   * - Ground
     - Bit
     - Path
     - R
     - L
   * - gnd0
     - 0.5 dB
     - 4 x 3 um via stack, 16.0 um of island to the south edge
     - 1.56 ohm
     - 7.09 pH
   * - gnd1
     - 1 dB
     - 4 x 3 um via stack, 3.8 um of island to the south edge
     - 1.52 ohm
     - 3.98 pH
   * - gnd2
     - 2 dB
     - 6.3 x 3 um via stack, 12.2 um of island to the west edge
     - 0.97 ohm
     - 5.72 pH
   * - gnd3
     - 4 dB
     - 11.4 x 3 um via stack, 7.6 um of island to the east edge
     - 0.54 ohm
     - 4.02 pH

R is from the kit's typical interconnect sheet resistances and L from the
straight-bar formula (Grover, Inductance Calculations), piece by piece
(rf_ground in cells/rovstep.spice). Every figure below has this estimate in.
The design has margin on it: with each bit's estimate at 0, 0.5, 1 and 2
times its value the worst RMS phase error is 3.02, 3.23, 3.45 and 3.88 deg
(ss_bcs_cold), and the RMS amplitude error moves by at most 0.021 dB
(ss_hot) between 0 and 2 times (``make ground``, runs/ground/sweep.txt,
sparams on the extracted core at the five corners). A chip that reaches a
bit's island by a longer way must add that way's inductance. Twice the
estimate, 4 to 7 pH more in each bit's ground, still keeps the phase error
under the 4 deg stretch goal.

Instantiation
-------------

Coils
~~~~~

The coils are not part of the core. Place each between the pins listed, with
a Q of at least 15 at 32 GHz. The values below already allow for the drawn
TopMetal2 line and stubs inside the core, whose inductance Magic does not
extract. That inductance was estimated from the drawn geometry (0.2547 pH/um
for the coplanar line, each stub as a straight bar) and taken out of each
coil, so the value to place is that of the coil alone, between the two pins
it joins.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Inductance to place
     - Core wiring in series
     - Total the bits were tuned to
   * - l0
     - rf_in and rfi
     - 162.7 pH
     - 3.4 pH
     - 166 pH
   * - l1
     - l1a and l1b
     - 288.1 pH
     - 15.9 pH
     - 304 pH
   * - l2
     - l2a and l2b
     - 92.5 pH
     - 15.1 pH
     - 108 pH
   * - l3
     - l3a and l3b
     - 239.4 pH
     - 12.3 pH
     - 252 pH
   * - l4
     - rfo and rf_out
     - 176.3 pH
     - 2.9 pH
     - 179 pH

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
series with both ports, wake-up grows from 3.16 to 3.38 ns at the slowest
corner, ss_cold (row wakeup_ac_coupled below). Other coupling capacitors were not
simulated.

Supply and controls
~~~~~~~~~~~~~~~~~~~

vdd feeds the driver bank only. No current flows through the RF path, and the
largest static current over the 16 codes and power-down is 0.024 uA at tt.
Drive d0 to d3 and pd from standard cells in the same supply domain. Every
bit attenuates at once and releases about 0.5 ns later, so a code change
passes through more attenuation than either code, never less (see Switching
time).

Serial control interface
------------------------

rovstep_ctrl (rtl/rovstep_ctrl.sv) sits in front of the driver bank and lets
the channels of a beamformer chip share one daisy chain. A frame of eight bits
is shifted in on ``sdi`` at rising ``sclk``, most significant bit first, and
leaves on ``sdo`` eight clocks later. A rising ``le`` copies the frame into the
output latch, so every macro on the chain changes code on the same edge. With
``mode`` low the parallel pins drive the bank directly, as in a macro without
the interface. The ``pd`` pin forces power-down in both modes.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - sclk
     - input
     - serial clock, data taken on the rising edge, 100 MHz at most
   * - sdi
     - input
     - serial data in, most significant bit first
   * - le
     - input
     - latch enable, the rising edge loads the frame into the output latch
   * - sdo
     - output
     - serial data out to the next macro, the frame eight clocks later,
       changing on falling sclk
   * - rst_n
     - input
     - asynchronous reset, low clears the frame and latches power-down
   * - mode
     - input
     - high: the latch drives the bank; low: d0 to d3 and pd drive it
   * - d0 to d3, pd
     - input
     - parallel pins; pd forces power-down in both modes
   * - bank_d0 to bank_d3, bank_pd
     - output
     - to the driver bank's d0 to d3 and pd

.. list-table:: Frame, first bit shifted first
   :header-rows: 1

   * - Bit
     - 7
     - 6
     - 5
     - 4
     - 3
     - 2 to 0
   * - Content
     - d3
     - d2
     - d1
     - d0
     - pd
     - reserved, write 0

The reserved bits are shifted through to ``sdo`` and ignored by the latch.
After reset the latch holds power-down (code 0 with pd set), the safe state,
and it stays there until the first ``le``. Reset needs no clock. In parallel
mode reset does not reach the bank, which follows the pins.

One frame, with ``le`` in the gap after the eighth bit::

    sclk   ____/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\_________/~~\__
    sdi    ==X d3  X d2  X d1  X d0  X pd  X 0   X 0   X 0   X=========X next
    le     _______________________________________________/~~~~\__________
    sdo    ======X (previous frame's bits, each changing on falling sclk) X==

Timing
~~~~~~

The figures come from the routed interface, timed by OpenSTA at each
Liberty corner with its own extracted parasitics and a 5% derate
(``make flow``, runs/ctrl/flow.txt). The limits at the pins are the larger of
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) figures. sdo is given
with 20 fF of load.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 26

   * - Parameter
     - Min
     - Max
     - Note
   * - sclk frequency
     -
     - 100 MHz
     - setup slack 1.09 ns (slow) and 1.62 ns (fast) at 10 ns
   * - sdi setup before rising sclk
     - 0.23 ns
     -
     - 0.22 ns slow, 0.20 ns fast
   * - sdi hold after rising sclk
     - 0.22 ns
     -
     - 0.21 ns slow, 0.12 ns fast
   * - le rising after the last rising sclk
     - 0.79 ns
     -
     - 0.78 ns slow, 0.44 ns fast
   * - next rising sclk after rising le
     - 0 ns
     -
     - the latch needs none (-0.26 ns slow)
   * - le high width
     - 0.18 ns
     -
     - slow; the bench uses half a period
   * - sdo delay from falling sclk
     - 0.30 ns
     - 0.80 ns
     - fast and slow
   * - rst_n release before the next clock edge (recovery)
     - 1.50 ns
     -
     - worst of sclk, its falling edge and le, slow
   * - le to the bank outputs
     - 0.31 ns
     - 0.91 ns
     - fast and slow
   * - d0 to d3, pd, mode to the bank outputs
     - 0.14 ns
     - 0.65 ns
     - fast and slow
   * - rising le to rf_out within 0.2 dB of its new level
     -
     - 3.51 ns
     - ss_cold, extracted core, serial bench (make serial)

The removal time of rst_n is negative at every edge, so rst_n may rise
together with a clock edge as long as the recovery time above is met. A
macro that drives the next one's ``sdi`` from its ``sdo`` leaves half a
period minus the sdo delay for setup (4.2 ns at 100 MHz) and half a period
plus the sdo delay for hold.

The RF side was checked with the interface's gates in front of the
extracted core and its coils (the serial bench, benches/serial.sp). The
Yosys netlist of the interface (22 cells of the kit, 510 transistors, each
cell extracted from the kit's layout) runs at transistor level, and every
pin is driven through the kit's sg13g2_buf_1. The bench resets the macro,
shifts four frames at 100 MHz (code 0, code 10, code 5 with pd set, code 5),
raises and drops the pd pin between the second and third latch, and pulls
rst_n low half way through a fifth frame. The 32 GHz carrier is on only
around each change. The level after each change is taken over 5.5 to 6 ns
after its edge, and for the first latch, out of power-down into code 0,
the time from le at the pin to the output within 0.2 dB of its new level.

.. list-table:: Serial bench on the extracted core (``make serial``, runs/serial)
   :header-rows: 1

   * - Corner
     - RMS level error
     - Worst level error
     - le to within 0.2 dB
   * - tt
     - 0.019 dB
     - -0.028 dB
     - 2.14 ns
   * - ss_hot
     - 0.141 dB
     - 0.161 dB
     - 2.94 ns
   * - ff_cold
     - 0.156 dB
     - 0.194 dB
     - 1.70 ns
   * - ss_cold
     - 0.221 dB
     - -0.296 dB
     - 3.51 ns
   * - ss_bcs_cold
     - 0.354 dB
     - -0.439 dB
     - 2.63 ns

The rows serial_error (at most 0.6 dB) and serial_latch_settle (at most
10 ns) hold these figures at tt in CI. A run takes 16 minutes at tt and 38
at the cold slow corners with five at once, so the five corners are a make
target rather than part of CI. The level errors follow those of the states
bench at the same corners, because the interface only sets the code.

The bench's netlist is Yosys's mapping without the flow's hold and port
buffers, which add about 0.1 to 0.3 ns to the paths above and are in the
timing table.

Area and flow
~~~~~~~~~~~~~

The stock OpenROAD flow of the kit (``make flow``) places and routes the
interface at 20% utilisation in a 97.7 x 97.7 um die (a 62.4 x 60.5 um
core), the smallest that the stock power grid fits. It holds 53 cells and
1,092 um2 of cell area, of which 14 are the flip-flops, 8 are hold buffers
and 14 are port buffers. The detailed router leaves no violation, and the
kit's KLayout deck (sg13g2_minimal) finds no error once its density rules
are left out. Those 15 density errors belong to the chip after fill, not to
a 98 um block.

Daisy chain
~~~~~~~~~~~

Channels are chained ``sdo`` to ``sdi`` with ``sclk``, ``le`` and ``rst_n``
shared. To load N macros, shift 8 N bits, the frame of the last macro on the
chain first, then pulse ``le`` once. For three channels A, B and C, with A
nearest the host, setting A to code 3, B to power-down and C to code 12::

    sdi bits, first to last   1100 0 000   0000 1 000   0011 0 000
                              frame of C   frame of B   frame of A
    then one le pulse: A shows code 3, B power-down and C code 12, together

The Icarus bench (``make tb``, runs/ctrl/tb.txt) checks this with three
macros in a chain against a reference model: 300 random frames, 25 chain
loads, le at both edges of its window, reset part way through a frame,
mode changes with the pins moving, and the pd pin in both modes, 342,593
checks with no failure. Its reset test starts with every register unknown
and finds no unknown output after rst_n, in either mode.


Electrical characteristics
--------------------------

All values come from ``signoff run signoff/rovstep.toml`` on the extracted
core: Magic's extraction of the drawn rovstep_core (capacitance only), with
the fingers of each transistor merged back into the kit's multi-finger
device, between the five coils, the estimated line inductance and each bit's
RF ground estimate. The run is ``signoff run signoff/rovstep.toml -j 7`` on
the rovstep files of this commit, in its working tree, and the committed
copy of its figures is runs/signoff/values.csv. The DC return row is from
``signoff run signoff/rovstep_core.toml`` on the same commit
(runs/signoff/core_values.csv). The transient rows run with ngspice's reltol
at 1e-3; where a figure is a few thousandths of a dB, that is the solver's
tolerance (runs/convergence/tt.txt).
The switching time, the carry plots and the error without correction come
from the same run's records, as described in their own sections. Both ports
see 50 ohm.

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
the worst frequency in 31 to 33 GHz is reported. Limits marked own are the
project's, beyond the specification.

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
     - 6.44 (tt)
     - 6.44
     - 7.23 (ss_bcs_cold)
     - dB
     - at most 10
   * - RMS amplitude error
     - no trim
     - 0.085 (tt)
     - 0.085
     - 0.327 (ss_bcs_cold)
     - dB
     - at most 0.6
   * - RMS phase error
     -
     - 1.16 (ss_cold)
     - 1.33
     - 3.45 (ss_bcs_cold)
     - deg
     - at most 7
   * - Return loss
     - smallest over both ports, 16 codes, 31-33 GHz
     - 11.5 (ff_cold)
     - 13.4
     - 14.5 (ss_hot)
     - dB
     - at least 8
   * - RMS amplitude error with mismatch
     - 30 samples at ss_cold
     - 0.193
     -
     - 0.209
     - dB
     - at most 0.7
   * - Envelope RMS error, transient
     - 32 GHz, 15 codes and pd against code 0
     - 0.070 (tt)
     - 0.070
     - 0.316 (ss_bcs_cold)
     - dB
     - at most 0.6
   * - Switching time between codes
     - worst of the 20 changes in the states run, to 0.2 dB
     - 1.50 (ff_cold)
     - 1.84
     - 3.00 (ss_cold)
     - ns
     -
   * - Rise above both codes
     - largest over the 20 changes of the states run
     - 0.012 (ss_hot)
     - 0.012
     - 0.013 (ss_cold)
     - dB
     - at most 0.3 (own)
   * - Wake-up from power-down
     - code 0, to 0.2 dB of the final level
     - 1.54 (ff_cold)
     - 1.88
     - 3.16 (ss_cold)
     - ns
     - at most 10
   * - Wake-up, AC-coupled ports
     - as above, 0.5 pF at both ports
     - 1.51 (ff_cold)
     - 1.91
     - 3.38 (ss_cold)
     - ns
     - at most 10 (own)
   * - Power-down level
     - pd over code 0000 against code 15, DC- and AC-coupled
     - 0.0026 (ff_cold)
     - 0.0034
     - 0.0036 (ss_bcs_cold)
     - dB
     - at most 0.1 (own)
   * - Static supply current
     - largest over 16 codes and pd, tt only
     -
     - 0.024
     -
     - uA
     - at most 1
   * - Input 1 dB compression
     - code 0, 32 GHz, tt only
     -
     - 10.4
     -
     - dBm
     - at least 8 (stretch)
   * - DC return of the RF line
     - core alone, tt, ss_cold and ff_cold
     - 1.05 (ff_cold)
     - 1.18
     - 1.70 (ss_cold)
     - kOhm
     - at most 2 (own)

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
     - 6.44
     - 6.52
     - 6.81
     - 6.53
     - 7.23
   * - RMS amplitude error (dB)
     - 0.085
     - 0.114
     - 0.320
     - 0.203
     - 0.327
   * - RMS phase error (deg)
     - 1.33
     - 1.32
     - 2.24
     - 1.16
     - 3.45
   * - Return loss (dB)
     - 13.4
     - 14.5
     - 11.5
     - 13.7
     - 12.3
   * - Envelope RMS error (dB)
     - 0.070
     - 0.115
     - 0.277
     - 0.184
     - 0.316
   * - Wake-up (ns)
     - 1.88
     - 2.54
     - 1.54
     - 3.16
     - 2.23
   * - Wake-up, AC-coupled (ns)
     - 1.91
     - 2.69
     - 1.51
     - 3.38
     - 2.35
   * - Switching time (ns)
     - 1.84
     - 2.41
     - 1.50
     - 3.00
     - 2.09
   * - 0.5 dB bit: step (dB), phase (deg)
     - 0.449, 0.26
     - 0.459, 0.08
     - 0.431, 0.71
     - 0.370, 0.32
     - 0.332, 0.67
   * - 1 dB bit
     - 0.926, -0.64
     - 1.137, -1.10
     - 0.737, 0.31
     - 0.824, -0.43
     - 0.666, 0.30
   * - 2 dB bit
     - 2.042, -0.43
     - 2.034, -0.43
     - 2.191, -0.01
     - 2.024, -0.67
     - 2.034, 0.75
   * - 4 dB bit
     - 4.075, 1.90
     - 4.020, 2.07
     - 4.357, 2.03
     - 4.051, 1.54
     - 4.064, 3.14

A positive phase is a lead of the attenuating state over the reference state.
The 4 dB bit keeps the largest lead at every corner.

Switching time
~~~~~~~~~~~~~~

The states bench steps the control pins through codes 0 15 0 1 2 1 3 4 3 5 6
7 8 7 9 10 11 12 11 13 14, 6 ns per code, with a 32 GHz carrier at the input,
so it holds every code once and every major carry in both directions. For
each of the 20 code changes we take the time from the control edge at the
bench's source (ahead of the sg13g2_buf_1, so the buffer's delay is included)
until the 32 GHz output envelope stays within 0.2 dB of the new code's final
level. The final level is the level over the last 1 ns of the code's slot, as
in the envelope error row. The envelope
is resolved cycle by cycle, so times are in steps of 31 ps. The switching
time includes the release delay of about 0.5 ns, because the slowest changes
are those in which a bit releases. It comes from
``python3 -m rovstep.switching build/signoff/rovstep/spec/states/CORNER``,
which ``make datasheet`` also prints.

Every slice attenuates at once and releases later, so a code change that
turns some bits to attenuation and others back passes through more
attenuation than either code, never less. The same states run gives the
largest rise of the 32 GHz envelope, its baseband removed, above the higher
of the two codes' settled levels over its 20 changes. On the first drawn slice, which released
as fast as it attenuated, the 7 to 8 carry rose 1.27 dB above code 7 at
ss_bcs_cold (design notes, "Carries passed through less attenuation").

.. list-table::
   :header-rows: 1

   * - Corner
     - Switching time
     - Slowest change
     - Largest rise above both codes
     - Its change
   * - tt
     - 1.84 ns
     - 15 to 0
     - 0.012 dB
     - 0 to 15
   * - ss_hot
     - 2.41 ns
     - 15 to 0
     - 0.012 dB
     - 0 to 15
   * - ff_cold
     - 1.50 ns
     - 15 to 0
     - 0.013 dB
     - 0 to 15
   * - ss_cold
     - 3.00 ns
     - 15 to 0
     - 0.013 dB
     - 0 to 1
   * - ss_bcs_cold
     - 2.09 ns
     - 15 to 0
     - 0.012 dB
     - 0 to 15

Each change also pushes the switches' gate charge into the line, which shows
at rf_out as a baseband kick of up to 24 mV at ff_cold (carry_video_mv of the
states bench). It lies far below the carrier and does not count in the rise.

Phase correction
~~~~~~~~~~~~~~~~

Without its correction branches the core would not meet the phase row. To
show this we removed, in the merged extraction of the core, the two cap_cmim
capacitors and the series rsil of every bit, together with the wiring
capacitance of the branch node, and ran the sign-off run's own sparams decks
in ngspice at the five corners with that netlist in place of the core
(``make uncorrected`` on the sign-off run above, record
runs/uncorrected/sparams.txt). This was not done through ``signoff sim``,
which refuses a netlist that no longer matches the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS phase error, with branches
     - RMS phase error, without
     - 4 dB bit phase at 32 GHz, without
     - RMS amplitude error, without
   * - tt
     - 1.33 deg
     - 14.3 deg
     - 12.4 deg
     - 0.434 dB
   * - ss_hot
     - 1.32 deg
     - 13.7 deg
     - 13.2 deg
     - 0.862 dB
   * - ff_cold
     - 2.24 deg
     - 14.5 deg
     - 10.8 deg
     - 0.717 dB
   * - ss_cold
     - 1.16 deg
     - 14.5 deg
     - 12.2 deg
     - 0.507 dB
   * - ss_bcs_cold
     - 3.45 deg
     - 15.0 deg
     - 11.5 deg
     - 0.464 dB

The branches take the worst RMS phase error from 15.0 to 3.45 deg. They also
add loss to each attenuating state (the branch is a capacitive shunt while Mp
is on), and the T arms were sized with them in place. So the circuit without
them also loses its steps, by up to 0.86 dB RMS at ss_hot. It is the drawn
core less its branches and not a design tuned to work without them.

Cascade model and yield
~~~~~~~~~~~~~~~~~~~~~~~

A Python model (python/rovstep) cascades the four sections of the core,
each simulated with its ground estimate between 50 ohm ports in both of its
states, with the five coils and the wiring inductance as ABCD matrices, and
applies the RMS formulas of the sparams bench to the 16 codes.
The model bench runs it beside the whole macro at each corner. It agrees
with the macro's RMS amplitude error to 0.0083 dB or better, against the
0.15 dB that the specification allows. The sections couple to each other by
-48.8 to -50.4 dB (section_coupling_db), which the cascade leaves out.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ss_bcs_cold
   * - Model RMS amplitude error (dB)
     - 0.082
     - 0.122
     - 0.316
     - 0.201
     - 0.327
   * - Model against macro (dB)
     - 0.0036
     - 0.0083
     - 0.0040
     - 0.0020
     - 0.0001
   * - Model RMS phase error (deg)
     - 1.33
     - 1.31
     - 2.23
     - 1.16
     - 3.43

The mismatch spread comes from 30 transistor Monte Carlo samples of the
sections at each corner, and 10,000 model samples are drawn from it
(``make yield``, runs/yield, model on the extracted core's sections). Every
model sample at every corner is within 0.6 dB and 7 deg, and at ss_cold
within the 0.7 dB low-voltage bar. The RMS amplitude error has a sigma of
0.0032 to 0.0050 dB, and its largest sample is 0.341 dB (ss_bcs_cold). At
ss_cold the model gives a sigma of 0.0038 dB and the whole macro's 30
mismatch samples 0.0044 dB.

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
   compression point is 10.4 dBm. Extracted core, p1db bench of the sign-off
   run.

.. figure:: img/datasheet_switching.png

   32 GHz output level through the 7 to 8 code change at each corner, against
   the final level of code 8. Time runs from the control edge at the bench's
   source. The grey band is 0.2 dB. Extracted core, states bench of the
   sign-off run.

.. figure:: img/datasheet_carry.png

   32 GHz output level, its baseband removed, through the 7 to 8 carry (left)
   and back (right) at each corner, against the higher of the two codes'
   settled levels, with the 0.3 dB bound of the carry row. Extracted core,
   states bench of the sign-off run.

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
   The RF line runs on TopMetal2 near the top edge, with the vss ground and
   the coil pins north of it. The four bits sit below it in the order 2, 1,
   0.5 and 4 dB, each with its driver slice over its own ground island.

The core is 145.6 x 86.8 um, 12,627 um2 (rovstep_core.area_um2), DRC clean in
the kit's KLayout deck, and its LVS matches in netgen, from ``signoff run
signoff/rovstep_core.toml`` on the same commit. The
extraction holds only the core's own metal, so any metal that the chip runs
over the RF line or the coil stubs is not in these figures.
