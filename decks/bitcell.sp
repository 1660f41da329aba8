* ember-margin bit-cell stability: @CELL@ at @CORNER@, shift set @SET@
.include "@HEADER@"
.include "@NETLIST@"
.include "templates.sp"
.include "shifts.sp"
.options reltol=1e-4 vntol=1e-8
.param vsup=@VDD@ nodeset_q=1 nodeset_write=1 block=1

@BENCH@
.control
@CONTROL@
.endc
.end
