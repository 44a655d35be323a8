* well and substrate ties as xschem writes the kit's ntap1 and ptap1
.subckt ties VBN VDD VSS VNW VSUB
*.PININFO VBN:B VDD:B VSS:B VNW:B VSUB:B
RR1 VNW VDD ntap1 A=6.084e-13 P=3.12e-06
RR2 VSUB VSS ptap1 A=6.084e-13 P=3.12e-06
.ends
