v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A dir=in}
T {A} -75 -84 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=AN dir=in}
T {AN} -75 -64 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=B dir=in}
T {B} -75 -44 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BN dir=in}
T {BN} -75 -24 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=S dir=in}
T {S} -75 -4 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SN dir=in}
T {SN} -75 16 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=Y dir=out}
T {Y} 75 -64 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=YN dir=out}
T {YN} 75 -44 0 1 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
T {VBN} -75 56 0 0 0.2 0.2 {}
L 4 -20 -120 -20 -100 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
T {VDD} -24 -95 0 0 0.15 0.15 {}
L 4 -20 100 -20 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
T {VSS} -24 85 0 0 0.15 0.15 {}
L 4 20 -120 20 -100 {}
B 5 17.5 -122.5 22.5 -117.5 {name=VNW dir=inout}
T {VNW} 16 -95 0 0 0.15 0.15 {}
L 4 20 100 20 120 {}
B 5 17.5 117.5 22.5 122.5 {name=VSUB dir=inout}
T {VSUB} 16 85 0 0 0.15 0.15 {}
T {@symname} -50 0 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
