rovstep core sections: 50 ohm ports on the eight RF nodes, reference and full attenuation
.include ../cells/rovstep.spice

.param state=0

Xdut rfi rfo l1a l1b l2a l2b l3a l3b gnd0 gnd1 gnd2 gnd3 d0 d1 d2 d3 pd vdd 0 rovstep_core
Xground gnd0 gnd1 gnd2 gnd3 0 rf_ground
Vdd vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}

* control pins
* One run per state: every bit low (reference), then every bit high. Each
* section then holds its own bit in that state.
Vcode s 0 {state*vdd}
Vpd spd 0 0
Xbuf0 d0 s vbuf 0 sg13g2_buf_1
Xbuf1 d1 s vbuf 0 sg13g2_buf_1
Xbuf2 d2 s vbuf 0 sg13g2_buf_1
Xbuf3 d3 s vbuf 0 sg13g2_buf_1
Xbufpd pd spd vbuf 0 sg13g2_buf_1

* 50 ohm ports, numbered along the line
Vport1 rfi 0 dc 0 ac 1 portnum 1 z0 50
Vport2 l1a 0 dc 0 ac 1 portnum 2 z0 50
Vport3 l1b 0 dc 0 ac 1 portnum 3 z0 50
Vport4 l2a 0 dc 0 ac 1 portnum 4 z0 50
Vport5 l2b 0 dc 0 ac 1 portnum 5 z0 50
Vport6 l3a 0 dc 0 ac 1 portnum 6 z0 50
Vport7 l3b 0 dc 0 ac 1 portnum 7 z0 50
Vport8 rfo 0 dc 0 ac 1 portnum 8 z0 50

.control
set wr_singlescale
set wr_vecnames
let state = 0
while state < 2
  alterparam state = $&state
  reset
  sp lin 21 31e9 33e9
  set file = sections_{$&state}.txt
  wrdata $file S_1_1 S_2_1 S_3_1 S_4_1 S_5_1 S_6_1 S_7_1 S_8_1 S_1_2 S_2_2 S_3_2 S_4_2 S_5_2 S_6_2 S_7_2 S_8_2 S_1_3 S_2_3 S_3_3 S_4_3 S_5_3 S_6_3 S_7_3 S_8_3 S_1_4 S_2_4 S_3_4 S_4_4 S_5_4 S_6_4 S_7_4 S_8_4 S_1_5 S_2_5 S_3_5 S_4_5 S_5_5 S_6_5 S_7_5 S_8_5 S_1_6 S_2_6 S_3_6 S_4_6 S_5_6 S_6_6 S_7_6 S_8_6 S_1_7 S_2_7 S_3_7 S_4_7 S_5_7 S_6_7 S_7_7 S_8_7 S_1_8 S_2_8 S_3_8 S_4_8 S_5_8 S_6_8 S_7_8 S_8_8
  let state = state + 1
end
.endc
.end
