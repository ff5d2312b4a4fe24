rovstep wake-up from power-down with AC-coupled RF ports, 32 GHz carrier

.include ../cells/rovstep.spice
.include ../cells/coil_q15.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF ports, each through 0.5 pF of MIM
* 18.2 um square: 1.5 fF/um2 of area and 0.04 fF/um of perimeter give 0.50 pF.
vrf rf_source 0 sin(0 0.1 32g)
rsource rf_source rf_in 50
xcin rf_in dut_in cap_cmim w=18.2u l=18.2u
xcout dut_out rf_out cap_cmim w=18.2u l=18.2u
rload rf_out 0 50

xdut dut_in dut_out d0 d1 d2 d3 pd vdd 0 rovstep

* control: code 15 until 3 ns, then pd over code 0000, released at 6 ns
vd0 d0_in 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vd1 d1_in 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vd2 d2_in 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vd3 d3_in 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vpd pd_in 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0)
xbuf0 d0 d0_in vdd_buf 0 sg13g2_buf_1
xbuf1 d1 d1_in vdd_buf 0 sg13g2_buf_1
xbuf2 d2 d2_in vdd_buf 0 sg13g2_buf_1
xbuf3 d3 d3_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

* The run goes 40 ns past release because the DC level at the ports decays through the
* core's DC returns with about 7 ns at ss_cold, against 1 ns for the gates.
.save v(rf_out) v(pd_in)
.tran 0.5p 46n 0 1p

.control
run
linearize v(rf_out) v(pd_in)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(rf_out) v(pd_in)
.endc

.end
