* ember-margin energy and leakage, second simulation: @CELL@ at @CORNER@
@HEADER@
.include "@NETLIST@"
.options reltol=1e-5 abstol=1e-15 method=gear

* supplies, input ramps and load
* The input starts high. The first window holds the output rise and the
* second the output fall.
vsupply @VDD_NET@ 0 @VDD@
vground @VSS_NET@ 0 0
vin @INPUT@ 0 dc @VDD@ pwl(0 @VDD@ @RISE_FROM@ @VDD@ @RISE_RAMPED@ 0 @FALL_FROM@ 0 @FALL_RAMPED@ @VDD@)
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 @LOAD@

.control
set noaskquit
echo "EMBER vdd @VDD@"
echo "EMBER load @LOAD@"
echo "EMBER window @WINDOW@"

* static currents, input high then low
op
let current = i(vsupply)
echo "EMBER supply_high $&current"
let current = i(vin)
echo "EMBER input_high $&current"
alter vin dc = 0
op
let current = i(vsupply)
echo "EMBER supply_low $&current"
alter vin dc = @VDD@
destroy all

* both edges
tran @STEP@ @STOP@ 0 @STEP@
meas tran charge_rise integ i(vsupply) from=@RISE_FROM@ to=@FALL_FROM@
meas tran charge_fall integ i(vsupply) from=@FALL_FROM@ to=@FALL_TO@
meas tran level_start find v(@OUTPUT@) at=@RISE_FROM@
meas tran level_rise find v(@OUTPUT@) at=@FALL_FROM@
meas tran level_fall find v(@OUTPUT@) at=@FALL_TO@
echo "EMBER charge_rise $&charge_rise"
echo "EMBER charge_fall $&charge_fall"
echo "EMBER level_start $&level_start"
echo "EMBER level_rise $&level_rise"
echo "EMBER level_fall $&level_fall"
echo "EMBER done"
quit
.endc
.end
