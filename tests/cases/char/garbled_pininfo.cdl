* characteriser test: a *.PININFO with a direction that is no I, O or B
.subckt upclat_tail_1 IIN OUT VBN VDD VSS VNW VSUB
*.PININFO IIN:I OUT:X VBN:B VDD:B VSS:B VNW:B VSUB:B
MM1 IIN IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends
