rovphase bits alone: each bit's phase step, amplitude difference and match between 50 ohm ports
.include ../build/netlists/bit_11p25deg.spice
.include ../build/netlists/bit_22p5deg.spice
.include ../build/netlists/bit_45deg.spice
.include ../build/netlists/bit_90deg.spice
.include ../build/netlists/bit_180deg.spice
.include ../build/netlists/driver_slice.spice
.include ../cells/coil_q15.spice
.include ../cells/rovphase.spice

* Each bit sits between its own 50 ohm ports with its own coils. The 11.25 deg
* bit is seen by one port at its node, and the control block places that
* node's admittance y between two 50 ohm ports (S21 = 2 / (2 + y Z0)): a tenth
* port made the sp run take more than ten minutes. In the macro it sits on l2b,
* where the line coils and its neighbours' ports set its step (sparams,
* step_code1_deg). The other bits take a series
* coil at each port, standing for the interstage coils that the cascade puts
* there: each carries about 0.1 pF of switch capacitance at its ports in both
* states and cannot be matched without them. Each bit's RF ground takes the
* macro's estimate (rf_ground_phase). The sp analysis runs once per state.
*
* The 11.25 deg and 180 deg bits are sized in the macro's ladder, not here. The
* reactance of the node between l2 and l3 balances the 11.25 deg bit's
* amplitude step, and the line coils on either side of the 180 deg bit flatten
* its step over the band, so for those two figures sparams (amp_diff_code1_db,
* and the Touchstone files for code 16) is the reference.
.param switched=0

Vdd vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}

* each bit's RF ground, and the pairs' own coils with their wiring, as in the macro
Xground ground0 ground1 ground2 ground3 ground4 0 rf_ground_phase
Xpairs hp_45deg lpa_45deg lpb_45deg hp_90deg lpa_90deg lpb_90deg hp_180deg lpa_180deg lpb_180deg
+ ground2 ground3 ground4 pair_coils

* control, through a buffer and the real slices
Vcontrol scontrol 0 pulse({switched*vdd} {vdd-switched*vdd} 1u 50p 50p 1u 2u)
Xbuffer control scontrol vbuf 0 sg13g2_buf_1

* bit_11p25deg
Xbit_11p25deg p1 shu_11p25deg ground0 0 bit_11p25deg
Xslice_11p25deg control 0 ser_11p25deg shu_11p25deg vdd 0 driver_slice
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50

* bit_22p5deg
Xport_22p5deg_in p3 in_22p5deg coil_q15 l=160p
Xbit_22p5deg in_22p5deg out_22p5deg shu_22p5deg ground1 0 bit_22p5deg
Xport_22p5deg_out out_22p5deg p4 coil_q15 l=160p
Xslice_22p5deg control 0 ser_22p5deg shu_22p5deg vdd 0 driver_slice
Vport2 p3 0 dc 0 ac 1 portnum 2 z0 50
Vport3 p4 0 dc 0 ac 1 portnum 3 z0 50

* bit_45deg
Xport_45deg_in p5 in_45deg coil_q15 l=214p
Xbit_45deg in_45deg out_45deg hp_45deg lpa_45deg lpb_45deg ser_45deg shu_45deg ground2 0 bit_45deg
Xport_45deg_out out_45deg p6 coil_q15 l=214p
Xslice_45deg control 0 ser_45deg shu_45deg vdd 0 driver_slice
Vport4 p5 0 dc 0 ac 1 portnum 4 z0 50
Vport5 p6 0 dc 0 ac 1 portnum 5 z0 50

* bit_90deg
Xport_90deg_in p7 in_90deg coil_q15 l=140p
Xbit_90deg in_90deg out_90deg hp_90deg lpa_90deg lpb_90deg ser_90deg shu_90deg ground3 0 bit_90deg
Xport_90deg_out out_90deg p8 coil_q15 l=140p
Xslice_90deg control 0 ser_90deg shu_90deg vdd 0 driver_slice
Vport6 p7 0 dc 0 ac 1 portnum 6 z0 50
Vport7 p8 0 dc 0 ac 1 portnum 7 z0 50

