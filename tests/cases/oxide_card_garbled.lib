* Test input for the oxide reader: the NMOS toxo is not a number and the PMOS toxo is zero
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.2404e-O9*sg13g2_lv_nmos_toxo'                  epsroxo       =  3.9

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '0.0*sg13g2_lv_pmos_toxo'                         epsroxo       =  3.9
