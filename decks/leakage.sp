* ember-margin leakage: @CELL@ at @CORNER@, every input state
@HEADER@
.include "@NETLIST@"
.options reltol=1e-6 abstol=1e-15
.param vsup=@VDD@ @LEVELS@

vsupply @VDD_NET@ 0 {vsup}
vground @VSS_NET@ 0 0
@INPUTS@
xcell @PORTS@ @SUBCKT@

.control
set noaskquit
@LEVEL_LISTS@
foreach k @STATE_INDICES@
  echo "POINT $k"
@CHANGES@
  reset
  op
  let power = @POWER@
  echo "EMBER power_{$k} $&power"
  destroy all
end
echo "EMBER done"
quit
.endc
.end
