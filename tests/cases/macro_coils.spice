* Test input: a macro with known coils and wiring for the cascade model's netlist reader
.subckt rovstep rf_in rf_out d0 d1 d2 d3 pd vdd vss ground=1
Xcore rfi rfo l1a l1b l2a l2b l3a l3b gnd0 gnd1 gnd2 gnd3 d0 d1 d2 d3 pd vdd vss rovstep_core
Xground gnd0 gnd1 gnd2 gnd3 vss rf_ground scale={ground}
Lwire0 w0 rfi 10p
Xl0 rf_in w0 coil_q15 l=100p
Xl1 l1a l1b coil_q15 l=0.2n
Lwire2a l2a w2 5e-12
Xl2 w2 l2b coil_q15
+ l=150p
Xl3 l3b l3a coil_q15 l=250p
Xl4 rfo rf_out coil_q15 l=120p
.ends rovstep
