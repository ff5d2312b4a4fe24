rovstep static supply current over the 16 codes and power-down

.include ../cells/rovstep.spice
.include ../cells/coil_q15.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF ports, terminated only
rsource rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out d0 d1 d2 d3 pd vdd 0 rovstep

* control, 25 ns per slot: codes 0 to 15, then pd over 0000
vd0 d0_in 0 pulse(0 {vdd} 25n 50p 50p 24.95n 50n)
vd1 d1_in 0 pulse(0 {vdd} 50n 50p 50p 49.95n 100n)
vd2 d2_in 0 pulse(0 {vdd} 100n 50p 50p 99.95n 200n)
vd3 d3_in 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0)
vpd pd_in 0 pwl(0 0 400n 0 400.05n {vdd})
xbuf0 d0 d0_in vdd_buf 0 sg13g2_buf_1
xbuf1 d1 d1_in vdd_buf 0 sg13g2_buf_1
xbuf2 d2 d2_in vdd_buf 0 sg13g2_buf_1
xbuf3 d3 d3_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

* The sign-off's reltol of 1e-3 stops this run with a timestep too small at
* a slow edge; the current window needs no speed, so it runs at 1e-4.
.options reltol=1e-4

.save i(vddmacro)
.tran 10p 425n 0 20p

.control
run
let idd = -i(vddmacro)
linearize idd
set wr_singlescale
set wr_vecnames
wrdata idle.txt idd
.endc

.end
