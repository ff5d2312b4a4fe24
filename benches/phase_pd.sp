rovphase power-down against code 31, 32 GHz carrier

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

* control: code 31 from the pins until 5 ns, then pd over code 0
vp0 p0_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vp1 p1_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vp2 p2_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vp3 p3_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vp4 p4_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vpd pd_in 0 pwl(0 0 5n 0 5.05n {vdd})
xbuf0 p0 p0_in vdd_buf 0 sg13g2_buf_1
xbuf1 p1 p1_in vdd_buf 0 sg13g2_buf_1
xbuf2 p2 p2_in vdd_buf 0 sg13g2_buf_1
xbuf3 p3 p3_in vdd_buf 0 sg13g2_buf_1
xbuf4 p4 p4_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

.save v(rf_out)
.tran 0.5p 10n 0 1p

.control
run
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(rf_out)
.endc

.end
