* Test input for the oxide reader: typical cards cut down to a few lines, with an RF card first
.model sg13g2_lv_pmos_psp_rf pspnqs103va         type          =  -1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '9.0e-09*sg13g2_lv_pmos_toxo'                     epsroxo       =  7.0

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '2.5e-09*sg13g2_lv_nmos_toxo'                     epsroxo       =  3.9                         nsubo         =  1.0483e+23
+ toxovo        =  '2.5e-09*sg13g2_lv_nmos_toxovo'

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '2.0e-09*sg13g2_lv_pmos_toxo'                     epsroxo       =  4.1                         nsubo         =  4.6011e+23
+ toxovo        =  '2.0e-09*sg13g2_lv_pmos_toxovo'
