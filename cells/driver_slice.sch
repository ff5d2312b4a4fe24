v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MP1
l=0.13u
w=20u
ng=8
m=1
as=4.55p
ad=3.8p
ps=28.64u
pd=23.04u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -440 -60 -440 {lab=d}
C {lab_pin.sym} -60 -440 0 0 {name=l1 sig_type=std_logic lab=d}
N 20 -470 20 -500 {lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -410 20 -380 {lab=mid}
C {lab_pin.sym} 20 -380 0 1 {name=l3 sig_type=std_logic lab=mid}
N 20 -440 60 -440 {lab=vdd}
C {lab_pin.sym} 60 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20u ng=8: one of two in series pulling ser up,} 110 -480 0 0 0.22 0.22 {}
T {265 ohm for the pair at ss 1.08 V -40 C,} 110 -458 0 0 0.22 0.22 {}
T {under 10% of the 3k gate resistor} 110 -436 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP2
l=0.13u
w=20u
ng=8
m=1
as=4.55p
ad=3.8p
ps=28.64u
pd=23.04u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -20 -260 -60 -260 {lab=pd}
C {lab_pin.sym} -60 -260 0 0 {name=l5 sig_type=std_logic lab=pd}
N 20 -290 20 -320 {lab=mid}
C {lab_pin.sym} 20 -320 0 1 {name=l6 sig_type=std_logic lab=mid}
N 20 -230 20 -200 {lab=ser}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=ser}
N 20 -260 60 -260 {lab=vdd}
C {lab_pin.sym} 60 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {20u ng=8: as MP1. Placed next to ser so that} 110 -300 0 0 0.22 0.22 {}
T {mid is already at vdd when pd is released} 110 -278 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN1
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
N -20 -60 -60 -60 {lab=d}
C {lab_pin.sym} -60 -60 0 0 {name=l9 sig_type=std_logic lab=d}
N 20 -90 20 -120 {lab=ser}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=ser}
N 20 -30 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vss}
N 20 -60 60 -60 {lab=vss}
C {lab_pin.sym} 60 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4u ng=2: pulls ser down alone,} 110 -100 0 0 0.22 0.22 {}
T {210 ohm at ss 1.08 V -40 C against 3k} 110 -78 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2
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
N -20 120 -60 120 {lab=pd}
C {lab_pin.sym} -60 120 0 0 {name=l13 sig_type=std_logic lab=pd}
N 20 90 20 60 {lab=ser}
C {lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=ser}
N 20 150 20 180 {lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 120 60 120 {lab=vss}
C {lab_pin.sym} 60 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4u ng=2: as MN1, for pd} 110 80 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -260 0 0 {name=MP3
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
N 740 -260 700 -260 {lab=ser}
C {lab_pin.sym} 700 -260 0 0 {name=l17 sig_type=std_logic lab=ser}
N 780 -290 780 -320 {lab=vdd}
C {lab_pin.sym} 780 -320 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 780 -230 780 -200 {lab=shu}
C {lab_pin.sym} 780 -200 0 1 {name=l19 sig_type=std_logic lab=shu}
N 780 -260 820 -260 {lab=vdd}
C {lab_pin.sym} 820 -260 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {5u ng=2: shu pull-up, 560 ohm at} 870 -300 0 0 0.22 0.22 {}
T {ss 1.08 V -40 C against 10k} 870 -278 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 0 {name=MN3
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
N 740 -60 700 -60 {lab=ser}
C {lab_pin.sym} 700 -60 0 0 {name=l21 sig_type=std_logic lab=ser}
N 780 -90 780 -120 {lab=shu}
C {lab_pin.sym} 780 -120 0 1 {name=l22 sig_type=std_logic lab=shu}
N 780 -30 780 0 {lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l23 sig_type=std_logic lab=vss}
N 780 -60 820 -60 {lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2u ng=1: shu pull-down, 470 ohm at} 870 -100 0 0 0.22 0.22 {}
T {ss 1.08 V -40 C against 10k} 870 -78 0 0 0.22 0.22 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -420 0 0 {name=p3 lab=ser}
C {opin.sym} -400 -380 0 0 {name=p4 lab=shu}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {driver_slice: NOR2 of d and pd drives ser, an inverter on ser drives shu} -420 -600 0 0 0.3 0.3 {}
T {Junction areas and perimeters are set on every device from its finger geometry} -420 220 0 0 0.22 0.22 {}
T {(end diffusion 0.34u, shared diffusion 0.38u), because the kit symbol does not netlist them.} -420 244 0 0 0.22 0.22 {}
T {Settled leakage is about 1 nA per slice at tt. After d rises, node mid drains slowly through MP2,} -420 268 0 0 0.22 0.22 {}
T {and the slice still draws about 8 nA 25 ns later. Neither bears on the widths, which the slow corner sets.} -420 292 0 0 0.22 0.22 {}
