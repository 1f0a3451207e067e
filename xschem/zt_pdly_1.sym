v {xschem version=3.4.7 file_version=1.2}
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
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
T {A} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=AN dir=in}
T {AN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SA[5:0] dir=in}
T {SA[5:0]} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SB[5:0] dir=in}
T {SB[5:0]} -75 34 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
T {Y} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=YN dir=out}
T {YN} 75 -6 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VCC dir=inout}
T {VCC} -30 -56 0 0 0.2 0.2 {}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VBIAS dir=in}
T {VBIAS} -30 44 0 0 0.2 0.2 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=VEE dir=inout}
T {VEE} 10 44 0 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.25 0.25 {}
T {@name} 60 -80 0 0 0.2 0.2 {}
