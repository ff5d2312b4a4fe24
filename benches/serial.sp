rovstep driven through rovstep_ctrl, frames at 100 MHz sclk, 32 GHz carrier
* Written by python3 -m rovstep.serial deck from the schedule in python/rovstep/serial.py.

.include ../cells/rovstep.spice
.include ../cells/coil_q15.spice
.include ../build/ctrl/rovstep_ctrl.spice

* supplies
vddmacro vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}

* RF ports, the carrier on only around each change
brf rf_source 0 v = 0.1 * v(rf_gate) * sin(2 * pi * 3.2e+10 * time)
rsource rf_source rf_in 50
rload rf_out 0 50
vrf_gate rf_gate 0 pwl(
+ 0n 0 84.6n 0 84.7n 1 91n 1 91.1n 0 170.05n 0
+ 170.15n 1 171n 1 171.1n 0 185.05n 0 185.15n 1 186n 1
+ 186.1n 0 210.05n 0 210.15n 1 211n 1 211.1n 0 250.05n 0
+ 250.15n 1 251n 1 251.1n 0 330.05n 0 330.15n 1 331n 1
+ 331.1n 0 370.05n 0 370.15n 1 371n 1 371.1n 0)

xdut rf_in rf_out bank_d0 bank_d1 bank_d2 bank_d3 bank_pd vdd 0 rovstep
xctrl sclk_pin sdi_pin le_pin sdo rst_n_pin mode_pin d0_pin d1_pin d2_pin d3_pin pd_pin
+ bank_d0 bank_d1 bank_d2 bank_d3 bank_pd vdd 0 rovstep_ctrl
csdo sdo 0 5f

* serial pins through the kit's buffers
vsclk sclk_in 0 pwl(
+ 0n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0
+ 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd}
+ 35.05n 0 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0 50n 0
+ 50.05n {vdd} 55n {vdd} 55.05n 0 60n 0 60.05n {vdd} 65n {vdd}
+ 65.05n 0 70n 0 70.05n {vdd} 75n {vdd} 75.05n 0 80n 0
+ 80.05n {vdd} 85n {vdd} 85.05n 0 90n 0 90.05n {vdd} 95n {vdd}
+ 95.05n 0 100n 0 100.05n {vdd} 105n {vdd} 105.05n 0 110n 0
+ 110.05n {vdd} 115n {vdd} 115.05n 0 120n 0 120.05n {vdd} 125n {vdd}
+ 125.05n 0 130n 0 130.05n {vdd} 135n {vdd} 135.05n 0 140n 0
+ 140.05n {vdd} 145n {vdd} 145.05n 0 150n 0 150.05n {vdd} 155n {vdd}
+ 155.05n 0 160n 0 160.05n {vdd} 165n {vdd} 165.05n 0 170n 0
+ 170.05n {vdd} 175n {vdd} 175.05n 0 180n 0 180.05n {vdd} 185n {vdd}
+ 185.05n 0 190n 0 190.05n {vdd} 195n {vdd} 195.05n 0 200n 0
+ 200.05n {vdd} 205n {vdd} 205.05n 0 210n 0 210.05n {vdd} 215n {vdd}
+ 215.05n 0 220n 0 220.05n {vdd} 225n {vdd} 225.05n 0 230n 0
+ 230.05n {vdd} 235n {vdd} 235.05n 0 240n 0 240.05n {vdd} 245n {vdd}
+ 245.05n 0 250n 0 250.05n {vdd} 255n {vdd} 255.05n 0 260n 0
+ 260.05n {vdd} 265n {vdd} 265.05n 0 270n 0 270.05n {vdd} 275n {vdd}
+ 275.05n 0 280n 0 280.05n {vdd} 285n {vdd} 285.05n 0 290n 0
+ 290.05n {vdd} 295n {vdd} 295.05n 0 300n 0 300.05n {vdd} 305n {vdd}
+ 305.05n 0 310n 0 310.05n {vdd} 315n {vdd} 315.05n 0 320n 0
+ 320.05n {vdd} 325n {vdd} 325.05n 0 330n 0 330.05n {vdd} 335n {vdd}
+ 335.05n 0 340n 0 340.05n {vdd} 345n {vdd} 345.05n 0 350n 0
+ 350.05n {vdd} 355n {vdd} 355.05n 0 360n 0 360.05n {vdd} 365n {vdd}
+ 365.05n 0)
vsdi sdi_in 0 pwl(
+ 0n 0 85n 0 85.05n {vdd} 95n {vdd} 95.05n 0 105n 0
+ 105.05n {vdd} 115n {vdd} 115.05n 0 175n 0 175.05n {vdd} 185n {vdd}
+ 185.05n 0 195n 0 195.05n {vdd} 215n {vdd} 215.05n 0 255n 0
+ 255.05n {vdd} 265n {vdd} 265.05n 0 275n 0 275.05n {vdd} 285n {vdd}
+ 285.05n 0)
vle le_in 0 pwl(
+ 0n 0 85n 0 85.05n {vdd} 90n {vdd} 90.05n 0 165n 0
+ 165.05n {vdd} 170n {vdd} 170.05n 0 245n 0 245.05n {vdd} 250n {vdd}
+ 250.05n 0 325n 0 325.05n {vdd} 330n {vdd} 330.05n 0)
vpd pd_in 0 pwl(
+ 0n 0 180n 0 180.05n {vdd} 205n {vdd} 205.05n 0)
vrst_n rst_n_in 0 pwl(
+ 0n 0 2n 0 2.05n {vdd} 365n {vdd} 365.05n 0 370n 0
+ 370.05n {vdd})
vmode mode_in 0 {vdd}
vd0 d0_in 0 0
vd1 d1_in 0 0
vd2 d2_in 0 0
vd3 d3_in 0 0
xbuf_sclk sclk_pin sclk_in vdd_buf 0 sg13g2_buf_1
xbuf_sdi sdi_pin sdi_in vdd_buf 0 sg13g2_buf_1
xbuf_le le_pin le_in vdd_buf 0 sg13g2_buf_1
xbuf_rst_n rst_n_pin rst_n_in vdd_buf 0 sg13g2_buf_1
xbuf_pd pd_pin pd_in vdd_buf 0 sg13g2_buf_1
xbuf_mode mode_pin mode_in vdd_buf 0 sg13g2_buf_1
xbuf_d0 d0_pin d0_in vdd_buf 0 sg13g2_buf_1
xbuf_d1 d1_pin d1_in vdd_buf 0 sg13g2_buf_1
xbuf_d2 d2_pin d2_in vdd_buf 0 sg13g2_buf_1
xbuf_d3 d3_pin d3_in vdd_buf 0 sg13g2_buf_1

* The carrier runs at the step that the tolerance allows, up to the maximum
* step, so this run keeps reltol 1e-4 where the sign-off's 1e-3 read the
* latch settling 2.9 ns late at tt.
.options reltol=1e-4

.save v(rf_out) v(le_pin) v(pd_pin) v(rst_n_pin)
.tran 0.5p 371n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
rusage all
wrdata serial.txt v(rf_out) v(le_pin) v(pd_pin) v(rst_n_pin)
.endc

.end
