* rovstep macro as it is instantiated: the core, the inductance of its drawn RF
* wiring, and the five coils that the chip places at the core's coil pins

* Coils were retuned on the extracted core together with the bits, over the five
* corners and the five crossings (design notes, "Bits rebalanced on the drawn
* core"). Each value below is the coil to place; with the wiring in series it
* gives the total that the cascade was tuned to: 172, 315, 183, 224 and 184 pH.
*
* Magic extracts no inductance, so the drawn TopMetal2 line and its stubs to the
* coil pins are estimated from their length: 0.45 pH/um for the 5.94 um line and
* 0.55 pH/um for the 3 um stubs, microstrip 9.8 um over Metal1 (Hammerstad's
* formulas, eps_r 4.1). Each coil takes the line from its pin to the next series
* switch; lengths are those printed by layout/rovstep_core.py.
.subckt rovstep rf_in rf_out d0 d1 d2 d3 pd vdd vss
Xcore rfi rfo l1a l1b l2a l2b l3a l3b d0 d1 d2 d3 pd vdd vss rovstep_core

* wiring: line 20.4 um to the 2 dB bit
Lwire0 w0 rfi 9.2p
Xl0 rf_in w0 coil_q15 l=163p

* wiring: line 12.5 um and stub 5.75 um at l1a, stub 5.75 um and line 21.7 um at l1b
Lwire1a l1a w1a 8.8p
Xl1 w1a w1b coil_q15 l=293p
Lwire1b w1b l1b 13.0p

* wiring: line 21.7 um and stub at l2a, stub and line 9.5 um at l2b
Lwire2a l2a w2a 13.0p
Xl2 w2a w2b coil_q15 l=162p
Lwire2b w2b l2b 7.5p

* wiring: line 9.5 um and stub at l3a, stub and line 10.5 um at l3b
Lwire3a l3a w3a 7.5p
Xl3 w3a w3b coil_q15 l=208p
Lwire3b w3b l3b 7.9p

* wiring: line 29.3 um from the 4 dB bit
Lwire4 rfo w4 13.2p
Xl4 w4 rf_out coil_q15 l=170p
.ends rovstep
