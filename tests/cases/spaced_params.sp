* Subcircuits whose parameters are written with spaces around the equals sign

.subckt cellx A Y w = 1u
XN0 Y A VSS VSS sg13_lv_nmos w = 1u l = 0.13u ng=1 m=1
.ends cellx

.subckt cell_tight A Y w= 1u
XN0 Y A VSS VSS sg13_lv_nmos w= 1u l= 0.13u ng=1 m=1
.ends cell_tight

.subckt cell_loose A Y w =1u
XN0 Y A VSS VSS sg13_lv_nmos w =1u l =0.13u ng=1 m=1
.ends cell_loose

.subckt cell_params A Y params: w = 1u
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends cell_params

.subckt cell_params_upper A Y PARAMS: w=1u
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends cell_params_upper

.subckt cell_continued A Y w
+ = 1u
XN0 Y A VSS VSS sg13_lv_nmos w
+ = 1u l = 0.13u
.ends cell_continued

.subckt cell_nameless = 1u
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends cell_nameless

.subckt cell_extra_node A Y
XM1 Y A VSS VSS sg13_lv_nmos extra w=1u l=0.13u
.ends cell_extra_node

.subckt cell_no_value A Y
XN0 Y A VSS VSS sg13_lv_nmos l=0.13u w =
.ends cell_no_value

.subckt cell_no_name A Y
XN0 = 1u Y A VSS VSS sg13_lv_nmos
.ends cell_no_name

.subckt cell_two_equals A Y
XN0 Y A VSS VSS sg13_lv_nmos w = = 1u l=0.13u
.ends cell_two_equals

.subckt cell_missing_node A Y
XM1 Y A VSS sg13_lv_nmos w=1u l=0.13u
.ends cell_missing_node
