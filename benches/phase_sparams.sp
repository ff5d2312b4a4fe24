rovphase S-parameters of the 32 codes, 31 to 33 GHz
.include ../cells/rovphase.spice
.include ../cells/coil_q15.spice

* ground scales each bit's RF ground estimate, coils every coil (make phase-coils)
.param code0=0 code1=0 code2=0 code3=0 code4=0 ground=1 coils=1

Xdut rf_in rf_out p0 p1 p2 p3 p4 pd vdd 0 rovphase ground={ground} coils={coils}
Vdd vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}

* control pins
* Each source starts at its code bit, which is the level sp sees; the edges at
* 1 us are never reached.
Vcode0 s0 0 pulse({code0*vdd} {vdd-code0*vdd} 1u 50p 50p 1u 2u)
Vcode1 s1 0 pulse({code1*vdd} {vdd-code1*vdd} 1u 50p 50p 1u 2u)
Vcode2 s2 0 pulse({code2*vdd} {vdd-code2*vdd} 1u 50p 50p 1u 2u)
Vcode3 s3 0 pulse({code3*vdd} {vdd-code3*vdd} 1u 50p 50p 1u 2u)
Vcode4 s4 0 pulse({code4*vdd} {vdd-code4*vdd} 1u 50p 50p 1u 2u)
Vpd spd 0 pulse(0 {vdd} 1u 50p 50p 1u 2u)
Xbuf0 p0 s0 vbuf 0 sg13g2_buf_1
Xbuf1 p1 s1 vbuf 0 sg13g2_buf_1
Xbuf2 p2 s2 vbuf 0 sg13g2_buf_1
Xbuf3 p3 s3 vbuf 0 sg13g2_buf_1
Xbuf4 p4 s4 vbuf 0 sg13g2_buf_1
Xbufpd pd spd vbuf 0 sg13g2_buf_1

* 50 ohm ports
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
let Rbase = 50
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam code3 = $&bit3
  alterparam code4 = $&bit4
  reset
  sp lin 21 31e9 33e9
  if code < 10
    set file = code_0{$&code}.s2p
  else
    set file = code_{$&code}.s2p
  end
  wrs2p $file
  let code = code + 1
end
.endc
.end
