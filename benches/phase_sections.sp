rovphase sections: each bit of the core between its coil pins, in both states
.include ../cells/rovphase.spice
.include ../cells/coil_q15.spice

* The core with a 50 ohm port at every line coil pin, the pairs' own coils and
* the RF ground estimates in, as in the macro. No line coil joins two pins, so
* each bit is a section of its own: rfi to l1a (22.5 deg), l1b to l2a (180),
* l2b alone (11.25, a shunt), l3b to l4a (90) and l4b to rfo (45). Every bit
* switches at once, and the two states are two sp runs.
.param switched=0

Xcore rfi rfo l1a l1b l2a l2b l3b l4a l4b hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4
+ gnd0 gnd1 gnd2 gnd3 gnd4 p p p p p 0 vdd 0 rovphase_core
Xground gnd0 gnd1 gnd2 gnd3 gnd4 0 rf_ground_phase
Xpairs hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4 gnd2 gnd3 gnd4 pair_coils
Vdd vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}

* control, through a buffer
Vcontrol s 0 pulse({switched*vdd} {vdd-switched*vdd} 1u 50p 50p 1u 2u)
Xbuf p s vbuf 0 sg13g2_buf_1

* 50 ohm ports
Vport1 rfi 0 dc 0 ac 1 portnum 1 z0 50
Vport2 l1a 0 dc 0 ac 1 portnum 2 z0 50
Vport3 l1b 0 dc 0 ac 1 portnum 3 z0 50
Vport4 l2a 0 dc 0 ac 1 portnum 4 z0 50
Vport5 l2b 0 dc 0 ac 1 portnum 5 z0 50
Vport6 l3b 0 dc 0 ac 1 portnum 6 z0 50
Vport7 l4a 0 dc 0 ac 1 portnum 7 z0 50
Vport8 l4b 0 dc 0 ac 1 portnum 8 z0 50
Vport9 rfo 0 dc 0 ac 1 portnum 9 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 21 31e9 33e9
wrdata sections_0.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4 S_5_5 S_6_6 S_7_6 S_6_7 S_7_7 S_8_8 S_9_8 S_8_9 S_9_9
alterparam switched = 1
reset
sp lin 21 31e9 33e9
wrdata sections_1.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4 S_5_5 S_6_6 S_7_6 S_6_7 S_7_7 S_8_8 S_9_8 S_8_9 S_9_9
.endc
.end
