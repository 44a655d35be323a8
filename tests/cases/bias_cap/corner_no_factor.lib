* Test input: corner sections that do not set the oxide thickness factor
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo   = 1.0
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_toxo   = 1.0400
.ENDL mos_ss
