v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_rx_1: CML receiver with a defined idle state} -460 -560 0 0 0.4 0.4 {}
T {M3 and M4 are a skewed pair: with A equal to AN, M3 takes three quarters of its tail, so Y stays above YN} -460 -520 0 0 0.2 0.2 {}
T {M7 to M10 are the edge dummies of the two pairs} -460 -490 0 0 0.2 0.2 {}
T {M11 balances the gate load of AN against A and carries no current, and M12 and M13 are its edge dummies} -460 -460 0 0 0.2 0.2 {}
C {ipin.sym} -460 -440 0 0 {name=p1 lab=A}
C {ipin.sym} -460 -410 0 0 {name=p2 lab=AN}
C {opin.sym} -460 -380 0 0 {name=p3 lab=Y}
C {opin.sym} -460 -350 0 0 {name=p4 lab=YN}
C {ipin.sym} -460 -320 0 0 {name=p5 lab=VBN}
C {iopin.sym} -460 -290 0 0 {name=p6 lab=VDD}
C {iopin.sym} -460 -260 0 0 {name=p7 lab=VSS}
C {iopin.sym} -460 -230 0 0 {name=p8 lab=VNW}
C {iopin.sym} -460 -200 0 0 {name=p9 lab=VSUB}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1
w=0.5e-6
l=1.87e-6
model=rppd
body=VSUB
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2
w=0.5e-6
l=1.87e-6
model=rppd
body=VSUB
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M3
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M4
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M5
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M6
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=M11
l=0.13u
w=5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M12
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M13
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=YN}
C {lab_pin.sym} 200 -430 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=YN}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 220 -280 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 -220 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 420 -280 0 1 {name=l13 sig_type=std_logic lab=YN}
C {lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -220 0 1 {name=l15 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 420 -250 0 1 {name=l16 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 620 -280 0 1 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 -250 0 0 {name=l18 sig_type=std_logic lab=AN}
C {lab_pin.sym} 620 -220 0 1 {name=l19 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 620 -250 0 1 {name=l20 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 120 -130 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 -100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l24 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 520 -130 0 1 {name=l25 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 480 -100 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 -70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l28 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -280 0 1 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 -250 0 0 {name=l30 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -220 0 1 {name=l31 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -250 0 1 {name=l32 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -280 0 1 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 -250 0 0 {name=l34 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -220 0 1 {name=l35 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -250 0 1 {name=l36 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -130 0 1 {name=l37 sig_type=std_logic lab=YN}
C {lab_pin.sym} 780 -100 0 0 {name=l38 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -70 0 1 {name=l39 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -100 0 1 {name=l40 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -130 0 1 {name=l41 sig_type=std_logic lab=YN}
C {lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -70 0 1 {name=l43 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -100 0 1 {name=l44 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1220 -280 0 1 {name=l45 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1220 -220 0 1 {name=l47 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1220 -130 0 1 {name=l49 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1220 -70 0 1 {name=l51 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1420 -130 0 1 {name=l53 sig_type=std_logic lab=TAILO}
C {lab_pin.sym} 1380 -100 0 0 {name=l54 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1420 -70 0 1 {name=l55 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1420 -100 0 1 {name=l56 sig_type=std_logic lab=VSUB}
