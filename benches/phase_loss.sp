rovphase loss by part: the power that each coil, DC return, the 22.5 deg bit's rsil and each bit dissipates at 32 GHz
.include ../cells/rovphase.spice
.include ../cells/coil_q15.spice

* The macro between a 50 ohm source and a 50 ohm load, one ac point per code.
* The line is a chain of stages (a line coil, a bit, the next coil and so on),
* and each stage's loss is 10 log of the power into it over the power out of
* it, so the stages and the input reflection add up to the insertion loss of
* the code exactly. Inside a bit its loss is split over its parts (pair coils,
* DC return, rsil, and the rest: switches, capacitors, wiring) in proportion
* to the power that each dissipates. Every figure is in dB and averaged over
* the 32 codes; a bit's own figure is also given for each of its states, over
* the 16 codes that hold it. Node and branch names follow cells/rovphase.spice and
* cells/rovphase_core.spice, so a change of either needs the same here.
.param code0=0 code1=0 code2=0 code3=0 code4=0

Xdut rf_in rf_out p0 p1 p2 p3 p4 pd vdd 0 rovphase
Vdd vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}

* control pins, held at the code as in the sparams bench
Vcode0 s0 0 pulse({code0*vdd} {vdd-code0*vdd} 1u 50p 50p 1u 2u)
Vcode1 s1 0 pulse({code1*vdd} {vdd-code1*vdd} 1u 50p 50p 1u 2u)
Vcode2 s2 0 pulse({code2*vdd} {vdd-code2*vdd} 1u 50p 50p 1u 2u)
Vcode3 s3 0 pulse({code3*vdd} {vdd-code3*vdd} 1u 50p 50p 1u 2u)
Vcode4 s4 0 pulse({code4*vdd} {vdd-code4*vdd} 1u 50p 50p 1u 2u)
Xbuf0 p0 s0 vbuf 0 sg13g2_buf_1
Xbuf1 p1 s1 vbuf 0 sg13g2_buf_1
Xbuf2 p2 s2 vbuf 0 sg13g2_buf_1
Xbuf3 p3 s3 vbuf 0 sg13g2_buf_1
Xbuf4 p4 s4 vbuf 0 sg13g2_buf_1
Vpd pd 0 0

* source and load; a port source carries its own 50 ohm in ac
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* Replicas of the DC returns and of the rsil, held at 1 mA, give their
* resistance at the corner. The returns are nearly pure resistors at 32 GHz.
Iprobe_long 0 probe_long 1m
Xprobe_long probe_long 0 0 rppd w=0.5u l=3.2u m=1 b=0
Iprobe_short 0 probe_short 1m
Xprobe_short probe_short 0 0 rppd w=0.5u l=3.0u m=1 b=0
Iprobe_rsil 0 probe_rsil 1m
Xprobe_rsil probe_rsil 0 0 rsil w=6e-6 l=12.47e-6 m=1 b=0

.control
* Vectors made after an analysis belong to its plot, so the resistances go
* into shell variables and the sums are made in the const plot.
op
let value = v(probe_long)/1m
set r_long = $&value
let value = v(probe_short)/1m
set r_short = $&value
let value = v(probe_rsil)/1m
set r_rsil = $&value
setplot const

