v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_bias_1  Bias generator for the VBIAS rail} -200 -900 0 0 0.5 0.5 {}
T {reference} -60 -560 0 0 0.4 0.4 {}
T {replica} -60 -330 0 0 0.4 0.4 {}
T {follower} 440 -820 0 0 0.4 0.4 {}
N -100 -760 200 -760 {lab=VCC}
N 200 -760 500 -760 {lab=VCC}
N 200 -760 200 -730 {lab=VCC}
N 500 -760 500 -730 {lab=VCC}
N -100 60 200 60 {lab=VEE}
N 200 0 200 60 {lab=VEE}
N 500 -440 500 -400 {lab=VEE}
N 200 -670 200 -600 {lab=A}
N 200 -600 200 -570 {lab=A}
N 200 -570 200 -550 {lab=A}
N 200 -600 460 -600 {lab=A}
N 160 -520 130 -520 {lab=A}
N 130 -520 130 -570 {lab=A}
N 130 -570 200 -570 {lab=A}
N 200 -490 200 -450 {lab=REF}
N 200 -450 200 -420 {lab=REF}
N 160 -390 130 -390 {lab=REF}
N 130 -390 130 -450 {lab=REF}
N 130 -450 200 -450 {lab=REF}
N 200 -360 200 -300 {lab=ER}
N 200 -240 200 -180 {lab=R1}
N 200 -120 200 -60 {lab=R2}
N 500 -670 500 -630 {lab=CF}
N 500 -570 500 -530 {lab=VBIAS}
N 500 -530 500 -500 {lab=VBIAS}
N 500 -530 640 -530 {lab=VBIAS}
N 200 -520 250 -520 {lab=VEE}
N 200 -390 250 -390 {lab=VEE}
N 500 -600 550 -600 {lab=VEE}
C {opin.sym} 640 -530 0 0 {name=p1 lab=VBIAS}
C {iopin.sym} -100 -760 0 1 {name=p2 lab=VCC}
C {iopin.sym} -100 60 0 1 {name=p3 lab=VEE}
C {sg13g2_pr/rppd.sym} 200 -700 0 1 {name=RREF
w=1.5e-6
l=13.95e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 180 -520 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 180 -390 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 200 -270 0 0 {name=RR1
w=2.5e-6
l=5.35e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RR2
w=2.5e-6
l=5.35e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 -30 0 0 {name=RR3
w=2.5e-6
l=5.35e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -700 0 0 {name=RC
w=1.5e-6
l=13.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 480 -600 0 0 {name=QF
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 500 -470 0 0 {name=RPD
w=1.5e-6
l=16.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -520 0 1 {name=p4 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 250 -390 0 1 {name=p5 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 550 -600 0 1 {name=p6 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 500 -400 0 1 {name=p7 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 340 -600 0 0 {name=p8 lab=A}
C {lab_wire.sym} 180 -450 0 0 {name=p9 lab=REF}
C {lab_wire.sym} 200 -350 3 0 {name=p10 lab=ER}
C {lab_wire.sym} 200 -230 3 0 {name=p11 lab=R1}
C {lab_wire.sym} 200 -110 3 0 {name=p12 lab=R2}
C {lab_wire.sym} 500 -665 3 0 {name=p13 lab=CF}
