* Test input for the oxide reader: the NMOS card has toxovo but no toxo, and a later card has toxo
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxovo        =  '2.5e-09*sg13g2_lv_nmos_toxovo'                   epsroxo       =  3.9

.model nmoscl_psp psp103va                     type          =  +1
+ toxo          =  '2.5e-09*sg13g2_lv_nmos_toxo'                     epsroxo       =  3.9
