rovphase function run, 32 GHz carrier through the stepped codes and power-down

.include ../cells/rovphase.spice
.include ../cells/coil_q15.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF ports
vrf rf_source 0 sin(0 0.1 32g)
rsource rf_source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out p0 p1 p2 p3 p4 pd vdd 0 rovphase

* control
* One slot per code: 0, 1, 2, 4, 8, 16, 31, 15, 16, 21, 10, 0, then power-down over
* code 0 in slot 12. The slot length is the measured settling of the slowest gate
* with margin (design notes, "Slot length of the phase shifter").
.param slot=5n
vp0 p0_in 0 pwl(0 0 {1*slot} 0 {1*slot+50p} {vdd} {2*slot} {vdd} {2*slot+50p} 0 {6*slot} 0
+ {6*slot+50p} {vdd} {8*slot} {vdd} {8*slot+50p} 0 {9*slot} 0 {9*slot+50p} {vdd} {10*slot} {vdd}
+ {10*slot+50p} 0)
vp1 p1_in 0 pwl(0 0 {2*slot} 0 {2*slot+50p} {vdd} {3*slot} {vdd} {3*slot+50p} 0 {6*slot} 0
+ {6*slot+50p} {vdd} {8*slot} {vdd} {8*slot+50p} 0 {10*slot} 0 {10*slot+50p} {vdd} {11*slot} {vdd}
+ {11*slot+50p} 0)
vp2 p2_in 0 pwl(0 0 {3*slot} 0 {3*slot+50p} {vdd} {4*slot} {vdd} {4*slot+50p} 0 {6*slot} 0
+ {6*slot+50p} {vdd} {8*slot} {vdd} {8*slot+50p} 0 {9*slot} 0 {9*slot+50p} {vdd} {10*slot} {vdd}
+ {10*slot+50p} 0)
vp3 p3_in 0 pwl(0 0 {4*slot} 0 {4*slot+50p} {vdd} {5*slot} {vdd} {5*slot+50p} 0 {6*slot} 0
+ {6*slot+50p} {vdd} {8*slot} {vdd} {8*slot+50p} 0 {10*slot} 0 {10*slot+50p} {vdd} {11*slot} {vdd}
+ {11*slot+50p} 0)
vp4 p4_in 0 pwl(0 0 {5*slot} 0 {5*slot+50p} {vdd} {7*slot} {vdd} {7*slot+50p} 0 {8*slot} 0
+ {8*slot+50p} {vdd} {10*slot} {vdd} {10*slot+50p} 0)
vpd pd_in 0 pwl(0 0 {12*slot} 0 {12*slot+50p} {vdd})
xbuf0 p0 p0_in vdd_buf 0 sg13g2_buf_1
xbuf1 p1 p1_in vdd_buf 0 sg13g2_buf_1
xbuf2 p2 p2_in vdd_buf 0 sg13g2_buf_1
xbuf3 p3 p3_in vdd_buf 0 sg13g2_buf_1
xbuf4 p4 p4_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

.save v(rf_out)
.tran 0.5p {13*slot} 0 1p

.control
run
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata states.txt v(rf_out)
.endc

.end
