* rovstep macro as it is instantiated: the core, the estimated series R and L of
* its drawn RF line and of each bit's RF ground, and the five coils that the chip
* places at the core's coil pins

* Coils were retuned on the extracted core together with the bits, with each
* bit's ground estimate in, over the five corners and the five crossings
* (tools/size_bits.py; design notes, "Bits sized again with the ground in").
* Each value below is the coil to place; with the wiring in series it gives
* the total that the cascade was tuned to: 166, 304, 108, 252 and 179 pH.
*
* Magic extracts no inductance, so layout/rovstep_core.py estimates the drawn
* wiring and prints it (build/gds/rovstep_core_wiring.txt). The line is a
* coplanar line on TopMetal2, 5.94 um wide in 3 um slots with grounds on both
* sides: 0.2547 pH/um. Each stub to a coil pin is a straight bar, 9 um by 3 um.
* Each coil takes the line from its pin to the next series switch.
.subckt rovstep rf_in rf_out d0 d1 d2 d3 pd vdd vss ground=1
Xcore rfi rfo l1a l1b l2a l2b l3a l3b gnd0 gnd1 gnd2 gnd3 d0 d1 d2 d3 pd vdd vss rovstep_core
Xground gnd0 gnd1 gnd2 gnd3 vss rf_ground scale={ground}

* wiring: line 13.30 um to the 2 dB bit
Lwire0 w0 rfi 3.4p
Xl0 rf_in w0 coil_q15 l=162.7p

* wiring: line 14.30 um and stub at l1a, stub and line 23.48 um at l1b
Lwire1a l1a w1a 6.8p
Xl1 w1a w1b coil_q15 l=288.1p
Lwire1b w1b l1b 9.1p

* wiring: line 23.48 um and stub at l2a, stub and line 11.24 um at l2b
Lwire2a l2a w2a 9.1p
Xl2 w2a w2b coil_q15 l=92.5p
Lwire2b w2b l2b 6.0p

* wiring: line 11.24 um and stub at l3a, stub and line 12.26 um at l3b
Lwire3a l3a w3a 6.0p
Xl3 w3a w3b coil_q15 l=239.4p
Lwire3b w3b l3b 6.3p

* wiring: line 11.26 um from the 4 dB bit
Lwire4 rfo w4 2.9p
Xl4 w4 rf_out coil_q15 l=176.3p
.ends rovstep

* Each bit's RF ground joins vss through the drawn path from its shunt switch's
* source to the nearest edge where the island meets the chip's ground plane:
* the source columns on Metal1, the stack from the switch's pad up to
* TopMetal2, and the island itself (layout/rovstep_core.py, its printed report).
* Grover's straight bar gives each piece's inductance, the kit's typical
* interconnect file its resistance. scale=0 leaves the grounds ideal; the
* guards keep R and L above zero so the deck still runs.
.subckt rf_ground gnd0 gnd1 gnd2 gnd3 vss scale=1
* gnd0, 0.5 dB bit: 4 x 3 um stack, 15.95 um of island to the south edge
Rground0 gnd0 ground0 {max(scale*1.5648, 1e-6)}
Lground0 ground0 vss {max(scale*7.09p, 1e-18)}
* gnd1, 1 dB bit: 4 x 3 um stack, 3.80 um of island to the south edge
Rground1 gnd1 ground1 {max(scale*1.5153, 1e-6)}
Lground1 ground1 vss {max(scale*3.98p, 1e-18)}
* gnd2, 2 dB bit: 6.28 x 3 um stack, 12.16 um of island to the west edge
Rground2 gnd2 ground2 {max(scale*0.9729, 1e-6)}
Lground2 ground2 vss {max(scale*5.72p, 1e-18)}
* gnd3, 4 dB bit: 11.38 x 3 um stack, 7.57 um of island to the east edge
Rground3 gnd3 ground3 {max(scale*0.5418, 1e-6)}
Lground3 ground3 vss {max(scale*4.02p, 1e-18)}
.ends rf_ground
