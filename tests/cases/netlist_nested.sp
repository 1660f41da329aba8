* A kit-style cell that places another cell, whose name holds "nmos", as a device
.subckt nested_buffer X A VDD VSS
X0 X A VDD VSS my_nmos_buffer
.ends nested_buffer
