v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_endcap: right end cap, closes both rings, no devices} -460 -500 0 0 0.4 0.4 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VBN}
C {iopin.sym} -380 -390 0 0 {name=p2 lab=VDD}
C {iopin.sym} -380 -360 0 0 {name=p3 lab=VSS}
C {iopin.sym} -380 -330 0 0 {name=p4 lab=VNW}
C {iopin.sym} -380 -300 0 0 {name=p5 lab=VSUB}
