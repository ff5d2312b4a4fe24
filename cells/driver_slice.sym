v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ser dir=out}
B 5 97.5 17.5 102.5 22.5 {name=shu dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -75 -26 0 0 0.2 0.2 {}
T {pd} -75 14 0 0 0.2 0.2 {}
T {ser} 75 -26 0 1 0.2 0.2 {}
T {shu} 75 14 0 1 0.2 0.2 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
