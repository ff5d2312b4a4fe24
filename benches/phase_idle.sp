rovphase static supply current over the 32 codes and power-down

.include ../cells/rovphase.spice
.include ../cells/coil_q15.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF ports, terminated only
rsource rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out p0 p1 p2 p3 p4 pd vdd 0 rovphase

* control, 25 ns per slot: codes 0 to 31, then pd over code 0
* After a change the large high-pass capacitors drain through the DC returns
* for several nanoseconds, and the gate drivers follow them, so 10 ns slots
* still held 0.5 uA of that tail.
vp0 p0_in 0 pulse(0 {vdd} 25n 50p 50p 24.95n 50n)
vp1 p1_in 0 pulse(0 {vdd} 50n 50p 50p 49.95n 100n)
vp2 p2_in 0 pulse(0 {vdd} 100n 50p 50p 99.95n 200n)
vp3 p3_in 0 pulse(0 {vdd} 200n 50p 50p 199.95n 400n)
vp4 p4_in 0 pwl(0 0 400n 0 400.05n {vdd} 800n {vdd} 800.05n 0)
vpd pd_in 0 pwl(0 0 800n 0 800.05n {vdd})
xbuf0 p0 p0_in vdd_buf 0 sg13g2_buf_1
xbuf1 p1 p1_in vdd_buf 0 sg13g2_buf_1
xbuf2 p2 p2_in vdd_buf 0 sg13g2_buf_1
xbuf3 p3 p3_in vdd_buf 0 sg13g2_buf_1
xbuf4 p4 p4_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

* rovstep's idle run stopped at the sign-off's reltol of 1e-3 with a timestep
* too small at a slow edge, so this one keeps 1e-4 as well.
.options reltol=1e-4

.save i(vddmacro)
.tran 10p 825n 0 20p

.control
run
let idd = -i(vddmacro)
linearize idd
set wr_singlescale
set wr_vecnames
wrdata idle.txt idd
.endc

.end
