v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {upclat_clkdiv4: divide by 4, 2 divider slices between the input and retiming slices} -460 -760 0 0 0.4 0.4 {}
T {Row: upclat_endcap_tie | bias | input | divider slice x N | retiming | upclat_endcap; VNW and VSUB are tied to VDD and VSS in the tie cap only} -460 -710 0 0 0.2 0.2 {}
C {ipin.sym} -460 -640 0 0 {name=p1 lab=CK}
C {ipin.sym} -460 -610 0 0 {name=p2 lab=CKN}
C {opin.sym} -460 -580 0 0 {name=p3 lab=OUT}
C {opin.sym} -460 -550 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -460 -520 0 0 {name=p5 lab=IREF}
C {iopin.sym} -460 -490 0 0 {name=p6 lab=VDD}
C {iopin.sym} -460 -460 0 0 {name=p7 lab=VSS}
C {upclat_endcap_tie.sym} 0 -200 0 0 {name=xtie}
C {lab_pin.sym} -100 -160 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=VSUB}
C {upclat_bias_1.sym} 400 -200 0 0 {name=xbias}
C {lab_pin.sym} 300 -240 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 -160 0 1 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l10 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 420 -100 0 1 {name=l11 sig_type=std_logic lab=VSUB}
C {upclat_rx_1.sym} 800 -200 0 0 {name=xreceiver}
C {lab_pin.sym} 700 -240 0 0 {name=l12 sig_type=std_logic lab=CK}
C {lab_pin.sym} 700 -220 0 0 {name=l13 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 900 -240 0 1 {name=l14 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} 900 -220 0 1 {name=l15 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 700 -160 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 -300 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l19 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 1200 -200 0 0 {name=xfirst}
C {lab_pin.sym} 1100 -240 0 0 {name=l21 sig_type=std_logic lab=rx_p}
C {lab_pin.sym} 1100 -220 0 0 {name=l22 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 1300 -240 0 1 {name=l23 sig_type=std_logic lab=line_p}
C {lab_pin.sym} 1300 -220 0 1 {name=l24 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 1100 -160 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 1220 -100 0 1 {name=l29 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 1600 -200 0 0 {name=xsecond}
C {lab_pin.sym} 1500 -240 0 0 {name=l30 sig_type=std_logic lab=line_p}
C {lab_pin.sym} 1500 -220 0 0 {name=l31 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 1700 -240 0 1 {name=l32 sig_type=std_logic lab=ck1_p}
C {lab_pin.sym} 1700 -220 0 1 {name=l33 sig_type=std_logic lab=ck1_n}
C {lab_pin.sym} 1500 -160 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 -300 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l37 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 1620 -100 0 1 {name=l38 sig_type=std_logic lab=VSUB}
C {upclat_div2_1.sym} 2000 -200 0 0 {name=xdivider1}
C {lab_pin.sym} 1900 -200 0 0 {name=l39 sig_type=std_logic lab=ck1_p}
C {lab_pin.sym} 1900 -180 0 0 {name=l40 sig_type=std_logic lab=ck1_n}
C {lab_pin.sym} 2100 -260 0 1 {name=l41 sig_type=std_logic lab=q1_p}
C {lab_pin.sym} 2100 -240 0 1 {name=l42 sig_type=std_logic lab=q1_n}
C {lab_pin.sym} 1900 -140 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1980 -320 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -80 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -320 0 1 {name=l46 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 2020 -80 0 1 {name=l47 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 2400 -200 0 0 {name=xbuffer1}
C {lab_pin.sym} 2300 -240 0 0 {name=l48 sig_type=std_logic lab=q1_p}
C {lab_pin.sym} 2300 -220 0 0 {name=l49 sig_type=std_logic lab=q1_n}
C {lab_pin.sym} 2500 -240 0 1 {name=l50 sig_type=std_logic lab=ck2_p}
C {lab_pin.sym} 2500 -220 0 1 {name=l51 sig_type=std_logic lab=ck2_n}
C {lab_pin.sym} 2300 -160 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2380 -300 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l55 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 2420 -100 0 1 {name=l56 sig_type=std_logic lab=VSUB}
C {upclat_div2_1.sym} 2800 -200 0 0 {name=xdivider2}
C {lab_pin.sym} 2700 -200 0 0 {name=l57 sig_type=std_logic lab=ck2_p}
C {lab_pin.sym} 2700 -180 0 0 {name=l58 sig_type=std_logic lab=ck2_n}
C {lab_pin.sym} 2900 -260 0 1 {name=l59 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 2900 -240 0 1 {name=l60 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 2700 -140 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2780 -320 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -80 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -320 0 1 {name=l64 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 2820 -80 0 1 {name=l65 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 3200 -200 0 0 {name=xbuffer2}
C {lab_pin.sym} 3100 -240 0 0 {name=l66 sig_type=std_logic lab=q2_p}
C {lab_pin.sym} 3100 -220 0 0 {name=l67 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 3300 -240 0 1 {name=l68 sig_type=std_logic lab=ck3_p}
C {lab_pin.sym} 3300 -220 0 1 {name=l69 sig_type=std_logic lab=ck3_n}
C {lab_pin.sym} 3100 -160 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3180 -300 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -100 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -300 0 1 {name=l73 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 3220 -100 0 1 {name=l74 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 3600 -200 0 0 {name=xretime_buffer}
C {lab_pin.sym} 3500 -240 0 0 {name=l75 sig_type=std_logic lab=line_p}
C {lab_pin.sym} 3500 -220 0 0 {name=l76 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 3700 -240 0 1 {name=l77 sig_type=std_logic lab=retime1_p}
C {lab_pin.sym} 3700 -220 0 1 {name=l78 sig_type=std_logic lab=retime1_n}
C {lab_pin.sym} 3500 -160 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3580 -300 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -100 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -300 0 1 {name=l82 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 3620 -100 0 1 {name=l83 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 4000 -200 0 0 {name=xretime_second}
C {lab_pin.sym} 3900 -240 0 0 {name=l84 sig_type=std_logic lab=retime1_p}
C {lab_pin.sym} 3900 -220 0 0 {name=l85 sig_type=std_logic lab=retime1_n}
C {lab_pin.sym} 4100 -240 0 1 {name=l86 sig_type=std_logic lab=retime_p}
C {lab_pin.sym} 4100 -220 0 1 {name=l87 sig_type=std_logic lab=retime_n}
C {lab_pin.sym} 3900 -160 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3980 -300 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 -100 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -300 0 1 {name=l91 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 4020 -100 0 1 {name=l92 sig_type=std_logic lab=VSUB}
C {upclat_dff_1.sym} 4400 -200 0 0 {name=xflop}
C {lab_pin.sym} 4300 -260 0 0 {name=l93 sig_type=std_logic lab=ck3_n}
C {lab_pin.sym} 4300 -240 0 0 {name=l94 sig_type=std_logic lab=ck3_p}
C {lab_pin.sym} 4300 -200 0 0 {name=l95 sig_type=std_logic lab=retime_p}
C {lab_pin.sym} 4300 -180 0 0 {name=l96 sig_type=std_logic lab=retime_n}
C {lab_pin.sym} 4500 -260 0 1 {name=l97 sig_type=std_logic lab=flop_p}
C {lab_pin.sym} 4500 -240 0 1 {name=l98 sig_type=std_logic lab=flop_n}
C {lab_pin.sym} 4300 -140 0 0 {name=l99 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4380 -320 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -80 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 -320 0 1 {name=l102 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 4420 -80 0 1 {name=l103 sig_type=std_logic lab=VSUB}
C {upclat_buf_1.sym} 4800 -200 0 0 {name=xretime_output}
C {lab_pin.sym} 4700 -240 0 0 {name=l104 sig_type=std_logic lab=flop_p}
C {lab_pin.sym} 4700 -220 0 0 {name=l105 sig_type=std_logic lab=flop_n}
C {lab_pin.sym} 4900 -240 0 1 {name=l106 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4900 -220 0 1 {name=l107 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4700 -160 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4780 -300 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -100 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 -300 0 1 {name=l111 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 4820 -100 0 1 {name=l112 sig_type=std_logic lab=VSUB}
C {upclat_endcap.sym} 5200 -200 0 0 {name=xcap}
C {lab_pin.sym} 5100 -160 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5180 -300 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5180 -100 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 -300 0 1 {name=l116 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 5220 -100 0 1 {name=l117 sig_type=std_logic lab=VSUB}
