* rovstep core: four switched-T bits in the order 2, 1, 0.5, 4 dB and their driver bank

* The coils sit outside the core, so each RF node gets its own DC return to
* vss. The Xwire_est capacitors are wiring estimates (kit cparasitic, follows
* the cap corner) and go away once the core is drawn and extracted.
.subckt rovstep_core rfi rfo l1a l1b l2a l2b l3a l3b d0 d1 d2 d3 pd vdd vss

* bits
Xbit2 rfi l1a ser2 shu2 vss bit_2db
Xbit1 l1b l2a ser1 shu1 vss bit_1db
Xbit0 l2b l3a ser0 shu0 vss bit_0p5db
Xbit3 l3b rfo ser3 shu3 vss bit_4db

* driver bank
Xslice2 d2 pd ser2 shu2 vdd vss driver_slice
Xslice1 d1 pd ser1 shu1 vdd vss driver_slice
Xslice0 d0 pd ser0 shu0 vdd vss driver_slice
Xslice3 d3 pd ser3 shu3 vdd vss driver_slice

* DC returns, rhigh of about 10.4 kOhm each
Xbias_rfi rfi vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_l1a l1a vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_l1b l1b vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_l2a l2a vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_l2b l2b vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_l3a l3a vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_l3b l3b vss vss rhigh w=0.5u l=3.4u m=1 b=0
Xbias_rfo rfo vss vss rhigh w=0.5u l=3.4u m=1 b=0

* wiring estimates, RF nodes to the coil ports
Xwire_est_rfi rfi vss cparasitic c=5f
Xwire_est_l1a l1a vss cparasitic c=5f
Xwire_est_l1b l1b vss cparasitic c=5f
Xwire_est_l2a l2a vss cparasitic c=5f
Xwire_est_l2b l2b vss cparasitic c=5f
Xwire_est_l3a l3a vss cparasitic c=5f
Xwire_est_l3b l3b vss cparasitic c=5f
Xwire_est_rfo rfo vss cparasitic c=5f

* wiring estimates, gate lines across the core
Xwire_est_ser2 ser2 vss cparasitic c=10f
Xwire_est_shu2 shu2 vss cparasitic c=10f
Xwire_est_ser1 ser1 vss cparasitic c=10f
Xwire_est_shu1 shu1 vss cparasitic c=10f
Xwire_est_ser0 ser0 vss cparasitic c=10f
Xwire_est_shu0 shu0 vss cparasitic c=10f
Xwire_est_ser3 ser3 vss cparasitic c=10f
Xwire_est_shu3 shu3 vss cparasitic c=10f
.ends rovstep_core
