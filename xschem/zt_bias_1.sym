v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBIAS dir=out}
T {VBIAS} 75 -6 0 1 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VCC dir=inout}
T {VCC} -30 -36 0 0 0.2 0.2 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VEE dir=inout}
T {VEE} -30 24 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 60 -60 0 0 0.2 0.2 {}
