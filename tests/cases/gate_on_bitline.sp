* 6T cell whose left access device is gated by its bit line, a net that
* is neither a storage node nor a word line
.subckt gate_on_bitline BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAL BL BL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends gate_on_bitline
