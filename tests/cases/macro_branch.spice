* Test input: a macro whose coil l1 has a stray inductor to vss at its midpoint, which the model must refuse
.subckt rovstep rf_in rf_out d0 d1 d2 d3 pd vdd vss
Xcore rfi rfo l1a l1b l2a l2b l3a l3b d0 d1 d2 d3 pd vdd vss rovstep_core
Xl0 rf_in rfi coil_q15 l=100p
Xl1a l1a mid coil_q15 l=100p
Xl1b mid l1b coil_q15 l=100p
Lstray mid vss 1n
Xl2 l2a l2b coil_q15 l=150p
Xl3 l3a l3b coil_q15 l=250p
Xl4 rfo rf_out coil_q15 l=120p
.ends rovstep