* bit_180deg, between bare ports; in the macro l1 and l2 take up the capacitance of its wider switches
Xbit_180deg p9 p10 hp_180deg lpa_180deg lpb_180deg ser_180deg shu_180deg ground4 0 bit_180deg
Xslice_180deg control 0 ser_180deg shu_180deg vdd 0 driver_slice
Vport8 p9 0 dc 0 ac 1 portnum 8 z0 50
Vport9 p10 0 dc 0 ac 1 portnum 9 z0 50

.control
* reference state
sp lin 21 31e9 33e9
* 11.25 deg bit: its node's admittance between two 50 ohm ports
let yz = (1 - S_1_1)/(1 + S_1_1)
let ref_11p25deg = 2/(2 + yz)
let ref_11p25deg_in = -yz/(2 + yz)
let ref_11p25deg_out = ref_11p25deg_in
let ref_22p5deg = S_3_2
let ref_22p5deg_in = S_2_2
let ref_22p5deg_out = S_3_3
let ref_45deg = S_5_4
let ref_45deg_in = S_4_4
let ref_45deg_out = S_5_5
let ref_90deg = S_7_6
let ref_90deg_in = S_6_6
let ref_90deg_out = S_7_7
let ref_180deg = S_9_8
let ref_180deg_in = S_8_8
let ref_180deg_out = S_9_9

* switched
alterparam switched = 1
reset
sp lin 21 31e9 33e9

* 11.25 deg bit: its node's admittance between two 50 ohm ports
let yz = (1 - S_1_1)/(1 + S_1_1)
let through = 2/(2 + yz)
let match_in = -yz/(2 + yz)
let match_out = match_in
let step = 180/pi*ph(through/sp1.ref_11p25deg)
let error = 180/pi*ph(through/sp1.ref_11p25deg*(cos(pi*11.25/180) + j(sin(pi*11.25/180))))
let amp = db(through) - db(sp1.ref_11p25deg)
let il = -(db(through) + db(sp1.ref_11p25deg))/2
let worst_in = (db(match_in) + db(sp1.ref_11p25deg_in) + abs(db(match_in) - db(sp1.ref_11p25deg_in)))/2
let worst_out = (db(match_out) + db(sp1.ref_11p25deg_out) + abs(db(match_out) - db(sp1.ref_11p25deg_out)))/2
let rl = -(worst_in + worst_out + abs(worst_in - worst_out))/2
let error_11p25deg_31ghz = error[0]
let error_11p25deg_32ghz = error[10]
let error_11p25deg_33ghz = error[20]
let amp_11p25deg_31ghz = amp[0]
let amp_11p25deg_32ghz = amp[10]
let amp_11p25deg_33ghz = amp[20]
let il_11p25deg_32ghz = il[10]
let rl_11p25deg_min = vecmin(rl)
print error_11p25deg_31ghz error_11p25deg_32ghz error_11p25deg_33ghz
print amp_11p25deg_31ghz amp_11p25deg_32ghz amp_11p25deg_33ghz
print il_11p25deg_32ghz rl_11p25deg_min

* 22.5deg
let step = 180/pi*ph(S_3_2/sp1.ref_22p5deg)
let error = 180/pi*ph(S_3_2/sp1.ref_22p5deg*(cos(pi*22.5/180) + j(sin(pi*22.5/180))))
let amp = db(S_3_2) - db(sp1.ref_22p5deg)
let il = -(db(S_3_2) + db(sp1.ref_22p5deg))/2
let worst_in = (db(S_2_2) + db(sp1.ref_22p5deg_in) + abs(db(S_2_2) - db(sp1.ref_22p5deg_in)))/2
let worst_out = (db(S_3_3) + db(sp1.ref_22p5deg_out) + abs(db(S_3_3) - db(sp1.ref_22p5deg_out)))/2
let rl = -(worst_in + worst_out + abs(worst_in - worst_out))/2
let error_22p5deg_31ghz = error[0]
let error_22p5deg_32ghz = error[10]
let error_22p5deg_33ghz = error[20]
let amp_22p5deg_31ghz = amp[0]
let amp_22p5deg_32ghz = amp[10]
let amp_22p5deg_33ghz = amp[20]
let il_22p5deg_32ghz = il[10]
let rl_22p5deg_min = vecmin(rl)
print error_22p5deg_31ghz error_22p5deg_32ghz error_22p5deg_33ghz
print amp_22p5deg_31ghz amp_22p5deg_32ghz amp_22p5deg_33ghz
print il_22p5deg_32ghz rl_22p5deg_min

