v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_buf_1: CML buffer} -460 -500 0 0 0.4 0.4 {}
T {M3 and M4 are edge dummies of the pair} -260 -100 0 0 0.2 0.2 {}
N 0 -360 200 -360 {lab=VDD}
N 0 -360 0 -320 {lab=VDD}
N 200 -360 200 -320 {lab=VDD}
N 0 -260 0 -230 {lab=YN}
N 0 -230 0 -200 {lab=YN}
N 200 -260 200 -230 {lab=Y}
N 200 -230 200 -200 {lab=Y}
N 0 -140 0 -100 {lab=TAIL}
N 0 -100 100 -100 {lab=TAIL}
N 100 -100 200 -100 {lab=TAIL}
N 200 -140 200 -100 {lab=TAIL}
N 100 -100 100 -50 {lab=TAIL}
N 100 10 100 40 {lab=VSS}
C {ipin.sym} -460 -420 0 0 {name=p1 lab=A}
C {ipin.sym} -460 -390 0 0 {name=p2 lab=AN}
C {opin.sym} -380 -420 0 0 {name=p3 lab=Y}
C {opin.sym} -380 -390 0 0 {name=p4 lab=YN}
C {ipin.sym} -460 -360 0 0 {name=p5 lab=VBN}
C {iopin.sym} -380 -330 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p7 lab=VSS}
C {iopin.sym} -380 -270 0 0 {name=p8 lab=VNW}
C {iopin.sym} -380 -240 0 0 {name=p9 lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -170 0 0 {name=M1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -170 0 1 {name=M2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -170 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -170 0 1 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -20 0 0 {name=M5
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -290 0 0 {name=R1
w=0.5e-6
l=3.5e-6
model=rppd
body=VSUB
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {sg13g2_pr/rppd.sym} 200 -290 0 0 {name=R2
w=0.5e-6
l=3.5e-6
model=rppd
body=VSUB
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 0 -360 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -230 0 0 {name=l2 sig_type=std_logic lab=YN}
C {lab_pin.sym} 200 -230 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 -170 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 -170 0 1 {name=l5 sig_type=std_logic lab=AN}
C {lab_pin.sym} 0 -170 0 1 {name=l6 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 -200 0 1 {name=l8 sig_type=std_logic lab=YN}
C {lab_pin.sym} -240 -170 0 0 {name=l9 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 -170 0 1 {name=l10 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 -140 0 1 {name=l11 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 400 -200 0 0 {name=l12 sig_type=std_logic lab=YN}
C {lab_pin.sym} 440 -170 0 1 {name=l13 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 400 -170 0 0 {name=l14 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 400 -140 0 0 {name=l15 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 100 -100 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 60 -20 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 -20 0 1 {name=l18 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 100 40 0 0 {name=l19 sig_type=std_logic lab=VSS}
