rovstep states, 32 GHz carrier through the 16 codes, the major carries and power-down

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

* control, 6 ns per slot
* Codes 0 15 0 1 2 1 3 4 3 5 6 7 8 7 9 10 11 12 11 13 14, the order of STATES_CODES in
* python/rovstep/benches.py: every code once, and each major carry both ways. Slot 21
* asserts pd over 0000 and slot 22 over 0101.
vd0 d0_in 0 pwl(0 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n 0 30n
+ 0 30.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 60n {vdd} 60.05n 0 66n 0 66.05n {vdd} 72n
+ {vdd} 72.05n 0 78n 0 78.05n {vdd} 90n {vdd} 90.05n 0 96n 0 96.05n {vdd} 102n {vdd} 102.05n 0 108n
+ 0 108.05n {vdd} 120n {vdd} 120.05n 0 132n 0 132.05n {vdd})
vd1 d1_in 0 pwl(0 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0 24n 0 24.05n {vdd} 30n {vdd} 30.05n 0 36n
+ 0 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 54n {vdd} 54.05n 0 60n 0 60.05n {vdd} 72n
+ {vdd} 72.05n 0 78n 0 78.05n {vdd} 84n {vdd} 84.05n 0 90n 0 90.05n {vdd} 102n {vdd} 102.05n 0 108n
+ 0 108.05n {vdd} 114n {vdd} 114.05n 0 120n 0 120.05n {vdd} 126n {vdd} 126.05n 0)
vd2 d2_in 0 pwl(0 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0 42n 0 42.05n {vdd} 48n {vdd} 48.05n 0 54n
+ 0 54.05n {vdd} 72n {vdd} 72.05n 0 78n 0 78.05n {vdd} 84n {vdd} 84.05n 0 102n 0 102.05n {vdd} 108n
+ {vdd} 108.05n 0 114n 0 114.05n {vdd} 126n {vdd} 126.05n 0 132n 0 132.05n {vdd})
vd3 d3_in 0 pwl(0 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0 72n 0 72.05n {vdd} 78n {vdd} 78.05n 0 84n
+ 0 84.05n {vdd} 126n {vdd} 126.05n 0)
vpd pd_in 0 pwl(0 0 126n 0 126.05n {vdd})
xbuf0 d0 d0_in vdd_buf 0 sg13g2_buf_1
xbuf1 d1 d1_in vdd_buf 0 sg13g2_buf_1
xbuf2 d2 d2_in vdd_buf 0 sg13g2_buf_1
xbuf3 d3 d3_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

.save v(rf_out)
.tran 0.5p 138n 0 1p

.control
run
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata states.txt v(rf_out)
.endc

.end
