* characteriser test: upclat_xor2_1 from its schematic, without parasitics
.subckt upclat_xor2_1 A AN B BN Y YN VBN VDD VSS VNW VSUB
XRR1 VDD YN VSUB rppd w=0.5e-6 l=3.5e-6 b=0 m=1
XRR2 VDD Y VSUB rppd w=0.5e-6 l=3.5e-6 b=0 m=1
XMM1 YN AN CS1 VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMM2 Y A CS1 VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMM3 YN A CS2 VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMM4 Y AN CS2 VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMM5 CS1 B TAIL VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMM6 CS2 BN TAIL VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMM7 TAIL VBN VSS VSUB sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XMM8 YN VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMM9 YN VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMM10 YN VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMM11 YN VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMM12 CS1 VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMM13 CS1 VSUB VSUB VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
