v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_endcap_tie: left end cap, closes both rings and ties VSUB to VSS and VNW to VDD through the kit's tap devices R1 and R2} -460 -500 0 0 0.4 0.4 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VBN}
C {iopin.sym} -380 -390 0 0 {name=p2 lab=VDD}
C {iopin.sym} -380 -360 0 0 {name=p3 lab=VSS}
C {iopin.sym} -380 -330 0 0 {name=p4 lab=VNW}
C {iopin.sym} -380 -300 0 0 {name=p5 lab=VSUB}
C {sg13g2_pr/ntap1.sym} 0 -200 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/ptap1.sym} 200 -200 0 0 {name=R2
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 200 -230 0 0 {name=l3 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 200 -170 0 0 {name=l4 sig_type=std_logic lab=VSS}
