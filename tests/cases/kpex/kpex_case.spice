*********************************************************
*** Test input for the klayout-pex wrapper, in the form klayout-pex writes
*** -----------------------------------------------------
***     Extraction Engine: KPEX/2.5D
*********************************************************

.SUBCKT kpex_case VSS Y VDD
+ A sub! VSUB
X$1 Y A VSS VSUB sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$2 Y VDD VSUB rppd w=5e-07 l=3.5e-06 ps=0 b=0 m=1
Cext_1 A Y 0.25f
Cext_2 A sub! 0.5f
Cext_3 VSUB sub! 1.25f
Cext_4 Y VDD 2e-15
.ENDS kpex_case
