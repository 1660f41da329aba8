* A 6T cell whose file ends before its .ends
.subckt reference_unended BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
