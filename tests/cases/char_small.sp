* Subcircuits of the cell reader cases

.subckt small_nand2 Y A B
+ VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt small_tristate Z A EN VDD VSS
XP0 Z A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt no_direction Y A B VDD VSS
.ends

.subckt no_function Y A VDD VSS
.ends

.subckt garbled_function Y A B VDD VSS
.ends

.subckt foreign_pin Y A B VDD VSS
.ends

.subckt not_a_port Z A VDD VSS
.ends
