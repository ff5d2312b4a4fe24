rovstep input compression, reference state at 32 GHz

.include ../cells/rovstep.spice
.include ../cells/coil_q15.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF source
* EMF amplitude in 1 dB steps, one per ns, from 0.2 V (-10 dBm available) to 6.3 V (+20 dBm).
* Each step lands on a zero crossing of the carrier, because 1 ns holds 32 whole cycles.
vstair stair 0 pwl(
+ 0 0.2 1n 0.2 1.001n 0.2244 2n 0.2244 2.001n 0.2518 3n 0.2518
+ 3.001n 0.2825 4n 0.2825 4.001n 0.317 5n 0.317 5.001n 0.3557 6n 0.3557
+ 6.001n 0.3991 7n 0.3991 7.001n 0.4477 8n 0.4477 8.001n 0.5024 9n 0.5024
+ 9.001n 0.5637 10n 0.5637 10.001n 0.6325 11n 0.6325 11.001n 0.7096 12n 0.7096
+ 12.001n 0.7962 13n 0.7962 13.001n 0.8934 14n 0.8934 14.001n 1.002 15n 1.002
+ 15.001n 1.125 16n 1.125 16.001n 1.262 17n 1.262 17.001n 1.416 18n 1.416
+ 18.001n 1.589 19n 1.589 19.001n 1.783 20n 1.783 20.001n 2 21n 2
+ 21.001n 2.244 22n 2.244 22.001n 2.518 23n 2.518 23.001n 2.825 24n 2.825
+ 24.001n 3.17 25n 3.17 25.001n 3.557 26n 3.557 26.001n 3.991 27n 3.991
+ 27.001n 4.477 28n 4.477 28.001n 5.024 29n 5.024 29.001n 5.637 30n 5.637
+ 30.001n 6.325 31n 6.325)
bsource src 0 v = v(stair)*sin(2*pi*32e9*time)
rsource src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out d0 d1 d2 d3 pd vdd 0 rovstep

* control, reference state
vd0 d0_in 0 0
vd1 d1_in 0 0
vd2 d2_in 0 0
vd3 d3_in 0 0
vpd pd_in 0 0
xbuf0 d0 d0_in vdd_buf 0 sg13g2_buf_1
xbuf1 d1 d1_in vdd_buf 0 sg13g2_buf_1
xbuf2 d2 d2_in vdd_buf 0 sg13g2_buf_1
xbuf3 d3 d3_in vdd_buf 0 sg13g2_buf_1
xbufpd pd pd_in vdd_buf 0 sg13g2_buf_1

* The compression point moved by 0.44 dB between reltol 1e-4 and the
* sign-off's 1e-3, so this run keeps 1e-4.
.options reltol=1e-4

.save v(src) v(rf_out)
.tran 0.5p 31n 0 1p

.control
run
linearize v(src) v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(src) v(rf_out)
.endc

.end
