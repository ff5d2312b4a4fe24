* rovstep macro as it is instantiated: the core and its five coils

* Coils were sized by cascading the real bits over tt, ss_hot, ff_cold and
* ss_cold (bit node capacitances 89, 88, 55 and 100 fF in cascade order).
.subckt rovstep rf_in rf_out d0 d1 d2 d3 pd vdd vss
Xcore rfi rfo l1a l1b l2a l2b l3a l3b d0 d1 d2 d3 pd vdd vss rovstep_core
Xl0 rf_in rfi coil_q15 l=190p
Xl1 l1a l1b coil_q15 l=285p
Xl2 l2a l2b coil_q15 l=260p
Xl3 l3a l3b coil_q15 l=260p
Xl4 rfo rf_out coil_q15 l=200p
.ends rovstep
