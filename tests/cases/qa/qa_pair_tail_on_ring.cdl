* QA deck case: the pair of qa_pair.cdl with its tail node shorted to the ptap ring
.subckt qa_pair_short A AN Y YN VDD VSS VNW VSUB
*.PININFO A:I AN:I Y:O YN:O VDD:B VSS:B VNW:B VSUB:B
MM1 YN A VSUB VSUB sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
MM2 Y AN VSUB VSUB sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
MM3 YN VSUB VSUB VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MM4 YN VSUB VSUB VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
