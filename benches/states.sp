rovstep states, 32 GHz carrier through the 16 codes and power-down

.include ../cells/rovstep.spice
.include ../cells/coil_q15.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF ports
vrf rf_source 0 sin(0 0.1 32g)
rsource rf_source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out d0 d1 d2 d3 pd vdd 0 rovstep

* control, 8 ns per slot
* Slots 0 to 15 step through the codes. Slot 16 asserts pd over 0000 and slot 17 over 0101,
* so d2 needs a PWL while the other bits repeat.
vd0 d0_in 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
vd1 d1_in 0 pulse(0 {vdd} 16n 50p 50p 15.95n 32n)
vd2 d2_in 0 pwl(0 0 32n 0 32.05n {vdd} 64n {vdd} 64.05n 0 96n 0 96.05n {vdd}
+ 128n {vdd} 128.05n 0 136n 0 136.05n {vdd})
vd3 d3_in 0 pwl(0 0 64n 0 64.05n {vdd} 128n {vdd} 128.05n 0)
vpd pd_in 0 pwl(0 0 128n 0 128.05n {vdd})
xbuf0 d0 d0_in vdd_buf 0 sg13g2_buf_1
xbuf1 d1 d1_in vdd_buf 0 sg13g2_buf_1
xbuf2 d2 d2_in vdd_buf 0 sg13g2_buf_1
xbuf3 d3 d3_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

.save v(rf_out)
.tran 0.5p 144n 0 1p

.control
run
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata states.txt v(rf_out)
.endc

.end
