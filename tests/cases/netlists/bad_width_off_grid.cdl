* Test input with w=0.31u in 4 fingers, 77.5 nm each
.subckt upclat_small A Y VDD VSS VSUB
*.PININFO A:I Y:O VDD:B VSS:B VSUB:B
M1 Y A VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=4 m=1
R1 VDD Y 1938.419 $SUB=VSUB $[rppd] w=0.5e-6 l=3.5e-6 b=0 m=1
.ends
.end
