* 8T read-decoupled bit cell: the DS1 6T core and a read port
* The read driver is gated by QB, so RBL discharges when Q = 0.
.subckt sram8t WBL WBLB WWL RBL RWL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAL WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XAR WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XRD RD QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XRA RBL RWL RD VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
.ends sram8t
