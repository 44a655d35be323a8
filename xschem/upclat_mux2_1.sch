v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_mux2_1: CML MUX2, Y = S ? B : A} -460 -560 0 0 0.4 0.4 {}
T {S drives the lower pair. M8 to M13 are the edge dummies of the three pairs} -460 -520 0 0 0.2 0.2 {}
C {ipin.sym} -460 -460 0 0 {name=p1 lab=A}
C {ipin.sym} -460 -430 0 0 {name=p2 lab=AN}
C {ipin.sym} -460 -400 0 0 {name=p3 lab=B}
C {ipin.sym} -460 -370 0 0 {name=p4 lab=BN}
C {ipin.sym} -460 -340 0 0 {name=p5 lab=S}
C {ipin.sym} -460 -310 0 0 {name=p6 lab=SN}
C {opin.sym} -460 -280 0 0 {name=p7 lab=Y}
C {opin.sym} -460 -250 0 0 {name=p8 lab=YN}
C {ipin.sym} -460 -220 0 0 {name=p9 lab=VBN}
C {iopin.sym} -460 -190 0 0 {name=p10 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p11 lab=VSS}
C {iopin.sym} -460 -130 0 0 {name=p12 lab=VNW}
C {iopin.sym} -460 -100 0 0 {name=p13 lab=VSUB}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1
w=0.5e-6
l=3.5e-6
model=rppd
body=VSUB
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2
w=0.5e-6
l=3.5e-6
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
w=4u
ng=2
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
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M6
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M7
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=M13
l=0.13u
w=2u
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
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 220 -280 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 -220 0 1 {name=l11 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 420 -280 0 1 {name=l13 sig_type=std_logic lab=YN}
C {lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -220 0 1 {name=l15 sig_type=std_logic lab=CS2}
C {lab_pin.sym} 420 -250 0 1 {name=l16 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 620 -280 0 1 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 -250 0 0 {name=l18 sig_type=std_logic lab=AN}
C {lab_pin.sym} 620 -220 0 1 {name=l19 sig_type=std_logic lab=CS2}
C {lab_pin.sym} 620 -250 0 1 {name=l20 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 120 -130 0 1 {name=l21 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 80 -100 0 0 {name=l22 sig_type=std_logic lab=S}
C {lab_pin.sym} 120 -70 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -100 0 1 {name=l24 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 520 -130 0 1 {name=l25 sig_type=std_logic lab=CS2}
C {lab_pin.sym} 480 -100 0 0 {name=l26 sig_type=std_logic lab=SN}
C {lab_pin.sym} 520 -70 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 -100 0 1 {name=l28 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 320 20 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 50 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l32 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -280 0 1 {name=l33 sig_type=std_logic lab=YN}
C {lab_pin.sym} 780 -250 0 0 {name=l34 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -220 0 1 {name=l35 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -250 0 1 {name=l36 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -280 0 1 {name=l37 sig_type=std_logic lab=YN}
C {lab_pin.sym} 980 -250 0 0 {name=l38 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -220 0 1 {name=l39 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -250 0 1 {name=l40 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -130 0 1 {name=l41 sig_type=std_logic lab=YN}
C {lab_pin.sym} 780 -100 0 0 {name=l42 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -70 0 1 {name=l43 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 -100 0 1 {name=l44 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -130 0 1 {name=l45 sig_type=std_logic lab=YN}
C {lab_pin.sym} 980 -100 0 0 {name=l46 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -70 0 1 {name=l47 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 -100 0 1 {name=l48 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 20 0 1 {name=l49 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 780 50 0 0 {name=l50 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 80 0 1 {name=l51 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 820 50 0 1 {name=l52 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 20 0 1 {name=l53 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 980 50 0 0 {name=l54 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 80 0 1 {name=l55 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 1020 50 0 1 {name=l56 sig_type=std_logic lab=VSUB}
