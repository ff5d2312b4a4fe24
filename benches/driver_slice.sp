driver_slice driving the gate networks of the 4 dB and 1 dB bits
.include ../build/netlists/driver_slice.spice
.include ../build/netlists/bit_4db.spice
.include ../build/netlists/bit_1db.spice

vsupply vdd 0 {vdd}
vbuffers vdd_buf 0 {vdd}

* inputs through the kit's buffer: d attenuates at 10 ns and releases at 30 ns, pd from 50 to 70 ns
vd d_in 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0)
vpd pd_in 0 pwl(0 0 50n 0 50.05n {vdd} 70n {vdd} 70.05n 0)
xbufd d d_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

* One slice per bit, the bits' RF ports held at DC through 50 ohm. The 4 dB bit's shunt gate is
* the slowest to turn on, the 1 dB bit's series gate the slowest to turn back on.
xslice4 d pd ser4 shu4 vdd 0 driver_slice
xbit4 a4 b4 ser4 shu4 0 bit_4db
xslice1 d pd ser1 shu1 vdd 0 driver_slice
xbit1 a1 b1 ser1 shu1 0 bit_1db
ra4 a4 0 50
rb4 b4 0 50
ra1 a1 0 50
rb1 b1 0 50

.tran 2p 90n

* gate timing from the buffer input, at half swing
.meas tran attenuate trig v(d_in) val='vdd/2' rise=1 targ v(xbit4.gp) val='vdd/2' rise=1
.meas tran release trig v(d_in) val='vdd/2' fall=1 targ v(xbit1.gs) val='vdd/2' rise=1
.meas tran wake trig v(pd_in) val='vdd/2' fall=1 td=60n targ v(xbit1.gs) val='vdd/2' rise=1 td=60n
.meas tran attenuate_ns param='attenuate*1e9'
.meas tran release_ns param='release*1e9'
.meas tran wake_ns param='wake*1e9'
.meas tran release_margin_ns param='(release-attenuate)*1e9'

* edges inside the slice and at its ser output, 10 to 90 percent
.meas tran y_rise trig v(xslice1.y) val='0.1*vdd' rise=1 targ v(xslice1.y) val='0.9*vdd' rise=1
.meas tran ser_fall trig v(ser1) val='0.9*vdd' fall=1 targ v(ser1) val='0.1*vdd' fall=1
.meas tran y_rise_ps param='y_rise*1e12'
.meas tran ser_fall_ps param='ser_fall*1e12'

* supply current of the two slices over the last 5 ns of each held state
.meas tran iatt avg i(vsupply) from=25n to=30n
.meas tran iref avg i(vsupply) from=45n to=50n
.meas tran ipd avg i(vsupply) from=65n to=70n
.meas tran idd_att_na param='-iatt*1e9'
.meas tran idd_ref_na param='-iref*1e9'
.meas tran idd_pd_na param='-ipd*1e9'

.end
