* Test input for the oxide reader: mos_tt sets no PMOS toxo factor, which only mos_ss sets after it
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .param sg13g2_lv_pmos_toxo   = 1.0400
.ENDL mos_ss
