v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit_11p25deg: switched shunt capacitance, 11.25 deg} -560 -520 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=rf}
C {ipin.sym} -520 -380 0 0 {name=p2 lab=shu}
C {iopin.sym} -520 -340 0 1 {name=p3 lab=rfgnd}
C {iopin.sym} -520 -300 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=7.75e-6 l=7.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=x}
T {91 fF: the step centred at its ladder node between l2 and l3, over the corners and the band} 25 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=170u ng=68 m=1 model=sg13_lv_nmos spiceprefix=X
as=33.05p ad=32.3p ps=201.44u pd=195.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=x}
C {lab_pin.sym} -20 -60 0 1 {name=l4 lab=g}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=rfgnd}
C {lab_pin.sym} 20 -60 0 0 {name=l6 lab=vss}
T {Ron 3.9 ohm, so the switched state loses little; the off capacitance it adds is part of the reference state, and the line coils around the node turn what is left of the loss difference into no amplitude step} 60 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -60 0 0 {name=Rg w=0.5e-6 l=0.50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -90 0 0 {name=l7 lab=shu}
C {lab_pin.sym} -160 -30 0 0 {name=l8 lab=g}
T {1.9 kOhm, gate floats at RF, RC near 0.53 ns with 272 fF of gate} -135 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=Rx w=0.5e-6 l=7.00e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=x}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=vss}
T {23 kOhm DC return for x while M1 is off} 25 150 0 0 0.2 0.2 {}
C {code_shown.sym} -560 300 0 0 {name=node_capacitance only_toplevel=false value="* node l2b of the core, between the line coils l2 and l3 (about 178 and 183 pH)"}
