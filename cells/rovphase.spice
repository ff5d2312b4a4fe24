* rovphase macro as it is instantiated: the core, the series R and L of its
* drawn RF wiring, each bit's RF ground estimate, and the twelve coils that the
* chip places at the core's coil pins

* The coils and the bits were sized with the extracted core in the loop: the
* sparams rows at the five corners, run on the merged extraction with the
* wiring and grounds below (design notes, "Sizing on the extracted core").
* tools/phase_coils.py cascades the bits' own sections to size the line coils
* on the schematic alone. coils scales every coil together for the tolerance
* run (make phase-coils).
*
* Every wire below comes from the drawn core: layout/rovphase_core.py writes
* each one's length into build/gds/rovphase_core_wiring.txt, the line at
* 0.2547 pH/um (coplanar, 5.94 um in 3 um slots) and each stub to a coil pin
* as a straight TopMetal2 bar, R from the kit's typical sheet resistance, and
* tests/test_wiring.py holds these values to that report.
.subckt rovphase rf_in rf_out p0 p1 p2 p3 p4 pd vdd vss ground=1 coils=1
Xcore rfi rfo l1a l1b l2a l2b l3b l4a l4b hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4
+ gnd0 gnd1 gnd2 gnd3 gnd4 p0 p1 p2 p3 p4 pd vdd vss rovphase_core
Xground gnd0 gnd1 gnd2 gnd3 gnd4 vss rf_ground_phase scale={ground}

* line coils, and the drawn line and stub beside each coil pin
Xl0 rf_in w0 coil_q15 l={coils*66.2p}
Lwire0 w0 w0r 4.0p
Rwire0 w0r rfi 0.0294

Lwire1a l1a w1ar 8.6p
Rwire1a w1ar w1a 0.0723
Xl1 w1a w1b coil_q15 l={coils*165.2p}
Lwire1b w1b w1br 4.6p
Rwire1b w1br l1b 0.0435

Lwire2a l2a w2ar 4.2p
Rwire2a w2ar w2a 0.0404
Xl2 w2a w2b coil_q15 l={coils*138.4p}
Lwire2b w2b w2br 8.7p
Rwire2b w2br l2b 0.0731

Lwire3a l2b w3ar 9.0p
Rwire3a w3ar w3a 0.0755
Xl3 w3a w3b coil_q15 l={coils*115.1p}
Lwire3b w3b w3br 4.2p
Rwire3b w3br l3b 0.0404

Lwire4a l4a w4ar 4.2p
Rwire4a w4ar w4a 0.0404
Xl4 w4a w4b coil_q15 l={coils*328.9p}
Lwire4b w4b w4br 4.2p
Rwire4b w4br l4b 0.0404

Lwire5 rfo w5r 0.8p
Rwire5 w5r w5 0.0056
Xl5 w5 rf_out coil_q15 l={coils*176.1p}

Xpairs hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4 gnd2 gnd3 gnd4 pair_coils coils={coils}
.ends rovphase

* The pairs' own coils, apart so that the sections of the cascade model take
* exactly the macro's: a high-pass shunt coil from hpK to gndK and a low-pass
* series coil from lpaK to lpbK, each pin behind its drawn stub.
.subckt pair_coils hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4 gnd2 gnd3 gnd4 coils=1
* 180 deg pair: high-pass shunt coil and low-pass series coil
Lwire_hp4 hp4 whp4r 20.4p
Rwire_hp4 whp4r whp4 0.1255
Xhp4 whp4 gnd4 coil_q15 l={coils*73.1p}
Lwire_lpa4 lpa4 wlpa4r 5.9p
Rwire_lpa4 wlpa4r wlpa4 0.0508
Xlp4 wlpa4 wlpb4 coil_q15 l={coils*137.4p}
Lwire_lpb4 lpb4 wlpb4r 5.9p
Rwire_lpb4 wlpb4r wlpb4 0.0508

* 90 deg pair
Lwire_hp3 hp3 whp3r 15.9p
Rwire_hp3 whp3r whp3 0.1044
Xhp3 whp3 gnd3 coil_q15 l={coils*147.0p}
Lwire_lpa3 lpa3 wlpa3r 5.9p
Rwire_lpa3 wlpa3r wlpa3 0.0508
Xlp3 wlpa3 wlpb3 coil_q15 l={coils*307.3p}
Lwire_lpb3 lpb3 wlpb3r 5.9p
Rwire_lpb3 wlpb3r wlpb3 0.0508

* 45 deg pair
Lwire_hp2 hp2 whp2r 15.9p
Rwire_hp2 whp2r whp2 0.1044
Xhp2 whp2 gnd2 coil_q15 l={coils*253.0p}
Lwire_lpa2 lpa2 wlpa2r 5.9p
Rwire_lpa2 wlpa2r wlpa2 0.0508
Xlp2 wlpa2 wlpb2 coil_q15 l={coils*222.9p}
Lwire_lpb2 lpb2 wlpb2r 5.9p
Rwire_lpb2 wlpb2r wlpb2 0.0508
.ends pair_coils

* Each bit's RF ground joins vss through its drawn path to the core's edge: a
* shunt switch's source columns, the via stack of its pad and the bit's
* TopMetal2 ground out to the nearest edge where the ground has a pin (the
* south edge, the core's end, or a pair's tongue at the north edge). Where a
* bit has several shunt switches, the one farthest from a pin sets R and L
* (build/gds/rovphase_core_wiring.txt, largest L per ground).
* scale=0 leaves the grounds ideal; the guards keep R and L above zero.
.subckt rf_ground_phase gnd0 gnd1 gnd2 gnd3 gnd4 vss scale=1
* 11.25 deg bit, M1: down its column to the south edge
Rground0 gnd0 ground0 {max(scale*0.0897, 1e-6)}
Lground0 ground0 vss {max(scale*20.92p, 1e-18)}
* 22.5 deg bit, Mp: to the core's west edge
Rground1 gnd1 ground1 {max(scale*0.1670, 1e-6)}
Lground1 ground1 vss {max(scale*6.70p, 1e-18)}
* 45 deg bit, Msla: to the tongue, then up it
Rground2 gnd2 ground2 {max(scale*0.4100, 1e-6)}
Lground2 ground2 vss {max(scale*14.91p, 1e-18)}
* 90 deg bit, Msla: to the tongue, then up it
Rground3 gnd3 ground3 {max(scale*0.3174, 1e-6)}
Lground3 ground3 vss {max(scale*14.43p, 1e-18)}
* 180 deg bit, Mp3: to the south edge
Rground4 gnd4 ground4 {max(scale*0.3911, 1e-6)}
Lground4 ground4 vss {max(scale*15.48p, 1e-18)}
.ends rf_ground_phase
