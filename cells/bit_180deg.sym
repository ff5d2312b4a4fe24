v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 -40 60 -40 80 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 40 60 40 80 {}
B 4 -80 -60 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=hp dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=lpa dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=lpb dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=ser dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=shu dir=in}
B 5 17.5 77.5 22.5 82.5 {name=rfgnd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {in} -75 -6 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {hp} 0 -57 0 0 0.15 0.15 {}
T {ser} -40 -57 0 0 0.15 0.15 {}
T {shu} 40 -57 0 1 0.15 0.15 {}
T {lpa} -40 45 0 0 0.15 0.15 {}
T {vss} -20 45 0 0 0.15 0.15 {}
T {rfgnd} 20 45 0 1 0.15 0.15 {}
T {lpb} 40 45 0 1 0.15 0.15 {}
T {@symname} -50 -25 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
