rovstep core DC return of the RF line, reference state

.include ../cells/coil_q15.spice

* The bits' RF grounds are tied straight to vss; their estimated paths, an ohm or
* two each, change nothing at DC.
xcore rfi rfo l1a l1b l2a l2b l3a l3b 0 0 0 0 d0 d1 d2 d3 pd vdd 0 rovstep_core
vdd vdd 0 {vdd}

* inner coils, so the eight RF nodes form one DC net as on the chip
xl1 l1a l1b coil_q15 l=293p
xl2 l2a l2b coil_q15 l=162p
xl3 l3a l3b coil_q15 l=208p

* code 0, where every shunt switch is off and only the bias resistors return the line
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vpd pd 0 0

* 10 mV keeps the switch junctions far from forward bias
vtest rfi 0 10m
.op

.control
run
let dc_return_ohm = -10m/i(vtest)
print dc_return_ohm
.endc
.end
