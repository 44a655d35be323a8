* Test input: upclat_bias_1 without a capacitor on VBN
.subckt upclat_bias_1 IREF VBN VDD VSS VNW VSUB
*.PININFO IREF:I VBN:O VDD:B VSS:B VNW:B VSUB:B
MM1 IREF IREF VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1
MM3 VSS VSUB VSUB VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1
MM4 IREF VSUB VSUB VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1
RR1 IREF VBN 1938.41897233202 $SUB=VSUB $[rppd] w=0.5e-6 l=3.5e-6 b=0 m=1
.ends
