v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit_180deg: switched high-pass T and low-pass pi, 180 deg} -560 -720 0 0 0.4 0.4 {}
C {iopin.sym} -520 -620 0 1 {name=p1 lab=in}
C {iopin.sym} -520 -580 0 1 {name=p2 lab=out}
C {iopin.sym} -520 -540 0 1 {name=p3 lab=hp}
C {iopin.sym} -520 -500 0 1 {name=p4 lab=lpa}
C {iopin.sym} -520 -460 0 1 {name=p5 lab=lpb}
C {ipin.sym} -520 -420 0 0 {name=p6 lab=ser}
C {ipin.sym} -520 -380 0 0 {name=p7 lab=shu}
C {iopin.sym} -520 -340 0 1 {name=p8 lab=rfgnd}
C {iopin.sym} -520 -300 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Ms1 l=0.13u w=160.55u ng=65 m=1 model=sg13_lv_nmos spiceprefix=X
as=30.875p ad=30.875p ps=188.02u pd=188.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -530 0 0 {name=l10 lab=in}
C {lab_pin.sym} -20 -500 0 1 {name=l11 lab=gs1}
C {lab_pin.sym} 20 -470 0 0 {name=l12 lab=ha}
C {lab_pin.sym} 20 -500 0 0 {name=l13 lab=vss}
T {Ron 4.1 ohm. Wider cuts its loss, but its junction and off capacitance at in and out pull the T's lead down and spoil the match; sized with C1 and the coils on the extracted core} 60 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -500 0 0 {name=Rgs1 w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -530 0 0 {name=l20 lab=ser}
C {lab_pin.sym} -160 -470 0 0 {name=l21 lab=gs1}
T {1.9 kOhm keeps the gate floating at RF and RC near 0.5 ns with 257 fF of gate, so the pair settles inside the 4 ns switching row} -135 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Ms2 l=0.13u w=160.55u ng=65 m=1 model=sg13_lv_nmos spiceprefix=X
as=30.875p ad=30.875p ps=188.02u pd=188.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l30 lab=out}
C {lab_pin.sym} -20 -300 0 1 {name=l31 lab=gs2}
C {lab_pin.sym} 20 -270 0 0 {name=l32 lab=hb}
C {lab_pin.sym} 20 -300 0 0 {name=l33 lab=vss}
T {as Ms1, the T drawn symmetric} 60 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -300 0 0 {name=Rgs2 w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -330 0 0 {name=l40 lab=ser}
C {lab_pin.sym} -160 -270 0 0 {name=l41 lab=gs2}
T {as Rgs1} -135 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -500 0 0 {name=C1 model=cap_cmim w=12.77e-6 l=12.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -530 0 0 {name=l50 lab=hp}
C {lab_pin.sym} 480 -470 0 0 {name=l51 lab=ha}
T {247 fF series arm, its top plate on the coil node hp so the bottom plate's capacitance sits at ha beside the switch's; sized with C3 on the step at 31, 32 and 33 GHz so the two paths' slopes cancel} 505 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=C2 model=cap_cmim w=12.77e-6 l=12.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l60 lab=hp}
C {lab_pin.sym} 480 -270 0 0 {name=l61 lab=hb}
T {as C1} 505 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mp1 l=0.13u w=4.94u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.6796p ad=0.9386p ps=11.24u pd=5.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 0 {name=l70 lab=ha}
C {lab_pin.sym} -20 -100 0 1 {name=l71 lab=gp1}
C {lab_pin.sym} 20 -70 0 0 {name=l72 lab=rfgnd}
C {lab_pin.sym} 20 -100 0 0 {name=l73 lab=vss}
T {133 ohm on: grounds an idle end and returns it to DC, and adds little off capacitance to the live path} 60 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -100 0 0 {name=Rgp1 w=0.5e-6 l=3.40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -130 0 0 {name=l80 lab=shu}
C {lab_pin.sym} -160 -70 0 0 {name=l81 lab=gp1}
T {11 kOhm, shunt gate floats at RF} -135 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mp2 l=0.13u w=4.94u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.6796p ad=0.9386p ps=11.24u pd=5.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 0 {name=l90 lab=hb}
C {lab_pin.sym} -20 100 0 1 {name=l91 lab=gp2}
C {lab_pin.sym} 20 130 0 0 {name=l92 lab=rfgnd}
C {lab_pin.sym} 20 100 0 0 {name=l93 lab=vss}
T {as Mp1} 60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 100 0 0 {name=Rgp2 w=0.5e-6 l=3.40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 70 0 0 {name=l100 lab=shu}
C {lab_pin.sym} -160 130 0 0 {name=l101 lab=gp2}
T {as Rgp1} -135 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ms3 l=0.13u w=200.07u ng=81 m=1 model=sg13_lv_nmos spiceprefix=X
as=38.3838p ad=38.3838p ps=233.62u pd=233.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l110 lab=in}
C {lab_pin.sym} -20 300 0 1 {name=l111 lab=gs3}
C {lab_pin.sym} 20 330 0 0 {name=l112 lab=lpa}
C {lab_pin.sym} 20 300 0 0 {name=l113 lab=vss}
T {Ron 3.3 ohm, wider than Ms1: the pi path's own loss then matches the T's, and its off capacitance is part of the pi's shunt arms} 60 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 300 0 0 {name=Rgs3 w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 270 0 0 {name=l120 lab=shu}
C {lab_pin.sym} -160 330 0 0 {name=l121 lab=gs3}
T {as Rgs1} -135 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Ms4 l=0.13u w=200.07u ng=81 m=1 model=sg13_lv_nmos spiceprefix=X
as=38.3838p ad=38.3838p ps=233.62u pd=233.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 0 {name=l130 lab=out}
C {lab_pin.sym} -20 500 0 1 {name=l131 lab=gs4}
C {lab_pin.sym} 20 530 0 0 {name=l132 lab=lpb}
C {lab_pin.sym} 20 500 0 0 {name=l133 lab=vss}
T {as Ms3} 60 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 500 0 0 {name=Rgs4 w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 470 0 0 {name=l140 lab=shu}
C {lab_pin.sym} -160 530 0 0 {name=l141 lab=gs4}
T {as Rgs1} -135 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=C3 model=cap_cmim w=9.09e-6 l=9.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l150 lab=lpa}
C {lab_pin.sym} 480 330 0 0 {name=l151 lab=rfgnd}
T {125 fF shunt arm: with the switch capacitance the pi lags by the rest of the step} 505 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=C4 model=cap_cmim w=9.09e-6 l=9.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l160 lab=lpb}
C {lab_pin.sym} 480 530 0 0 {name=l161 lab=rfgnd}
T {as C3, the pi drawn symmetric} 505 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mp3 l=0.13u w=4.94u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.6796p ad=0.9386p ps=11.24u pd=5.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 0 {name=l170 lab=lpa}
C {lab_pin.sym} -20 700 0 1 {name=l171 lab=gp3}
C {lab_pin.sym} 20 730 0 0 {name=l172 lab=rfgnd}
C {lab_pin.sym} 20 700 0 0 {name=l173 lab=vss}
T {as Mp1, for the idle pi} 60 675 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 700 0 0 {name=Rgp3 w=0.5e-6 l=2.27e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 670 0 0 {name=l180 lab=ser}
C {lab_pin.sym} -160 730 0 0 {name=l181 lab=gp3}
T {7.7 kOhm, shunt gate floats at RF} -135 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mp4 l=0.13u w=4.94u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.6796p ad=0.9386p ps=11.24u pd=5.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l190 lab=lpb}
C {lab_pin.sym} -20 900 0 1 {name=l191 lab=gp4}
C {lab_pin.sym} 20 930 0 0 {name=l192 lab=rfgnd}
C {lab_pin.sym} 20 900 0 0 {name=l193 lab=vss}
T {as Mp3} 60 875 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 900 0 0 {name=Rgp4 w=0.5e-6 l=2.27e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 870 0 0 {name=l200 lab=ser}
C {lab_pin.sym} -160 930 0 0 {name=l201 lab=gp4}
T {as Rgp3} -135 890 0 0 0.2 0.2 {}
C {code_shown.sym} -560 1060 0 0 {name=coils only_toplevel=false value="* coils outside: 203.6 pH from hp to the bit's RF ground, 193.7 pH from lpa to lpb, both Q 15"}
