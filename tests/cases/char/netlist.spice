* characteriser test: an extracted netlist's subcircuit line, continued
.subckt upclat_buf_1 A AN Y YN
+ VBN VDD VSS VNW VSUB
X0 tail AN Y VSUB sg13_lv_nmos w=2u l=0.13u
.ends upclat_buf_1
