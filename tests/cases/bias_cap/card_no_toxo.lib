* Test input: an NMOS model card without an oxide thickness
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ epsroxo       =  3.9                         nsubo         =  1.0483e+23
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
