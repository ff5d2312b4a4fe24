* rovphase macro as it is instantiated: the core, the estimated series L of its
* RF line, each bit's RF ground estimate, and the twelve coils that the chip
* places at the core's coil pins

* Coils were sized by cascading the bits' own sections at the five corners
* (tools/phase_coils.py; design notes, "Coils of the phase shifter"). coils
* scales every coil together for the tolerance run (make phase-coils).
*
* The core is not drawn yet, so every wire below is an estimate from the
* planned line: TopMetal2 at 0.2547 pH/um over half of each bit beside a coil
* pin, and 2.3 pH for the 9 um stub to the pin. Inside a pair, each coil pin
* takes 6 pH for about 15 um of line and its stub.
.subckt rovphase rf_in rf_out p0 p1 p2 p3 p4 pd vdd vss ground=1 coils=1
Xcore rfi rfo l1a l1b l2a l2b l3b l4a l4b hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4
+ gnd0 gnd1 gnd2 gnd3 gnd4 p0 p1 p2 p3 p4 pd vdd vss rovphase_core
Xground gnd0 gnd1 gnd2 gnd3 gnd4 vss rf_ground_phase scale={ground}

* line coils
Xl0 rf_in w0 coil_q15 l={coils*127.3p}
Lwire0 w0 rfi 7.4p

Lwire1a l1a w1a 7.4p
Xl1 w1a w1b coil_q15 l={coils*259.9p}
Lwire1b w1b l1b 9.9p

Lwire2a l2a w2a 9.9p
Xl2 w2a w2b coil_q15 l={coils*177.9p}
Lwire2b w2b l2b 2.3p

Lwire3a l2b w3a 2.3p
Xl3 w3a w3b coil_q15 l={coils*182.9p}
Lwire3b w3b l3b 11.2p

Lwire4a l4a w4a 11.2p
Xl4 w4a w4b coil_q15 l={coils*331.2p}
Lwire4b w4b l4b 12.5p

Lwire5 rfo w5 12.5p
Xl5 w5 rf_out coil_q15 l={coils*224.5p}

Xpairs hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4 gnd2 gnd3 gnd4 pair_coils coils={coils}
.ends rovphase

* The pairs' own coils, apart so that the sections of the cascade model take
* exactly the macro's: a high-pass shunt coil from hpK to gndK and a low-pass
* series coil from lpaK to lpbK.
.subckt pair_coils hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4 gnd2 gnd3 gnd4 coils=1
* 180 deg pair: high-pass shunt coil and low-pass series coil
Lwire_hp4 hp4 whp4 6p
Xhp4 whp4 gnd4 coil_q15 l={coils*203.6p}
Lwire_lpa4 lpa4 wlpa4 6p
Xlp4 wlpa4 wlpb4 coil_q15 l={coils*193.7p}
Lwire_lpb4 wlpb4 lpb4 6p

* 90 deg pair
Lwire_hp3 hp3 whp3 6p
Xhp3 whp3 gnd3 coil_q15 l={coils*207p}
Lwire_lpa3 lpa3 wlpa3 6p
Xlp3 wlpa3 wlpb3 coil_q15 l={coils*340.6p}
Lwire_lpb3 wlpb3 lpb3 6p

* 45 deg pair
Lwire_hp2 hp2 whp2 6p
Xhp2 whp2 gnd2 coil_q15 l={coils*590p}
Lwire_lpa2 lpa2 wlpa2 6p
Xlp2 wlpa2 wlpb2 coil_q15 l={coils*309.3p}
Lwire_lpb2 wlpb2 lpb2 6p
.ends pair_coils

* Each bit's RF ground joins vss through its path from the shunt switch sources
* to the chip's ground plane. Not drawn yet: every path takes the estimate of
* rovstep's drawn grounds (0.5 to 1.6 ohm, 4 to 7 pH), at its worse end.
* scale=0 leaves the grounds ideal; the guards keep R and L above zero.
.subckt rf_ground_phase gnd0 gnd1 gnd2 gnd3 gnd4 vss scale=1
Rground0 gnd0 ground0 {max(scale*1.6, 1e-6)}
Lground0 ground0 vss {max(scale*7p, 1e-18)}
Rground1 gnd1 ground1 {max(scale*1.6, 1e-6)}
Lground1 ground1 vss {max(scale*7p, 1e-18)}
Rground2 gnd2 ground2 {max(scale*1.6, 1e-6)}
Lground2 ground2 vss {max(scale*7p, 1e-18)}
Rground3 gnd3 ground3 {max(scale*1.6, 1e-6)}
Lground3 ground3 vss {max(scale*7p, 1e-18)}
Rground4 gnd4 ground4 {max(scale*1.6, 1e-6)}
Lground4 ground4 vss {max(scale*7p, 1e-18)}
.ends rf_ground_phase
