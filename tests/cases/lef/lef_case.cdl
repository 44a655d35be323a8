** Test cell for the LEF writer: a CML stage cut down to the lines the writer reads
.subckt lef_case Y A VBN VDD VSS VNW VSUB
*.PININFO A:I Y:O VBN:I VDD:B VSS:B VNW:B VSUB:B
MM1 Y A tail VSUB sg13_lv_nmos w=4.0u l=0.13u ng=2 m=1
MM2 YN A tail VSUB sg13_lv_nmos w=2u
+ l=0.13u ng=1 m=2
MM3 tail VBN VSS VSUB sg13_lv_nmos w=16.0u l=0.50u ng=4 m=1
MM4 VSUB VSUB VSUB VSUB sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
RR1 VDD Y 2k $SUB=VSUB $[rppd] w=0.5e-6 l=4e-6 b=0 m=1
RR2 VDD YN 2k $SUB=VSUB $[rppd] w=0.5e-6 l=4e-6 b=0 m=1
.ends
.end
