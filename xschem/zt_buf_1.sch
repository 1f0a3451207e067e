v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_buf_1  Current-mode buffer, Y = A} -200 -900 0 0 0.5 0.5 {}
T {input loads} -40 -820 0 0 0.4 0.4 {}
T {first followers} 160 -820 0 0 0.4 0.4 {}
T {second followers} 360 -820 0 0 0.4 0.4 {}
T {switch} 610 -275 0 0 0.4 0.4 {}
T {common base} 750 -535 0 0 0.4 0.4 {}
T {tail} 700 -60 0 0 0.4 0.4 {}
N -100 -760 0 -760 {lab=VCC}
N 0 -760 220 -760 {lab=VCC}
N 220 -760 380 -760 {lab=VCC}
N 380 -760 420 -760 {lab=VCC}
N 420 -760 520 -760 {lab=VCC}
N 0 -760 0 -650 {lab=VCC}
N 220 -760 220 -590 {lab=VCC}
N 380 -760 380 -640 {lab=VCC}
N 420 -760 420 -670 {lab=VCC}
N 520 -760 520 -730 {lab=VCC}
N -100 60 320 60 {lab=VEE}
N 320 60 520 60 {lab=VEE}
N 520 60 830 60 {lab=VEE}
N 320 -150 320 60 {lab=VEE}
N 520 -90 520 60 {lab=VEE}
N 830 30 830 60 {lab=VEE}
N 0 -590 0 -560 {lab=A}
N -100 -560 0 -560 {lab=A}
N 0 -560 180 -560 {lab=A}
N 100 -330 100 -300 {lab=AN}
N -100 -300 100 -300 {lab=AN}
N 100 -300 280 -300 {lab=AN}
N 220 -530 220 -500 {lab=E1A}
N 220 -500 220 -470 {lab=E1A}
N 220 -500 380 -500 {lab=E1A}
N 320 -270 320 -240 {lab=E1B}
N 320 -240 320 -210 {lab=E1B}
N 320 -240 480 -240 {lab=E1B}
N 420 -610 420 -570 {lab=C2}
N 420 -570 420 -530 {lab=C2}
N 420 -570 520 -570 {lab=C2}
N 520 -570 520 -270 {lab=C2}
N 420 -470 420 -440 {lab=E2A}
N 420 -440 420 -410 {lab=E2A}
N 420 -440 600 -440 {lab=E2A}
N 600 -440 600 -290 {lab=E2A}
N 600 -290 680 -290 {lab=E2A}
N 520 -210 520 -180 {lab=E2B}
N 520 -180 520 -150 {lab=E2B}
N 520 -180 1040 -180 {lab=E2B}
N 1040 -290 1040 -180 {lab=E2B}
N 980 -290 1040 -290 {lab=E2B}
N 520 -670 520 -650 {lab=VCB}
N 520 -650 520 -630 {lab=VCB}
N 520 -650 660 -650 {lab=VCB}
N 660 -650 660 -460 {lab=VCB}
N 660 -460 680 -460 {lab=VCB}
N 720 -260 720 -230 {lab=TAIL}
N 720 -230 830 -230 {lab=TAIL}
N 940 -260 940 -230 {lab=TAIL}
N 830 -230 940 -230 {lab=TAIL}
N 830 -230 830 -130 {lab=TAIL}
N 830 -70 830 -30 {lab=ET}
N 720 -100 790 -100 {lab=VBIAS}
N 720 -430 720 -320 {lab=XA}
N 940 -430 940 -320 {lab=XB}
N 720 -600 720 -490 {lab=YN}
N 720 -600 1100 -600 {lab=YN}
N 940 -540 940 -490 {lab=Y}
N 940 -540 1100 -540 {lab=Y}
N 220 -560 270 -560 {lab=VEE}
N 320 -300 370 -300 {lab=VEE}
N 420 -640 470 -640 {lab=VEE}
N 420 -500 470 -500 {lab=VEE}
N 520 -240 570 -240 {lab=VEE}
N 720 -290 770 -290 {lab=VEE}
N 830 -100 880 -100 {lab=VEE}
N 720 -460 770 -460 {lab=VEE}
N 890 -290 940 -290 {lab=VEE}
N 890 -460 940 -460 {lab=VEE}
N 100 -410 100 -390 {lab=VCC}
N 320 -360 320 -330 {lab=VCC}
N 220 -410 220 -390 {lab=VEE}
N 420 -350 420 -330 {lab=VEE}
C {ipin.sym} -100 -560 0 0 {name=p59 lab=A}
C {ipin.sym} -100 -300 0 0 {name=p60 lab=AN}
C {ipin.sym} 720 -100 0 0 {name=p61 lab=VBIAS}
C {opin.sym} 1100 -540 0 0 {name=p62 lab=Y}
C {opin.sym} 1100 -600 0 0 {name=p63 lab=YN}
C {iopin.sym} -100 -760 0 1 {name=p64 lab=VCC}
C {iopin.sym} -100 60 0 1 {name=p65 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 -620 0 0 {name=RA
w=3.0e-6
l=1.175e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 100 -360 0 0 {name=RAN
w=3.0e-6
l=1.175e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 200 -560 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 220 -440 0 0 {name=R1A
w=1.2e-6
l=15.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 320 -180 0 0 {name=R1B
w=1.2e-6
l=15.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 400 -640 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 500 -240 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 420 -380 0 0 {name=R2A
w=2.5e-6
l=12.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 520 -120 0 0 {name=R2B
w=2.5e-6
l=12.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 700 -290 0 0 {name=Q3A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 960 -290 0 1 {name=Q3B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 810 -100 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=3
}
C {sg13g2_pr/rppd.sym} 830 0 0 0 {name=RT
w=2.5e-6
l=5.35e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 700 -460 0 0 {name=Q4A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 960 -460 0 1 {name=Q4B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 520 -700 0 0 {name=RB1
w=0.5e-6
l=6.89e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 520 -600 0 0 {name=RB2
w=0.5e-6
l=1.81e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 270 -560 0 1 {name=p1 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 370 -300 0 1 {name=p2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 470 -640 0 1 {name=p3 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 470 -500 0 1 {name=p4 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 570 -240 0 1 {name=p5 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 770 -290 0 1 {name=p6 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 880 -100 0 1 {name=p7 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 770 -460 0 1 {name=p8 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 890 -290 0 0 {name=p9 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 890 -460 0 0 {name=p10 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 100 -410 0 1 {name=p11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 320 -360 0 1 {name=p12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 -390 0 1 {name=p13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 -330 0 1 {name=p14 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 980 -460 0 1 {name=p15 sig_type=std_logic lab=VCB}
C {lab_wire.sym} 660 -500 3 0 {name=p16 lab=VCB}
C {lab_wire.sym} 320 -500 0 0 {name=p17 lab=E1A}
C {lab_wire.sym} 420 -240 0 0 {name=p18 lab=E1B}
C {lab_wire.sym} 580 -440 0 0 {name=p19 lab=E2A}
C {lab_wire.sym} 520 -490 1 0 {name=p20 lab=C2}
C {lab_wire.sym} 660 -180 0 0 {name=p21 lab=E2B}
C {lab_wire.sym} 720 -370 1 0 {name=p22 lab=XA}
C {lab_wire.sym} 940 -395 3 0 {name=p23 lab=XB}
C {lab_wire.sym} 800 -230 0 0 {name=p24 lab=TAIL}
C {lab_wire.sym} 830 -60 3 0 {name=p25 lab=ET}
