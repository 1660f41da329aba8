* one device of each polarity, for template tests
.subckt pair DN GN DP GP VDD VSS
XMN DN GN VSS VSS sg13_lv_nmos w=1u
+ l=0.13u ng=1 m=1
XMP DP GP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ inline comment
.ends pair
