* Test input for the oxide reader: corner sections with mos_ss ahead of mos_tt
.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .param sg13g2_lv_pmos_toxo   = 1.0400
.ENDL mos_ss

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_toxo   = 1.3000
  .param sg13g2_lv_pmos_toxo   = 1.3000
.ENDL mos_tt_mismatch

.LIB mos_tt
  .param sg13g2_lv_nmos_toxovo = 1.2000
  .param sg13g2_lv_nmos_toxo   = 1.1000
  .param sg13g2_lv_pmos_toxo   = 0.9500
.ENDL mos_tt
