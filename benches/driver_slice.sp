driver_slice with its switch gate loads
.include ../build/netlists/driver_slice.spice

vsupply vdd 0 {vdd}

* inputs, through about the output resistance of a kit buf_1
vd d_source 0 pulse(0 {vdd} 30n 50p 50p 30n 200n)
vpd pd_source 0 pulse(0 {vdd} 90n 50p 50p 30n 200n)
rd d_source d 1k
rpd pd_source pd 1k

xslice d pd ser shu vdd 0 driver_slice

* gate lines
* The loads are ideal on purpose, so that the figures move with the driver alone over corners.
rser ser ser_gate 3k
cser ser_gate 0 0.2p
rshu shu shu_gate 10k
cshu shu_gate 0 25f

.tran 2p 150n

* gate edges, 10 to 90 percent
.meas tran ser_fall trig v(ser_gate) val='0.9*vdd' fall=1 td=29n targ v(ser_gate) val='0.1*vdd' fall=1 td=29n
.meas tran ser_rise trig v(ser_gate) val='0.1*vdd' rise=1 td=59n targ v(ser_gate) val='0.9*vdd' rise=1 td=59n
.meas tran ser_wake trig v(ser_gate) val='0.1*vdd' rise=1 td=119n targ v(ser_gate) val='0.9*vdd' rise=1 td=119n
.meas tran shu_rise trig v(shu_gate) val='0.1*vdd' rise=1 td=29n targ v(shu_gate) val='0.9*vdd' rise=1 td=29n
.meas tran shu_fall trig v(shu_gate) val='0.9*vdd' fall=1 td=59n targ v(shu_gate) val='0.1*vdd' fall=1 td=59n
.meas tran ser_fall_ns param='ser_fall*1e9'
.meas tran ser_rise_ns param='ser_rise*1e9'
.meas tran ser_wake_ns param='ser_wake*1e9'
.meas tran shu_rise_ns param='shu_rise*1e9'
.meas tran shu_fall_ns param='shu_fall*1e9'

* driver resistance in each edge, load resistor taken off
.meas tran ser_pullup_ohm param='ser_rise/(2.197*0.2p)-3k'
.meas tran ser_pulldown_ohm param='ser_fall/(2.197*0.2p)-3k'
.meas tran shu_pullup_ohm param='shu_rise/(2.197*25f)-10k'
.meas tran shu_pulldown_ohm param='shu_fall/(2.197*25f)-10k'

* supply current over the last 5 ns of each held state
.meas tran iref avg i(vsupply) from=25n to=30n
.meas tran iatt avg i(vsupply) from=55n to=60n
.meas tran ipd avg i(vsupply) from=115n to=120n
.meas tran idd_ref_na param='-iref*1e9'
.meas tran idd_att_na param='-iatt*1e9'
.meas tran idd_pd_na param='-ipd*1e9'

.end
