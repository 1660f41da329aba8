* 6T bit cell, DS1 ratio (pull-up : access : pull-down = 1 : 1 : 3)
* The storage nodes are Q and QB: the stability benches open the loop there.
.subckt sram6t BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sram6t
