** Test input in the form of an xschem LVS netlist, with a PMOS dummy and a resistor with m=2 added
.subckt upclat_buf_1 A AN Y YN VBN VDD VSS VNW VSUB
*.PININFO A:I AN:I Y:O YN:O VBN:I VDD:B VSS:B VNW:B VSUB:B
M1 YN A tail VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
M2 Y AN tail VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
M3 YN VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
M4 Y VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* tail, four mirror units
M5 tail VBN VSS VSUB sg13_lv_nmos w=16u l=0.5u
+ ng=4 m=1 $ continued on a second line
M6 VNW VNW VNW VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
R1 VDD YN 1938.419 $SUB=VSUB $[rppd] w=0.5e-6 l=3.5e-6 b=0 m=1
R2 VDD Y 1938.419 $SUB=VSUB $[rppd] w=0.5e-6 l=3.5e-6 b=0 m=2
.ends
.end
