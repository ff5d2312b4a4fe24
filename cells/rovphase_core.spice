* rovphase core: five phase bits in the order 22.5, 180, 11.25, 90 and 45 deg and their driver bank

* Every coil sits outside the core, so both its ends are core pins. The line
* runs rfi, l1a | l1 | l1b, l2a | l2 | l2b | l3 | l3b, l4a | l4 | l4b, rfo; the
* 11.25 deg bit sits on l2b, where l2 and l3 meet. Each pair brings out its
* high-pass shunt coil end (hpK, coil to gndK) and both ends of its low-pass
* series coil (lpaK, lpbK), K being the control bit that drives it.
*
* gndK is the RF ground of the bit that pK drives: its shunt switch sources,
* its shunt capacitors and its high-pass coil's return. The switch bodies and
* every substrate tap stay on vss, so the macro joins each gndK to vss through
* the estimate of its path (rf_ground_phase in rovphase.spice).
.subckt rovphase_core rfi rfo l1a l1b l2a l2b l3b l4a l4b hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4
+ gnd0 gnd1 gnd2 gnd3 gnd4 p0 p1 p2 p3 p4 pd vdd vss

* bits
Xbit1 rfi l1a shu1 gnd1 vss bit_22p5deg
Xbit4 l1b l2a hp4 lpa4 lpb4 ser4 shu4 gnd4 vss bit_180deg
Xbit0 l2b shu0 gnd0 vss bit_11p25deg
Xbit3 l3b l4a hp3 lpa3 lpb3 ser3 shu3 gnd3 vss bit_90deg
Xbit2 l4b rfo hp2 lpa2 lpb2 ser2 shu2 gnd2 vss bit_45deg

* driver bank
Xslice1 p1 pd ser1 shu1 vdd vss driver_slice
Xslice4 p4 pd ser4 shu4 vdd vss driver_slice
Xslice0 p0 pd ser0 shu0 vdd vss driver_slice
Xslice3 p3 pd ser3 shu3 vdd vss driver_slice
Xslice2 p2 pd ser2 shu2 vdd vss driver_slice

* DC returns
* The 22.5 deg bit and the 180 deg bit's high-pass path block DC. The 45 and
* 90 deg bits do not: a resistor across each high-pass capacitor returns their
* ports to the shunt coil in the reference state, and the low-pass path joins
* their ports once switched. So only rfi, the l1 group and the l2 group need a
* shunt return, each an rppd of 1.77 kOhm (1.92 kOhm at res wcs and -40 C).
* The l2 return also holds l3b, l4a, l4b and rfo whenever the 90 or 45 deg bit
* is switched, through up to four on switches and four coils, so it is cut to
* 1.66 kOhm to keep that path under 2 kOhm.
Xbias_rfi rfi vss vss rppd w=0.5u l=3.2u m=1 b=0
Xbias_l1b l1b vss vss rppd w=0.5u l=3.2u m=1 b=0
Xbias_l2b l2b vss vss rppd w=0.5u l=3.0u m=1 b=0

.ends rovphase_core
