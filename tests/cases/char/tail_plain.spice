* characteriser test: upclat_tail_1 without parasitics, for a hand figure of the capacitance on IIN
.subckt upclat_tail_1 IIN OUT VBN VDD VSS VNW VSUB
X0 IIN IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X1 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X2 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X3 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
X4 OUT IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u
.ends upclat_tail_1
