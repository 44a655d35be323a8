* Test input with a line that is not SPICE
.subckt upclat_small A Y VDD VSS VSUB
*.PININFO A:I Y:O VDD:B VSS:B VSUB:B
M1 Y A VSS VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
this line is not spice
.ends
.end
