* characteriser test: a CDL whose subcircuit has no *.PININFO
.subckt upclat_tail_1 IIN OUT VBN VDD VSS VNW VSUB
MM1 IIN IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends
