* Test input with no .subckt line
M1 Y A VSS VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
R1 VDD Y 1938.419 $SUB=VSUB $[rppd] w=0.5e-6 l=3.5e-6 b=0 m=1
.end
