* a netlist that reaches its cell through an include
.include "pair.sp"
