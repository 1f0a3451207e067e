v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBIAS dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VEE dir=inout}
T {VBIAS} 55 -6 0 1 0.2 0.2 {}
T {VCC} -10 -36 0 0 0.2 0.2 {}
T {VEE} -10 24 0 0 0.2 0.2 {}
T {@symname} -50 -22 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
