* characteriser test: upclat_tail_1 with its diode-connected unit missing, so nothing takes the reference
.subckt upclat_tail_1 IIN OUT VBN VDD VSS VNW VSUB
X1 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X2 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X3 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X4 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
.ends upclat_tail_1
