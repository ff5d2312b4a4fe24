* three-finger switch, one shunt finger and a pmos pair, written in Magic's form
.subckt cell in out g vdd vss
X0 in g out vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2.5u l=0.13u pre_layout=0
X1 out g in vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X2 in g out vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2.5u l=0.13u pre_layout=0
X3 out vss vss vss sg13_lv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X4 vdd g out vdd sg13_lv_pmos ad=0.7p pd=4.5u as=0.45p ps=2.9u w=2.5u l=0.13u pre_layout=0
X5 out g vdd vdd sg13_lv_pmos ad=0.45p pd=2.9u as=0.7p ps=4.5u w=2.5u l=0.13u pre_layout=0
X6 in vss vss rsil w=1u l=4u b=0
Cw0 in vss 1.25e-15
Cw1 g out 3.1e-16
.ends cell
