* Test input for the oxide reader: in mos_tt the NMOS factor is not a number and the PMOS factor is zero
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0O00
  .param sg13g2_lv_pmos_toxo   = 0.0
.ENDL mos_tt