* parts: reflection, six line coils, six pair coils, three returns, rsil,
* and the rest of each bit (11.25, 22.5, 45, 90 and 180 deg)
let share = vector(22)*0
let bit_state0 = vector(5)*0
let bit_state1 = vector(5)*0
let mean_il = 0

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
  ac lin 1 32e9 32e9

  * line coil currents
  let i0 = i(l.xdut.xl0.lcoil)
  let i1 = i(l.xdut.xl1.lcoil)
  let i2 = i(l.xdut.xl2.lcoil)
  let i3 = i(l.xdut.xl3.lcoil)
  let i4 = i(l.xdut.xl4.lcoil)
  let i5 = i(l.xdut.xl5.lcoil)

  * power through each node of the line, 0.5 Re(v conj(i))
  let pin = 0.5*(real(v(rf_in))*real(i0) + imag(v(rf_in))*imag(i0))
  let prfi = 0.5*(real(v(xdut.rfi))*real(i0) + imag(v(xdut.rfi))*imag(i0))
  let pl1a = 0.5*(real(v(xdut.l1a))*real(i1) + imag(v(xdut.l1a))*imag(i1))
  let pl1b = 0.5*(real(v(xdut.l1b))*real(i1) + imag(v(xdut.l1b))*imag(i1))
  let pl2a = 0.5*(real(v(xdut.l2a))*real(i2) + imag(v(xdut.l2a))*imag(i2))
  let pl2b_in = 0.5*(real(v(xdut.l2b))*real(i2) + imag(v(xdut.l2b))*imag(i2))
  let pl2b_out = 0.5*(real(v(xdut.l2b))*real(i3) + imag(v(xdut.l2b))*imag(i3))
  let pl3b = 0.5*(real(v(xdut.l3b))*real(i3) + imag(v(xdut.l3b))*imag(i3))
  let pl4a = 0.5*(real(v(xdut.l4a))*real(i4) + imag(v(xdut.l4a))*imag(i4))
  let pl4b = 0.5*(real(v(xdut.l4b))*real(i4) + imag(v(xdut.l4b))*imag(i4))
  let prfo = 0.5*(real(v(xdut.rfo))*real(i5) + imag(v(xdut.rfo))*imag(i5))
  let pout = mag(v(rf_out))^2/100

  * stage losses in dB; reflection against the available 1/400 W
  let il = -10*log10(pout*400)
  let mean_il = mean_il + il/32
  let refl = -10*log10(pin*400)
  let l0 = 10*log10(pin/prfi)
  let l1 = 10*log10(pl1a/pl1b)
  let l2 = 10*log10(pl2a/pl2b_in)
  let l3 = 10*log10(pl2b_out/pl3b)
  let l4 = 10*log10(pl4a/pl4b)
  let l5 = 10*log10(prfo/pout)
  let b22 = 10*log10(prfi/pl1a)
  let b180 = 10*log10(pl1b/pl2a)
  let b11 = 10*log10(pl2b_in/pl2b_out)
  let b90 = 10*log10(pl3b/pl4a)
  let b45 = 10*log10(pl4b/prfo)

  * power into each part inside the bits
  let i = i(l.xdut.xpairs.xhp4.lcoil)
  let d = v(xdut.xpairs.whp4) - v(xdut.gnd4)
  let hp4 = 0.5*(real(d)*real(i) + imag(d)*imag(i))
  let i = i(l.xdut.xpairs.xlp4.lcoil)
  let d = v(xdut.xpairs.wlpa4) - v(xdut.xpairs.wlpb4)
  let lp4 = 0.5*(real(d)*real(i) + imag(d)*imag(i))
  let i = i(l.xdut.xpairs.xhp3.lcoil)
  let d = v(xdut.xpairs.whp3) - v(xdut.gnd3)
  let hp3 = 0.5*(real(d)*real(i) + imag(d)*imag(i))
  let i = i(l.xdut.xpairs.xlp3.lcoil)
  let d = v(xdut.xpairs.wlpa3) - v(xdut.xpairs.wlpb3)
  let lp3 = 0.5*(real(d)*real(i) + imag(d)*imag(i))
  let i = i(l.xdut.xpairs.xhp2.lcoil)
  let d = v(xdut.xpairs.whp2) - v(xdut.gnd2)
  let hp2 = 0.5*(real(d)*real(i) + imag(d)*imag(i))
  let i = i(l.xdut.xpairs.xlp2.lcoil)
  let d = v(xdut.xpairs.wlpa2) - v(xdut.xpairs.wlpb2)
  let lp2 = 0.5*(real(d)*real(i) + imag(d)*imag(i))
  let ret_rfi = 0.5*mag(v(xdut.rfi))^2/$r_long
  let ret_l1b = 0.5*mag(v(xdut.l1b))^2/$r_long
  let ret_l2b = 0.5*mag(v(xdut.l2b))^2/$r_short
  let d = v(xdut.rfi) - v(xdut.xcore.xbit1.m)
  let rsil = 0.5*mag(d)^2/$r_rsil

  * each bit's loss split over its parts
  let lost22 = prfi - pl1a
  let lost180 = pl1b - pl2a
  let lost11 = pl2b_in - pl2b_out
  let lost90 = pl3b - pl4a
  let lost45 = pl4b - prfo
  let s = vector(22)
  let s[0] = refl
  let s[1] = l0
  let s[2] = l1
  let s[3] = l2
  let s[4] = l3
  let s[5] = l4
  let s[6] = l5
  let s[7] = b180*hp4/lost180
  let s[8] = b180*lp4/lost180
  let s[9] = b90*hp3/lost90
  let s[10] = b90*lp3/lost90
  let s[11] = b45*hp2/lost45
  let s[12] = b45*lp2/lost45
  let s[13] = b22*ret_rfi/lost22
  let s[14] = b180*ret_l1b/lost180
  let s[15] = b11*ret_l2b/lost11
  let s[16] = b22*rsil/lost22
  let s[17] = b11 - s[15]
  let s[18] = b22 - s[13] - s[16]
  let s[19] = b45 - s[11] - s[12]
  let s[20] = b90 - s[9] - s[10]
  let s[21] = b180 - s[7] - s[8] - s[14]
  let share = share + s/32

  let bits = vector(5)
  let bits[0] = b11
  let bits[1] = b22
  let bits[2] = b45
  let bits[3] = b90
  let bits[4] = b180
  let states = vector(5)
  let states[0] = bit0
  let states[1] = bit1
  let states[2] = bit2
  let states[3] = bit3
  let states[4] = bit4
  let bit_state0 = bit_state0 + bits*(1 - states)/16
  let bit_state1 = bit_state1 + bits*states/16
  let code = code + 1
