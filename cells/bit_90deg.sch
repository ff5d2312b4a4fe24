v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit_90deg: switched high-pass T and low-pass pi, 90 deg} -560 -520 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=in}
C {iopin.sym} -520 -380 0 1 {name=p2 lab=out}
C {iopin.sym} -520 -340 0 1 {name=p3 lab=hp}
C {iopin.sym} -520 -300 0 1 {name=p4 lab=lpa}
C {iopin.sym} -520 -260 0 1 {name=p5 lab=lpb}
C {ipin.sym} -520 -220 0 0 {name=p6 lab=ser}
C {ipin.sym} -520 -180 0 0 {name=p7 lab=shu}
C {iopin.sym} -520 -140 0 1 {name=p8 lab=rfgnd}
C {iopin.sym} -520 -100 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mha l=0.13u w=79.04u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
as=15.7586p ad=15.0176p ps=96.74u pd=91.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l_Mha_d lab=in}
C {lab_pin.sym} -20 -300 0 1 {name=l_Mha_g lab=gha}
C {lab_pin.sym} 20 -270 0 0 {name=l_Mha_s lab=ha}
C {lab_pin.sym} 20 -300 0 0 {name=l_Mha_b lab=vss}
T {Ron 8.3 ohm at tt; narrower loses more, wider adds port capacitance that the step cannot absorb} 60 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -300 0 0 {name=Rha w=0.5e-6 l=0.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -330 0 0 {name=l_Rha_a lab=ser}
C {lab_pin.sym} -160 -270 0 0 {name=l_Rha_b lab=gha}
T {3.0 kOhm keeps the gate floating at RF and the gate RC near 0.4 ns} -135 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=Mhb l=0.13u w=79.04u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
as=15.7586p ad=15.0176p ps=96.74u pd=91.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 0 {name=l_Mhb_d lab=out}
C {lab_pin.sym} -20 -140 0 1 {name=l_Mhb_g lab=ghb}
C {lab_pin.sym} 20 -110 0 0 {name=l_Mhb_s lab=hb}
C {lab_pin.sym} 20 -140 0 0 {name=l_Mhb_b lab=vss}
T {Ron and off capacitance as Mha, path drawn symmetric} 60 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 -140 0 0 {name=Rhb w=0.5e-6 l=0.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -170 0 0 {name=l_Rhb_a lab=ser}
C {lab_pin.sym} -160 -110 0 0 {name=l_Rhb_b lab=ghb}
T {as Rha} -135 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=Mla l=0.13u w=81.51u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X
as=15.8574p ad=15.8574p ps=96.82u pd=96.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -10 0 0 {name=l_Mla_d lab=in}
C {lab_pin.sym} -20 20 0 1 {name=l_Mla_g lab=gla}
C {lab_pin.sym} 20 50 0 0 {name=l_Mla_s lab=lpa}
C {lab_pin.sym} 20 20 0 0 {name=l_Mla_b lab=vss}
T {Ron 8.0 ohm at tt, matched to the high-pass path so the two states lose alike} 60 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 20 0 0 {name=Rla w=0.5e-6 l=0.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -10 0 0 {name=l_Rla_a lab=shu}
C {lab_pin.sym} -160 50 0 0 {name=l_Rla_b lab=gla}
T {as Rha} -135 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=Mlb l=0.13u w=81.51u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X
as=15.8574p ad=15.8574p ps=96.82u pd=96.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 150 0 0 {name=l_Mlb_d lab=out}
C {lab_pin.sym} -20 180 0 1 {name=l_Mlb_g lab=glb}
C {lab_pin.sym} 20 210 0 0 {name=l_Mlb_s lab=lpb}
C {lab_pin.sym} 20 180 0 0 {name=l_Mlb_b lab=vss}
T {as Mla, path drawn symmetric} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 180 0 0 {name=Rlb w=0.5e-6 l=0.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 150 0 0 {name=l_Rlb_a lab=shu}
C {lab_pin.sym} -160 210 0 0 {name=l_Rlb_b lab=glb}
T {as Rha} -135 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Msha l=0.13u w=29.64u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.3726p ad=5.6316p ps=39.74u pd=34.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 310 0 0 {name=l_Msha_d lab=ha}
C {lab_pin.sym} -20 340 0 1 {name=l_Msha_g lab=gsha}
C {lab_pin.sym} 20 370 0 0 {name=l_Msha_s lab=rfgnd}
C {lab_pin.sym} 20 340 0 0 {name=l_Msha_b lab=vss}
T {grounds the idle high-pass ends; kept small, its off capacitance loads the T in the reference state} 60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 340 0 0 {name=Rsha w=0.5e-6 l=2.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 310 0 0 {name=l_Rsha_a lab=shu}
C {lab_pin.sym} -160 370 0 0 {name=l_Rsha_b lab=gsha}
T {7.9 kOhm, shunt gate floats at RF} -135 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mshb l=0.13u w=29.64u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.3726p ad=5.6316p ps=39.74u pd=34.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 0 {name=l_Mshb_d lab=hb}
C {lab_pin.sym} -20 500 0 1 {name=l_Mshb_g lab=gshb}
C {lab_pin.sym} 20 530 0 0 {name=l_Mshb_s lab=rfgnd}
C {lab_pin.sym} 20 500 0 0 {name=l_Mshb_b lab=vss}
T {as Msha} 60 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 500 0 0 {name=Rshb w=0.5e-6 l=2.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 470 0 0 {name=l_Rshb_a lab=shu}
C {lab_pin.sym} -160 530 0 0 {name=l_Rshb_b lab=gshb}
T {as Rsha} -135 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Msla l=0.13u w=44.46u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.1884p ad=8.4474p ps=56.84u pd=51.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 0 {name=l_Msla_d lab=lpa}
C {lab_pin.sym} -20 660 0 1 {name=l_Msla_g lab=gsla}
C {lab_pin.sym} 20 690 0 0 {name=l_Msla_s lab=rfgnd}
C {lab_pin.sym} 20 660 0 0 {name=l_Msla_b lab=vss}
T {grounds the idle pi ends; its off capacitance is part of the pi shunt arm} 60 635 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 660 0 0 {name=Rsla w=0.5e-6 l=1.51e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 630 0 0 {name=l_Rsla_a lab=ser}
C {lab_pin.sym} -160 690 0 0 {name=l_Rsla_b lab=gsla}
T {5.2 kOhm, shunt gate floats at RF; RC near 0.37 ns with 71 fF of gate} -135 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=Mslb l=0.13u w=44.46u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.1884p ad=8.4474p ps=56.84u pd=51.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 790 0 0 {name=l_Mslb_d lab=lpb}
C {lab_pin.sym} -20 820 0 1 {name=l_Mslb_g lab=gslb}
C {lab_pin.sym} 20 850 0 0 {name=l_Mslb_s lab=rfgnd}
C {lab_pin.sym} 20 820 0 0 {name=l_Mslb_b lab=vss}
T {as Msla} 60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 820 0 0 {name=Rslb w=0.5e-6 l=1.51e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 790 0 0 {name=l_Rslb_a lab=ser}
C {lab_pin.sym} -160 850 0 0 {name=l_Rslb_b lab=gslb}
T {as Rsla} -135 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=Cha model=cap_cmim w=26.30e-6 l=26.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l_Cha_a lab=hp}
C {lab_pin.sym} 900 -270 0 0 {name=l_Cha_b lab=ha}
T {1042 fF, a few ohms at 32 GHz, so the centre coil against the switch capacitance sets the lead and the MIM corners barely move it; its top plate on the coil node hp, so the bottom plate's capacitance sits at ha beside the switch's} 925 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -140 0 0 {name=Chb model=cap_cmim w=26.30e-6 l=26.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -170 0 0 {name=l_Chb_a lab=hp}
C {lab_pin.sym} 900 -110 0 0 {name=l_Chb_b lab=hb}
T {as Cha, T drawn symmetric} 925 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 20 0 0 {name=Cla model=cap_cmim w=1.20e-6 l=1.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -10 0 0 {name=l_Cla_a lab=lpa}
C {lab_pin.sym} 900 50 0 0 {name=l_Cla_b lab=rfgnd}
T {2.4 fF, the smallest drawable; the switch capacitance at lpa and lpb already exceeds the shunt arm} 925 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 180 0 0 {name=Clb model=cap_cmim w=1.20e-6 l=1.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 150 0 0 {name=l_Clb_a lab=lpb}
C {lab_pin.sym} 900 210 0 0 {name=l_Clb_b lab=rfgnd}
T {as Cla, pi drawn symmetric} 925 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=Rda w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -330 0 0 {name=l_Rda_a lab=ha}
C {lab_pin.sym} 1300 -270 0 0 {name=l_Rda_b lab=hp}
T {330 ohm across Cha returns ha, and the port behind the on series switch, to DC through the shunt coil. Cha is a few ohms at 32 GHz, so it dissipates almost nothing, and it drains Cha in about 0.5 ns after a change} 1325 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -140 0 0 {name=Rdb w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -170 0 0 {name=l_Rdb_a lab=hp}
C {lab_pin.sym} 1300 -110 0 0 {name=l_Rdb_b lab=hb}
T {as Rda, across Chb} 1325 -150 0 0 0.2 0.2 {}
C {code_shown.sym} -560 1060 0 0 {name=coils only_toplevel=false value="* coils outside the leaf: hp to the bit's RF ground 207 pH, lpa to lpb 340.6 pH; its ports take about 140 pH of line coil each"}