* 45deg
let step = 180/pi*ph(S_5_4/sp1.ref_45deg)
let error = 180/pi*ph(S_5_4/sp1.ref_45deg*(cos(pi*45/180) + j(sin(pi*45/180))))
let amp = db(S_5_4) - db(sp1.ref_45deg)
let il = -(db(S_5_4) + db(sp1.ref_45deg))/2
let worst_in = (db(S_4_4) + db(sp1.ref_45deg_in) + abs(db(S_4_4) - db(sp1.ref_45deg_in)))/2
let worst_out = (db(S_5_5) + db(sp1.ref_45deg_out) + abs(db(S_5_5) - db(sp1.ref_45deg_out)))/2
let rl = -(worst_in + worst_out + abs(worst_in - worst_out))/2
let error_45deg_31ghz = error[0]
let error_45deg_32ghz = error[10]
let error_45deg_33ghz = error[20]
let amp_45deg_31ghz = amp[0]
let amp_45deg_32ghz = amp[10]
let amp_45deg_33ghz = amp[20]
let il_45deg_32ghz = il[10]
let rl_45deg_min = vecmin(rl)
print error_45deg_31ghz error_45deg_32ghz error_45deg_33ghz
print amp_45deg_31ghz amp_45deg_32ghz amp_45deg_33ghz
print il_45deg_32ghz rl_45deg_min

* 90deg
let step = 180/pi*ph(S_7_6/sp1.ref_90deg)
let error = 180/pi*ph(S_7_6/sp1.ref_90deg*(cos(pi*90/180) + j(sin(pi*90/180))))
let amp = db(S_7_6) - db(sp1.ref_90deg)
let il = -(db(S_7_6) + db(sp1.ref_90deg))/2
let worst_in = (db(S_6_6) + db(sp1.ref_90deg_in) + abs(db(S_6_6) - db(sp1.ref_90deg_in)))/2
let worst_out = (db(S_7_7) + db(sp1.ref_90deg_out) + abs(db(S_7_7) - db(sp1.ref_90deg_out)))/2
let rl = -(worst_in + worst_out + abs(worst_in - worst_out))/2
let error_90deg_31ghz = error[0]
let error_90deg_32ghz = error[10]
let error_90deg_33ghz = error[20]
let amp_90deg_31ghz = amp[0]
let amp_90deg_32ghz = amp[10]
let amp_90deg_33ghz = amp[20]
let il_90deg_32ghz = il[10]
let rl_90deg_min = vecmin(rl)
print error_90deg_31ghz error_90deg_32ghz error_90deg_33ghz
print amp_90deg_31ghz amp_90deg_32ghz amp_90deg_33ghz
print il_90deg_32ghz rl_90deg_min

* 180deg
let step = 180/pi*ph(S_9_8/sp1.ref_180deg)
let error = 180/pi*ph(S_9_8/sp1.ref_180deg*(cos(pi*180/180) + j(sin(pi*180/180))))
let amp = db(S_9_8) - db(sp1.ref_180deg)
let il = -(db(S_9_8) + db(sp1.ref_180deg))/2
let worst_in = (db(S_8_8) + db(sp1.ref_180deg_in) + abs(db(S_8_8) - db(sp1.ref_180deg_in)))/2
let worst_out = (db(S_9_9) + db(sp1.ref_180deg_out) + abs(db(S_9_9) - db(sp1.ref_180deg_out)))/2
let rl = -(worst_in + worst_out + abs(worst_in - worst_out))/2
let error_180deg_31ghz = error[0]
let error_180deg_32ghz = error[10]
let error_180deg_33ghz = error[20]
let amp_180deg_31ghz = amp[0]
let amp_180deg_32ghz = amp[10]
let amp_180deg_33ghz = amp[20]
let il_180deg_32ghz = il[10]
let rl_180deg_min = vecmin(rl)
print error_180deg_31ghz error_180deg_32ghz error_180deg_33ghz
print amp_180deg_31ghz amp_180deg_32ghz amp_180deg_33ghz
print il_180deg_32ghz rl_180deg_min
.endc
.end
