v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -20 60 -20 80 {}
L 4 0 -80 0 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=AN dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VEE dir=inout}
T {A} -55 -26 0 0 0.2 0.2 {}
T {AN} -55 14 0 0 0.2 0.2 {}
T {VBIAS} -30 40 0 0 0.15 0.15 {}
T {VCC} -10 -56 0 0 0.2 0.2 {}
T {VEE} 12 40 0 0 0.15 0.15 {}
T {@symname} -45 -8 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
