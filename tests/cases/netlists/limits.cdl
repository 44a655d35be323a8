* Test input with sizes exactly on the limits
.subckt upclat_small A Y VDD VSS VSUB
*.PININFO A:I Y:O VDD:B VSS:B VSUB:B
M1 Y A VSS VSUB sg13_lv_nmos w=0.3u l=0.135u ng=4 m=1
M2 Y A VSS VSUB sg13_lv_nmos w=0.15u l=0.13u
R1 VDD Y 1938.419 $SUB=VSUB $[rppd] w=0.505e-6 l=3.5e-6 b=0 m=1 $ inline comment
.ends
.end
