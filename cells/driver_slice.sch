v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {driver_slice: NOR2 of d and pd onto n, release delay Rd and MC onto nd, NAND2 of n and nd, then ser and shu} -420 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MP1
l=0.13u
w=4u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -440 -60 -440 {lab=d}
C {lab_pin.sym} -60 -440 0 0 {name=l1 sig_type=std_logic lab=d}
N 20 -470 20 -500 {lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -410 20 -380 {lab=m1}
C {lab_pin.sym} 20 -380 0 1 {name=l3 sig_type=std_logic lab=m1}
N 20 -440 60 -440 {lab=vdd}
C {lab_pin.sym} 60 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4u ng=2: one of two in series pulling n up into Rd. Small,} 110 -480 0 0 0.22 0.22 {}
T {because pd drives all four slices} 110 -458 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP2
l=0.13u
w=4u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -260 -60 -260 {lab=pd}
C {lab_pin.sym} -60 -260 0 0 {name=l5 sig_type=std_logic lab=pd}
N 20 -290 20 -320 {lab=m1}
C {lab_pin.sym} 20 -320 0 1 {name=l6 sig_type=std_logic lab=m1}
N 20 -230 20 -200 {lab=n}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=n}
N 20 -260 60 -260 {lab=vdd}
C {lab_pin.sym} 60 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {as MP1, next to n so that m1 is already at vdd when pd is released} 110 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -60 -60 -60 {lab=d}
C {lab_pin.sym} -60 -60 0 0 {name=l9 sig_type=std_logic lab=d}
N 20 -90 20 -120 {lab=n}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=n}
N 20 -30 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vss}
N 20 -60 60 -60 {lab=vss}
C {lab_pin.sym} 60 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1u: pulls n down alone. n drives only the NAND and Rd} 110 -100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 120 -60 120 {lab=pd}
C {lab_pin.sym} -60 120 0 0 {name=l13 sig_type=std_logic lab=pd}
N 20 90 20 60 {lab=n}
C {lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=n}
N 20 150 20 180 {lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 120 60 120 {lab=vss}
C {lab_pin.sym} 60 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as MN1, for pd} 110 80 0 0 0.22 0.22 {}
C {sg13g2_pr/rhigh.sym} 760 -440 0 0 {name=Rd w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -470 0 0 {name=l17 sig_type=std_logic lab=n}
C {lab_pin.sym} 760 -410 0 0 {name=l18 sig_type=std_logic lab=nd}
T {20 kOhm at tt, 29 kOhm at ss_cold: with MC it delays the release of the bit.} 785 -480 0 0 0.22 0.22 {}
T {rhigh as in the bits' gate resistors, so the delay follows their gate RC over corners} 785 -458 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -260 0 0 {name=MC
l=0.13u
w=16u
ng=8
m=1
as=3.64p
ad=3.04p
ps=23.64u
pd=19.04u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 740 -260 700 -260 {lab=nd}
C {lab_pin.sym} 700 -260 0 0 {name=l19 sig_type=std_logic lab=nd}
N 780 -290 780 -320 {lab=vss}
C {lab_pin.sym} 780 -320 0 1 {name=l20 sig_type=std_logic lab=vss}
N 780 -230 780 -200 {lab=vss}
C {lab_pin.sym} 780 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
N 780 -260 820 -260 {lab=vss}
C {lab_pin.sym} 820 -260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {16u ng=8, drain and source on vss: a gate capacitor of the switches' device} 870 -300 0 0 0.22 0.22 {}
T {and length, 23 fF on nd with the NAND inputs, so 0.46 ns with Rd at tt} 870 -278 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 740 -60 700 -60 {lab=n}
C {lab_pin.sym} 700 -60 0 0 {name=l23 sig_type=std_logic lab=n}
N 780 -90 780 -120 {lab=vdd}
C {lab_pin.sym} 780 -120 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 780 -30 780 0 {lab=y}
C {lab_pin.sym} 780 0 0 1 {name=l25 sig_type=std_logic lab=y}
N 780 -60 820 -60 {lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {0.6u: n falling raises y at once, so attenuation skips the delay. Weak on purpose:} 870 -100 0 0 0.22 0.22 {}
T {y turns in 0.3 ns and ser in 0.13 ns at tt. A sharper ser edge pushes the switches'} 870 -78 0 0 0.22 0.22 {}
T {gate charge into the line as a kick with content at the carrier} 870 -56 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 120 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 740 120 700 120 {lab=nd}
C {lab_pin.sym} 700 120 0 0 {name=l27 sig_type=std_logic lab=nd}
N 780 90 780 60 {lab=vdd}
C {lab_pin.sym} 780 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 780 150 780 180 {lab=y}
C {lab_pin.sym} 780 180 0 1 {name=l29 sig_type=std_logic lab=y}
N 780 120 820 120 {lab=vdd}
C {lab_pin.sym} 820 120 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {0.6u: as MP3, for nd} 870 80 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 740 300 700 300 {lab=n}
C {lab_pin.sym} 700 300 0 0 {name=l31 sig_type=std_logic lab=n}
N 780 270 780 240 {lab=y}
C {lab_pin.sym} 780 240 0 1 {name=l32 sig_type=std_logic lab=y}
N 780 330 780 360 {lab=x}
C {lab_pin.sym} 780 360 0 1 {name=l33 sig_type=std_logic lab=x}
N 780 300 820 300 {lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.6u: in series with MN4, y falls only once nd has risen. Weak as MP3} 870 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 480 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 740 480 700 480 {lab=nd}
C {lab_pin.sym} 700 480 0 0 {name=l35 sig_type=std_logic lab=nd}
N 780 450 780 420 {lab=x}
C {lab_pin.sym} 780 420 0 1 {name=l36 sig_type=std_logic lab=x}
N 780 510 780 540 {lab=vss}
C {lab_pin.sym} 780 540 0 1 {name=l37 sig_type=std_logic lab=vss}
N 780 480 820 480 {lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.6u: as MN3} 870 440 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -440 0 0 {name=MP5
l=0.13u
w=10u
ng=4
m=1
as=2.65p
ad=1.9p
ps=17.12u
pd=11.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1500 -440 1460 -440 {lab=y}
C {lab_pin.sym} 1460 -440 0 0 {name=l39 sig_type=std_logic lab=y}
N 1540 -470 1540 -500 {lab=vdd}
C {lab_pin.sym} 1540 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 1540 -410 1540 -380 {lab=ser}
C {lab_pin.sym} 1540 -380 0 1 {name=l41 sig_type=std_logic lab=ser}
N 1540 -440 1580 -440 {lab=vdd}
C {lab_pin.sym} 1580 -440 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {10u ng=4: ser pull-up, 260 ohm at ss 1.08 V -40 C against the 3.3k gate resistor} 1630 -480 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -260 0 0 {name=MN5
l=0.13u
w=4u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1500 -260 1460 -260 {lab=y}
C {lab_pin.sym} 1460 -260 0 0 {name=l43 sig_type=std_logic lab=y}
N 1540 -290 1540 -320 {lab=ser}
C {lab_pin.sym} 1540 -320 0 1 {name=l44 sig_type=std_logic lab=ser}
N 1540 -230 1540 -200 {lab=vss}
C {lab_pin.sym} 1540 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1540 -260 1580 -260 {lab=vss}
C {lab_pin.sym} 1580 -260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {4u ng=2: ser pull-down, 210 ohm at ss 1.08 V -40 C} 1630 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -60 0 0 {name=MP6
l=0.13u
w=5u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1500 -60 1460 -60 {lab=ser}
C {lab_pin.sym} 1460 -60 0 0 {name=l47 sig_type=std_logic lab=ser}
N 1540 -90 1540 -120 {lab=vdd}
C {lab_pin.sym} 1540 -120 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 1540 -30 1540 0 {lab=shu}
C {lab_pin.sym} 1540 0 0 1 {name=l49 sig_type=std_logic lab=shu}
N 1540 -60 1580 -60 {lab=vdd}
C {lab_pin.sym} 1580 -60 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {5u ng=2: shu pull-up, 520 ohm at ss 1.08 V -40 C against 10k} 1630 -100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 120 0 0 {name=MN6
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1500 120 1460 120 {lab=ser}
C {lab_pin.sym} 1460 120 0 0 {name=l51 sig_type=std_logic lab=ser}
N 1540 90 1540 60 {lab=shu}
C {lab_pin.sym} 1540 60 0 1 {name=l52 sig_type=std_logic lab=shu}
N 1540 150 1540 180 {lab=vss}
C {lab_pin.sym} 1540 180 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1540 120 1580 120 {lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l54 sig_type=std_logic lab=vss}
T {2u ng=1: shu pull-down, 420 ohm at ss 1.08 V -40 C against 10k} 1630 80 0 0 0.22 0.22 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -420 0 0 {name=p3 lab=ser}
C {opin.sym} -400 -380 0 0 {name=p4 lab=shu}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {Junction areas and perimeters are set on every device from its finger geometry} -420 620 0 0 0.22 0.22 {}
T {(end diffusion 0.34u, shared diffusion 0.38u), because the kit symbol does not netlist them.} -420 644 0 0 0.22 0.22 {}
T {Every bit must attenuate before it releases, else a carry such as 7 to 8 passes through less attenuation} -420 668 0 0 0.22 0.22 {}
T {than either code. Rd and MC hold back only the releasing edge, so that the slowest series gate (1 dB bit)} -420 692 0 0 0.22 0.22 {}
T {reaches half swing 0.5 to 0.9 ns after the 4 dB bit's shunt gate over the five corners. After an attenuating} -420 716 0 0 0.22 0.22 {}
T {edge nd needs about 2 ns to fall, so a bit that releases sooner than that gets a shorter delay.} -420 740 0 0 0.22 0.22 {}
