v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_term50_1  50 ohm termination of an output pair} -200 -900 0 0 0.5 0.5 {}
T {rppd bodies on VEE (body=VEE)} -40 -452 0 0 0.3 0.3 {}
T {VBIAS track, no connection in this cell} -40 -392 0 0 0.3 0.3 {}
N -100 -760 100 -760 {lab=VCC}
N 100 -760 300 -760 {lab=VCC}
N 100 -760 100 -730 {lab=VCC}
N 300 -760 300 -730 {lab=VCC}
N 100 -670 100 -600 {lab=A}
N -100 -600 100 -600 {lab=A}
N 300 -670 300 -520 {lab=AN}
N -100 -520 300 -520 {lab=AN}
N -100 -380 -60 -380 {lab=VBIAS}
N -100 -440 -60 -440 {lab=VEE}
C {ipin.sym} -100 -600 0 0 {name=p1 lab=A}
C {ipin.sym} -100 -520 0 0 {name=p2 lab=AN}
C {ipin.sym} -100 -380 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -100 -760 0 1 {name=p4 lab=VCC}
C {iopin.sym} -100 -440 0 1 {name=p5 lab=VEE}
C {sg13g2_pr/rppd.sym} 100 -700 0 1 {name=RA
w=10e-6
l=1.59e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=RAN
w=10e-6
l=1.59e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
