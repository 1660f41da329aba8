# Times a mapped design with one Liberty; filled in by tcl/ember/char/mapping.tcl
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @TOP@
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition @SLEW@ [all_inputs]
set_load @LOAD@ [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
puts "EMBER timed"
exit
