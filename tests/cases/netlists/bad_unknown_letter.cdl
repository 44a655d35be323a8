* Test input with an unsupported device letter
.subckt upclat_small A Y VDD VSS VSUB
*.PININFO A:I Y:O VDD:B VSS:B VSUB:B
M1 Y A VSS VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
C1 Y VSS cap_cmim w=5u l=5u m=1
.ends
.end
