v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_bias_1: bias mirror, IREF to the bias track} -460 -500 0 0 0.4 0.4 {}
T {M3 and M4 are edge dummies of the diode} -300 120 0 0 0.2 0.2 {}
T {M2 decouples the bias track} 240 -60 0 0 0.2 0.2 {}
N 20 -170 20 -200 {lab=IREF}
N -20 -140 -50 -140 {lab=IREF}
N -50 -140 -50 -200 {lab=IREF}
N -50 -200 20 -200 {lab=IREF}
N 20 -200 140 -200 {lab=IREF}
N 140 -200 140 -230 {lab=IREF}
N 140 -290 140 -320 {lab=VBN}
N 140 -320 240 -320 {lab=VBN}
N 240 -320 240 -140 {lab=VBN}
N 240 -140 280 -140 {lab=VBN}
N 20 -110 20 -80 {lab=VSS}
N 320 -110 320 -80 {lab=VSS}
N 320 -170 320 -200 {lab=VSS}
C {ipin.sym} -460 -420 0 0 {name=p1 lab=IREF}
C {opin.sym} -380 -420 0 0 {name=p2 lab=VBN}
C {iopin.sym} -380 -390 0 0 {name=p3 lab=VDD}
C {iopin.sym} -380 -360 0 0 {name=p4 lab=VSS}
C {iopin.sym} -380 -330 0 0 {name=p5 lab=VNW}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M2
l=2.5u
w=45u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -140 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 40 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 140 -260 2 0 {name=R1
w=0.5e-6
l=3.5e-6
model=rppd
body=VSUB
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l3 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 140 -320 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -140 0 1 {name=l7 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 -170 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 -140 0 0 {name=l9 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 -140 0 1 {name=l10 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 -110 0 1 {name=l11 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 10 0 1 {name=l12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -240 40 0 0 {name=l13 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 40 0 1 {name=l14 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} -200 70 0 1 {name=l15 sig_type=std_logic lab=VSUB}
