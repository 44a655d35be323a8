v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_tail_1: 1:4 NMOS tail current mirror} -460 -500 0 0 0.4 0.4 {}
T {M3 and M4 are edge dummies of the mirror} 240 90 0 0 0.2 0.2 {}
T {VBN only passes through the cell} -460 -200 0 0 0.2 0.2 {}
N -120 -100 -120 -60 {lab=IIN}
N -120 -60 -120 -30 {lab=IIN}
N -120 -60 -60 -60 {lab=IIN}
N -60 -60 -60 0 {lab=IIN}
N -80 0 -60 0 {lab=IIN}
N -60 0 80 0 {lab=IIN}
N 120 -100 120 -30 {lab=OUT}
N -120 30 -120 60 {lab=VSS}
N -120 60 0 60 {lab=VSS}
N 0 60 120 60 {lab=VSS}
N 120 30 120 60 {lab=VSS}
N 0 60 0 90 {lab=VSS}
C {ipin.sym} -460 -420 0 0 {name=p1 lab=IIN}
C {opin.sym} -380 -420 0 0 {name=p2 lab=OUT}
C {iopin.sym} -380 -390 0 0 {name=p3 lab=VBN}
C {iopin.sym} -380 -360 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -330 0 0 {name=p5 lab=VSS}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VNW}
C {iopin.sym} -380 -270 0 0 {name=p7 lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 1 {name=M1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 -100 0 0 {name=l1 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 -100 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 0 90 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 -30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l11 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 0 0 1 {name=l12 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 30 0 1 {name=l13 sig_type=std_logic lab=VSUB}
