rovstep bits alone: step and phase of each bit in its own section
.include ../build/netlists/bit_2db.spice
.include ../build/netlists/bit_1db.spice
.include ../build/netlists/bit_0p5db.spice
.include ../build/netlists/bit_4db.spice
.include ../build/netlists/driver_slice.spice
.include ../cells/coil_q15.spice
.include ../cells/rovstep.spice

* Each bit sits between 50 ohm ports with the coil halves it sees in the
* cascade (the whole end coil where it is at an end, wiring inductance
* included) and with the wiring capacitance that Magic extracted on the drawn
* core: each RF node to everything but the other port, and the two ports to
* each other across the series switch. The sp analysis runs once per state, since ngspice
* slows steeply with the number of ports.

.param attenuate=0

Vdd vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}

* each bit's RF ground through the estimate of its drawn path, as in the macro
Xground gnd_0p5db gnd_1db gnd_2db gnd_4db 0 rf_ground

* control, through a buffer and the real slices
Vcontrol scontrol 0 pulse({attenuate*vdd} {vdd-attenuate*vdd} 1u 50p 50p 1u 2u)
Xbuffer control scontrol vbuf 0 sg13g2_buf_1

* bit_2db
Xcoil_2db_left p1_2db in_2db coil_q15 l=172p
Xwire_2db_in in_2db 0 cparasitic c=12.9f
Xwire_2db_across in_2db out_2db cparasitic c=16.7f
Xbit_2db in_2db out_2db ser_2db shu_2db gnd_2db 0 bit_2db
Xwire_2db_out out_2db 0 cparasitic c=13.5f
Xcoil_2db_right out_2db p2_2db coil_q15 l=157.5p
Xslice_2db control 0 ser_2db shu_2db vdd 0 driver_slice
Vport1 p1_2db 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2_2db 0 dc 0 ac 1 portnum 2 z0 50

* bit_1db
Xcoil_1db_left p3_1db in_1db coil_q15 l=157.5p
Xwire_1db_in in_1db 0 cparasitic c=19.1f
Xwire_1db_across in_1db out_1db cparasitic c=29.7f
Xbit_1db in_1db out_1db ser_1db shu_1db gnd_1db 0 bit_1db
Xwire_1db_out out_1db 0 cparasitic c=21.0f
Xcoil_1db_right out_1db p4_1db coil_q15 l=91.5p
Xslice_1db control 0 ser_1db shu_1db vdd 0 driver_slice
Vport3 p3_1db 0 dc 0 ac 1 portnum 3 z0 50
Vport4 p4_1db 0 dc 0 ac 1 portnum 4 z0 50

* bit_0p5db
Xcoil_0p5db_left p5_0p5db in_0p5db coil_q15 l=91.5p
Xwire_0p5db_in in_0p5db 0 cparasitic c=10.1f
Xwire_0p5db_across in_0p5db out_0p5db cparasitic c=12.4f
Xbit_0p5db in_0p5db out_0p5db ser_0p5db shu_0p5db gnd_0p5db 0 bit_0p5db
Xwire_0p5db_out out_0p5db 0 cparasitic c=11.4f
Xcoil_0p5db_right out_0p5db p6_0p5db coil_q15 l=112p
Xslice_0p5db control 0 ser_0p5db shu_0p5db vdd 0 driver_slice
Vport5 p5_0p5db 0 dc 0 ac 1 portnum 5 z0 50
Vport6 p6_0p5db 0 dc 0 ac 1 portnum 6 z0 50

* bit_4db
Xcoil_4db_left p7_4db in_4db coil_q15 l=112p
Xwire_4db_in in_4db 0 cparasitic c=10.7f
Xwire_4db_across in_4db out_4db cparasitic c=13.9f
Xbit_4db in_4db out_4db ser_4db shu_4db gnd_4db 0 bit_4db
Xwire_4db_out out_4db 0 cparasitic c=14.1f
Xcoil_4db_right out_4db p8_4db coil_q15 l=184p
Xslice_4db control 0 ser_4db shu_4db vdd 0 driver_slice
Vport7 p7_4db 0 dc 0 ac 1 portnum 7 z0 50
Vport8 p8_4db 0 dc 0 ac 1 portnum 8 z0 50

.control
* reference state
sp lin 21 31e9 33e9
let ref_2db = S_2_1
let ref_1db = S_4_3
let ref_0p5db = S_6_5
let ref_4db = S_8_7

* attenuating
alterparam attenuate = 1
reset
sp lin 21 31e9 33e9

let step = db(sp1.ref_2db) - db(S_2_1)
let phase = 180/pi*cph(S_2_1/sp1.ref_2db)
let step_2db_31ghz = step[0]
let step_2db_32ghz = step[10]
let step_2db_33ghz = step[20]
let phase_2db_31ghz = phase[0]
let phase_2db_32ghz = phase[10]
let phase_2db_33ghz = phase[20]
let il_2db_32ghz = -db(sp1.ref_2db[10])
print step_2db_31ghz step_2db_32ghz step_2db_33ghz
print phase_2db_31ghz phase_2db_32ghz phase_2db_33ghz
print il_2db_32ghz

let step = db(sp1.ref_1db) - db(S_4_3)
let phase = 180/pi*cph(S_4_3/sp1.ref_1db)
let step_1db_31ghz = step[0]
let step_1db_32ghz = step[10]
let step_1db_33ghz = step[20]
let phase_1db_31ghz = phase[0]
let phase_1db_32ghz = phase[10]
let phase_1db_33ghz = phase[20]
let il_1db_32ghz = -db(sp1.ref_1db[10])
print step_1db_31ghz step_1db_32ghz step_1db_33ghz
print phase_1db_31ghz phase_1db_32ghz phase_1db_33ghz
print il_1db_32ghz

let step = db(sp1.ref_0p5db) - db(S_6_5)
let phase = 180/pi*cph(S_6_5/sp1.ref_0p5db)
let step_0p5db_31ghz = step[0]
let step_0p5db_32ghz = step[10]
let step_0p5db_33ghz = step[20]
let phase_0p5db_31ghz = phase[0]
let phase_0p5db_32ghz = phase[10]
let phase_0p5db_33ghz = phase[20]
let il_0p5db_32ghz = -db(sp1.ref_0p5db[10])
print step_0p5db_31ghz step_0p5db_32ghz step_0p5db_33ghz
print phase_0p5db_31ghz phase_0p5db_32ghz phase_0p5db_33ghz
print il_0p5db_32ghz

let step = db(sp1.ref_4db) - db(S_8_7)
let phase = 180/pi*cph(S_8_7/sp1.ref_4db)
let step_4db_31ghz = step[0]
let step_4db_32ghz = step[10]
let step_4db_33ghz = step[20]
let phase_4db_31ghz = phase[0]
let phase_4db_32ghz = phase[10]
let phase_4db_33ghz = phase[20]
let il_4db_32ghz = -db(sp1.ref_4db[10])
print step_4db_31ghz step_4db_32ghz step_4db_33ghz
print phase_4db_31ghz phase_4db_32ghz phase_4db_33ghz
print il_4db_32ghz
.endc
.end
