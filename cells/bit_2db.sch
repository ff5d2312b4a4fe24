v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit_2db: switched T, 2 dB} -560 -520 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=in}
C {iopin.sym} -520 -380 0 1 {name=p2 lab=out}
C {ipin.sym} -520 -340 0 0 {name=p3 lab=ser}
C {ipin.sym} -520 -300 0 0 {name=p4 lab=shu}
C {iopin.sym} -520 -260 0 1 {name=p5 lab=gnd}
C {iopin.sym} -520 -220 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Ms l=0.13u w=119.52u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
as=23.46p ad=22.71p ps=143.3u pd=137.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=in}
C {lab_pin.sym} -20 -300 0 1 {name=l7 lab=gs}
C {lab_pin.sym} 20 -270 0 0 {name=l8 lab=out}
C {lab_pin.sym} 20 -300 0 0 {name=l9 lab=vss}
T {Ron 5.5 ohm, reference path 4.1 ohm with the T. Sized on the drawn core: wider makes the reference loss follow Ron less, narrower adds less off capacitance and lead} 60 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -300 0 0 {name=Rgs w=0.5e-6 l=1.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -330 0 0 {name=l10 lab=ser}
C {lab_pin.sym} -160 -270 0 0 {name=l11 lab=gs}
T {3.3 kOhm keeps the gate floating at RF and RC near 0.6 ns for wake-up} -135 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -160 -60 0 0 {name=R1 w=6e-6 l=5.80e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -90 0 0 {name=l12 lab=in}
C {lab_pin.sym} -160 -30 0 0 {name=l13 lab=mid}
T {8.1 ohm, T arm sized with the shunt arm so the step holds over corners and crossings} -135 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 160 -60 0 0 {name=R2 w=6e-6 l=5.80e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -90 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 160 -30 0 0 {name=l15 lab=out}
T {8.1 ohm, T drawn symmetric} 185 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=Rsh w=1e-6 l=19.53e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l16 lab=mid}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=sh}
T {145 ohm, with Mp sets the 2 dB step} 25 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mp l=0.13u w=34.92u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
as=7.508p ad=6.635p ps=45.9u pd=39.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=sh}
C {lab_pin.sym} -20 280 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 20 310 0 0 {name=l20 lab=gnd}
C {lab_pin.sym} 20 280 0 0 {name=l21 lab=vss}
T {Ron 18.9 ohm, a small part of the shunt arm, since Ron and rsil part ways at the crossings} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 280 0 0 {name=Rgp w=0.5e-6 l=3.40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 250 0 0 {name=l22 lab=shu}
C {lab_pin.sym} -160 310 0 0 {name=l23 lab=gp}
T {10 kOhm, shunt gate floats at RF} -135 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 100 0 0 {name=Ca model=cap_cmim w=4.19e-6 l=4.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l24 lab=mid}
C {lab_pin.sym} 480 130 0 0 {name=l25 lab=x}
T {27 fF, lag into mid while Mp is on} 505 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 280 0 0 {name=Cb model=cap_cmim w=19.17e-6 l=19.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l26 lab=sh}
C {lab_pin.sym} 480 310 0 0 {name=l27 lab=x}
T {554 fF, grounded through Mp when attenuating, floats in the reference state} 505 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 760 280 0 0 {name=Rs w=0.5e-6 l=29.53e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 250 0 0 {name=l28 lab=x}
C {lab_pin.sym} 760 310 0 0 {name=l29 lab=gnd}
T {423 ohm sets the depth of the correction and keeps it off the reference path} 785 270 0 0 0.2 0.2 {}
C {code_shown.sym} -560 480 0 0 {name=node_capacitance only_toplevel=false value="* node capacitance 122 fF: section of the extracted core between its coil pins, reference state, 32 GHz, tt, both sides"}
