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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 -100 20 -80 {}
L 4 20 80 20 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=AN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=Y dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=YN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VNW dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSUB dir=inout}
T {A} -75 -46 0 0 0.2 0.2 {}
T {AN} -75 -26 0 0 0.2 0.2 {}
T {VBN} -75 34 0 0 0.2 0.2 {}
T {Y} 75 -46 0 1 0.2 0.2 {}
T {YN} 75 -26 0 1 0.2 0.2 {}
T {VDD} -24 -75 0 0 0.15 0.15 {}
T {VNW} 16 -75 0 0 0.15 0.15 {}
T {VSS} -24 65 0 0 0.15 0.15 {}
T {VSUB} 16 65 0 0 0.15 0.15 {}
T {@symname} -50 0 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
