* A 6T cell with a resistor in its left bit line
.subckt reference_resistor BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
RBL BL BLI 100
XAL BLI WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends reference_resistor
