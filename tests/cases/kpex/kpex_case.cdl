* Test input for the klayout-pex wrapper: the schematic of kpex_case
.subckt kpex_case A Y VDD VSS VSUB
*.PININFO A:I Y:O VDD:B VSS:B VSUB:B
MM1 Y A VSS VSUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RR1 VDD Y 1938.4 $SUB=VSUB $[rppd] w=0.5e-6 l=3.5e-6 b=0 m=1
.ends
