v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 -60 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 40 -60 40 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -40 40 -40 60 {}
L 4 40 40 40 60 {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=hp dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=lpa dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=lpb dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=ser dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=shu dir=in}
B 5 37.5 57.5 42.5 62.5 {name=rfgnd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {in} -55 -6 0 0 0.15 0.15 {}
T {out} 55 -6 0 1 0.15 0.15 {}
T {hp} 0 -37 0 0 0.15 0.15 {}
T {lpa} -40 -37 0 0 0.15 0.15 {}
T {lpb} 40 -37 0 1 0.15 0.15 {}
T {ser} -40 25 0 0 0.15 0.15 {}
T {shu} -20 25 0 0 0.15 0.15 {}
T {vss} 20 25 0 1 0.15 0.15 {}
T {rfgnd} 40 25 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
