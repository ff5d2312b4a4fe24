v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit_22p5deg: series capacitor bypassed and shunt capacitor switched in, 22.5 deg} -560 -520 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=in}
C {iopin.sym} -520 -380 0 1 {name=p2 lab=out}
C {ipin.sym} -520 -340 0 0 {name=p3 lab=shu}
C {iopin.sym} -520 -300 0 1 {name=p4 lab=rfgnd}
C {iopin.sym} -520 -260 0 1 {name=p5 lab=vss}
T {In the reference state the series capacitor leads by about 11 deg; switched, Mb bypasses it and the shunt arm lags by about 11 deg.} -560 -480 0 0 0.2 0.2 {}
T {Both states hold a MIM capacitor in the path, so a capacitor corner moves them the same way and the step holds; over the band the lead falls as the lag rises.} -560 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -160 -60 0 0 {name=Ra w=6e-6 l=2.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -90 0 0 {name=l1 lab=in}
C {lab_pin.sym} -160 -30 0 0 {name=l2 lab=m}
T {3.8 ohm in the reference path, rising with heat as Ron does. Less than an even loss asks for (the switched state stays 0.4 to 0.6 dB lower on the extracted core), since every ohm here adds to the mean loss, the tighter row} -135 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -60 0 0 {name=Cs model=cap_cmim w=11.77e-6 l=11.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -90 0 0 {name=l3 lab=m}
C {lab_pin.sym} 160 -30 0 0 {name=l4 lab=out}
T {210 fF, with the off capacitance of Mb across it: the lead that tracks the shunt arm's lag} 185 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mb l=0.13u w=107.5u ng=43 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.8p ad=20.8p ps=126.64u pd=126.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=in}
C {lab_pin.sym} -20 -300 0 1 {name=l6 lab=gb}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
T {Ron 6.1 ohm. Wider loses less but puts more untracked capacitance across Cs and on the ports} 60 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -300 0 0 {name=Rgb w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -330 0 0 {name=l9 lab=shu}
C {lab_pin.sym} -160 -270 0 0 {name=l10 lab=gb}
T {1.9 kOhm, gate floats at RF, RC near 0.33 ns with 172 fF of gate} -135 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=Cp model=cap_cmim w=6.50e-6 l=6.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -90 0 0 {name=l11 lab=out}
C {lab_pin.sym} 480 -30 0 0 {name=l12 lab=x}
T {64 fF, the lag of the switched state; sized with Cs to centre the step over the capacitor corners} 505 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=Mp l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
as=15.95p ad=15.2p ps=97.76u pd=92.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 150 0 0 {name=l13 lab=x}
C {lab_pin.sym} 460 180 0 1 {name=l14 lab=gp}
C {lab_pin.sym} 500 210 0 0 {name=l15 lab=rfgnd}
C {lab_pin.sym} 500 180 0 0 {name=l16 lab=vss}
T {Ron 8.2 ohm, small beside Cp; wider adds off capacitance that Cp does not track} 540 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 180 0 0 {name=Rgp w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 150 0 0 {name=l17 lab=shu}
C {lab_pin.sym} 320 210 0 0 {name=l18 lab=gp}
T {1.9 kOhm, gate floats at RF, RC near 0.25 ns with 128 fF of gate} 345 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 400 0 0 {name=Rx w=0.5e-6 l=7.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 370 0 0 {name=l19 lab=x}
C {lab_pin.sym} 480 430 0 0 {name=l20 lab=vss}
T {23 kOhm DC return for x while Mp is off} 505 390 0 0 0.2 0.2 {}
C {code_shown.sym} -560 520 0 0 {name=port_coils only_toplevel=false value="* ports: a coil of about 160 pH on each side absorbs the capacitance of Mb at in and out"}
