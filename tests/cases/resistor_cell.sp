* a cell with an element that no gate source can be placed on
.subckt resistor_cell A B VSS
XMN A B VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 A B 1k
.ends resistor_cell
