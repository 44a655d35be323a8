* Test input: upclat_bias_1 whose capacitor line has lost its length
.subckt upclat_bias_1 IREF VBN VDD VSS VNW VSUB
*.PININFO IREF:I VBN:O VDD:B VSS:B VNW:B VSUB:B
MM1 IREF IREF VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1
MM2 VSS VBN VSS VSUB sg13_lv_nmos w=45u ng=9 m=1
.ends