end

let mean_il_db = mean_il
let reflection_db = share[0]
let coil_l0_db = share[1]
let coil_l1_db = share[2]
let coil_l2_db = share[3]
let coil_l3_db = share[4]
let coil_l4_db = share[5]
let coil_l5_db = share[6]
let coil_hp4_db = share[7]
let coil_lp4_db = share[8]
let coil_hp3_db = share[9]
let coil_lp3_db = share[10]
let coil_hp2_db = share[11]
let coil_lp2_db = share[12]
let return_rfi_db = share[13]
let return_l1b_db = share[14]
let return_l2b_db = share[15]
let rsil_22p5deg_db = share[16]
let rest_11p25deg_db = share[17]
let rest_22p5deg_db = share[18]
let rest_45deg_db = share[19]
let rest_90deg_db = share[20]
let rest_180deg_db = share[21]
let bit_11p25deg_state0_db = bit_state0[0]
let bit_11p25deg_state1_db = bit_state1[0]
let bit_22p5deg_state0_db = bit_state0[1]
let bit_22p5deg_state1_db = bit_state1[1]
let bit_45deg_state0_db = bit_state0[2]
let bit_45deg_state1_db = bit_state1[2]
let bit_90deg_state0_db = bit_state0[3]
let bit_90deg_state1_db = bit_state1[3]
let bit_180deg_state0_db = bit_state0[4]
let bit_180deg_state1_db = bit_state1[4]
let sum_check_db = mean(share)*22
print mean_il_db sum_check_db reflection_db
print coil_l0_db coil_l1_db coil_l2_db coil_l3_db coil_l4_db coil_l5_db
print coil_hp4_db coil_lp4_db coil_hp3_db coil_lp3_db coil_hp2_db coil_lp2_db
print return_rfi_db return_l1b_db return_l2b_db rsil_22p5deg_db
print rest_11p25deg_db rest_22p5deg_db rest_45deg_db rest_90deg_db rest_180deg_db
print bit_11p25deg_state0_db bit_11p25deg_state1_db bit_22p5deg_state0_db bit_22p5deg_state1_db
print bit_45deg_state0_db bit_45deg_state1_db bit_90deg_state0_db bit_90deg_state1_db
print bit_180deg_state0_db bit_180deg_state1_db
.endc
.end
