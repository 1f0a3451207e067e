v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_buf_1  Current-mode buffer, Y = A} -200 -580 0 0 0.5 0.5 {}
C {ipin.sym} -200 -500 0 0 {name=p59 lab=A}
C {ipin.sym} -200 -470 0 0 {name=p60 lab=AN}
C {ipin.sym} -200 -440 0 0 {name=p61 lab=VBIAS}
C {opin.sym} -60 -500 0 0 {name=p62 lab=Y}
C {opin.sym} -60 -470 0 0 {name=p63 lab=YN}
C {iopin.sym} 80 -500 0 0 {name=p64 lab=VCC}
C {iopin.sym} 80 -470 0 0 {name=p65 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RA
w=3.0e-6
l=1.175e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RAN
w=3.0e-6
l=1.175e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 250 -200 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 250 0 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R1A
w=1.2e-6
l=15.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1B
w=1.2e-6
l=15.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 550 -400 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 550 -200 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 550 0 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=R2A
w=2.5e-6
l=12.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2B
w=2.5e-6
l=12.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 850 -200 0 0 {name=Q3A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 850 0 0 0 {name=Q3B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 850 200 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=3
}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RT
w=2.5e-6
l=5.76e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1150 -200 0 0 {name=Q4A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1150 0 0 0 {name=Q4B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RB1
w=0.5e-6
l=6.89e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RB2
w=0.5e-6
l=1.81e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -230 0 1 {name=p1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -170 0 1 {name=p2 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -230 0 1 {name=p3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 100 -170 0 1 {name=p4 sig_type=std_logic lab=AN}
C {lab_pin.sym} 270 -230 0 1 {name=p5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 230 -200 0 0 {name=p6 sig_type=std_logic lab=A}
C {lab_pin.sym} 270 -170 0 1 {name=p7 sig_type=std_logic lab=E1A}
C {lab_pin.sym} 270 -200 0 1 {name=p8 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 270 -30 0 1 {name=p9 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 230 0 0 0 {name=p10 sig_type=std_logic lab=AN}
C {lab_pin.sym} 270 30 0 1 {name=p11 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 270 0 0 1 {name=p12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 400 -230 0 1 {name=p13 sig_type=std_logic lab=E1A}
C {lab_pin.sym} 400 -170 0 1 {name=p14 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 400 -30 0 1 {name=p15 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 400 30 0 1 {name=p16 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 570 -430 0 1 {name=p17 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 530 -400 0 0 {name=p18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 570 -370 0 1 {name=p19 sig_type=std_logic lab=C2}
C {lab_pin.sym} 570 -400 0 1 {name=p20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 570 -230 0 1 {name=p21 sig_type=std_logic lab=C2}
C {lab_pin.sym} 530 -200 0 0 {name=p22 sig_type=std_logic lab=E1A}
C {lab_pin.sym} 570 -170 0 1 {name=p23 sig_type=std_logic lab=E2A}
C {lab_pin.sym} 570 -200 0 1 {name=p24 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 570 -30 0 1 {name=p25 sig_type=std_logic lab=C2}
C {lab_pin.sym} 530 0 0 0 {name=p26 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 570 30 0 1 {name=p27 sig_type=std_logic lab=E2B}
C {lab_pin.sym} 570 0 0 1 {name=p28 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 700 -230 0 1 {name=p29 sig_type=std_logic lab=E2A}
C {lab_pin.sym} 700 -170 0 1 {name=p30 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 700 -30 0 1 {name=p31 sig_type=std_logic lab=E2B}
C {lab_pin.sym} 700 30 0 1 {name=p32 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 870 -230 0 1 {name=p33 sig_type=std_logic lab=XA}
C {lab_pin.sym} 830 -200 0 0 {name=p34 sig_type=std_logic lab=E2A}
C {lab_pin.sym} 870 -170 0 1 {name=p35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 870 -200 0 1 {name=p36 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 870 -30 0 1 {name=p37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 830 0 0 0 {name=p38 sig_type=std_logic lab=E2B}
C {lab_pin.sym} 870 30 0 1 {name=p39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 870 0 0 1 {name=p40 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 870 170 0 1 {name=p41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 830 200 0 0 {name=p42 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 870 230 0 1 {name=p43 sig_type=std_logic lab=ET}
C {lab_pin.sym} 870 200 0 1 {name=p44 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1000 170 0 1 {name=p45 sig_type=std_logic lab=ET}
C {lab_pin.sym} 1000 230 0 1 {name=p46 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1170 -230 0 1 {name=p47 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1130 -200 0 0 {name=p48 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1170 -170 0 1 {name=p49 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1170 -200 0 1 {name=p50 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1170 -30 0 1 {name=p51 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1130 0 0 0 {name=p52 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1170 30 0 1 {name=p53 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1170 0 0 1 {name=p54 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1300 -230 0 1 {name=p55 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 -170 0 1 {name=p56 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1300 -30 0 1 {name=p57 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1300 30 0 1 {name=p58 sig_type=std_logic lab=C2}
