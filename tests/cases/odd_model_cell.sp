* a cell whose device model is neither polarity
.subckt odd_model_cell A B VSS
XMN A B VSS VSS sg13_lv_nfet w=1u l=0.13u
.ends odd_model_cell
