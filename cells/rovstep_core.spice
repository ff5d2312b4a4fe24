* rovstep core: four switched-T bits in the order 2, 1, 0.5, 4 dB and their driver bank

* The coils sit outside the core, so each RF node gets its own DC return to
* vss. Wiring capacitance comes from the extracted layout.
*
* gndK is the RF ground of the bit that dK drives: its shunt switch source and
* its correction resistor end, drawn as a TopMetal2 island of its own. The
* switch bodies and every substrate tap stay on vss, so the macro joins each
* gndK to vss through the estimate of its drawn path (rf_ground in rovstep.spice).
.subckt rovstep_core rfi rfo l1a l1b l2a l2b l3a l3b gnd0 gnd1 gnd2 gnd3 d0 d1 d2 d3 pd vdd vss

* bits
Xbit2 rfi l1a ser2 shu2 gnd2 vss bit_2db
Xbit1 l1b l2a ser1 shu1 gnd1 vss bit_1db
Xbit0 l2b l3a ser0 shu0 gnd0 vss bit_0p5db
Xbit3 l3b rfo ser3 shu3 gnd3 vss bit_4db

* driver bank
Xslice2 d2 pd ser2 shu2 vdd vss driver_slice
Xslice1 d1 pd ser1 shu1 vdd vss driver_slice
Xslice0 d0 pd ser0 shu0 vdd vss driver_slice
Xslice3 d3 pd ser3 shu3 vdd vss driver_slice

* DC returns, rhigh of about 9.4 kOhm each, 1.2 kOhm for the whole line at tt
Xbias_rfi rfi vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_l1a l1a vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_l1b l1b vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_l2a l2a vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_l2b l2b vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_l3a l3a vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_l3b l3b vss vss rhigh w=0.5u l=2.8u m=1 b=0
Xbias_rfo rfo vss vss rhigh w=0.5u l=2.8u m=1 b=0

.ends rovstep_core
