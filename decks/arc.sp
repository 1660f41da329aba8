* ember-margin timing arc: @CELL@ @PIN@ to @OUTPUT@ at @CORNER@, side inputs @STATE@
@HEADER@
.include "@NETLIST@"
* A tight reltol with trtol 1 lets the truncation error control resolve a
* fast output under a slow input ramp. At reltol 1e-4 the transitions of
* sg13g2_inv_4 at tt came out up to 4.2% long (the periphery note names the run).
.options reltol=1e-6 trtol=1 method=trap
.param vsup=@VDD@ slew=1e-11 load=1e-15 window=1e-9 held=0
.param lead=@LEAD@ ramp={slew/@RAMP_FRACTION@}

* supplies, the related input and the side inputs
vsupply @VDD_NET@ 0 {vsup}
vground @VSS_NET@ 0 0
vin @PIN@ 0 dc {held} pwl(0 0 {lead} 0 {lead+ramp} {vsup} {lead+window} {vsup} {lead+window+ramp} 0)
@SIDES@
xcell @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 {load}

.control
set noaskquit
set slews = ( @SLEWS@ )
set loads = ( @LOADS@ )
set ramps = ( @RAMPS@ )
set steps = ( @STEPS@ )

* leakage of both input levels
echo "POINT leakage"
op
let current = i(vsupply)
echo "EMBER current_low $&current"
alterparam held = @VDD@
reset
op
let current = i(vsupply)
echo "EMBER current_high $&current"
alterparam held = 0
destroy all

* settle pilot
* The fastest input on the largest load sets one window for every point,
* because after its ramp an output settles no slower than after a step. A
* window that shrank with the load would cut the slow charging of stack
* nodes short at small loads, and the power tables would follow the window.
echo "POINT pilot"
alterparam slew = $slews[1]
alterparam load = $loads[@LOAD_COUNT@]
alterparam window = @PILOT_WINDOW@
reset
tran @PILOT_STEP@ @PILOT_STOP@ 0 @PILOT_STEP@
meas tran settle_first when v(@OUTPUT@)=@FIRST_BAND@ @FIRST@=1
meas tran settle_second when v(@OUTPUT@)=@SECOND_BAND@ @SECOND@=1
echo "EMBER settle_first $&settle_first"
echo "EMBER settle_second $&settle_second"
let settle = settle_first - @LEAD@
let later = settle_second - @LEAD@ - @PILOT_WINDOW@
if later > settle
  let settle = later
end
echo "EMBER settle $&settle"
set settle = "$&settle"
destroy all

* grid
foreach i @SLEW_INDICES@
  foreach j @LOAD_INDICES@
    echo "POINT $i $j"
    let window = $ramps[$i] + @SETTLE_MARGIN@ * $settle
    set window = "$&window"
    let middle = @LEAD@ + $window
    let stop = @LEAD@ + 2 * $window
    let finish = stop + $window / 100
    set middle = "$&middle"
    set stop = "$&stop"
    set finish = "$&finish"
    alterparam slew = $slews[$i]
    alterparam load = $loads[$j]
    alterparam window = $window
    reset
    tran $steps[$i] $finish 0 $steps[$i]

    * timing
    meas tran delay_first trig v(@PIN@) val=@INPUT_RISE_MID@ rise=1 targ v(@OUTPUT@) val=@FIRST_MID@ @FIRST@=1
    meas tran delay_second trig v(@PIN@) val=@INPUT_FALL_MID@ fall=1 targ v(@OUTPUT@) val=@SECOND_MID@ @SECOND@=1
    meas tran transition_first trig v(@OUTPUT@) val=@FIRST_START@ @FIRST@=1 targ v(@OUTPUT@) val=@FIRST_END@ @FIRST@=1
    meas tran transition_second trig v(@OUTPUT@) val=@SECOND_START@ @SECOND@=1 targ v(@OUTPUT@) val=@SECOND_END@ @SECOND@=1

    * charge over each edge window
    meas tran supply_first integ i(vsupply) from=@LEAD@ to=$middle
    meas tran supply_second integ i(vsupply) from=$middle to=$stop
    meas tran input_first integ i(vin) from=@LEAD@ to=$middle
    meas tran input_second integ i(vin) from=$middle to=$stop

    * output levels
    meas tran level_start find v(@OUTPUT@) at=@LEAD@
    meas tran level_middle find v(@OUTPUT@) at=$middle
    meas tran level_end find v(@OUTPUT@) at=$stop

    echo "EMBER window_{$i}_{$j} $window"
    echo "EMBER delay_first_{$i}_{$j} $&delay_first"
    echo "EMBER delay_second_{$i}_{$j} $&delay_second"
    echo "EMBER transition_first_{$i}_{$j} $&transition_first"
    echo "EMBER transition_second_{$i}_{$j} $&transition_second"
    echo "EMBER supply_first_{$i}_{$j} $&supply_first"
    echo "EMBER supply_second_{$i}_{$j} $&supply_second"
    echo "EMBER input_first_{$i}_{$j} $&input_first"
    echo "EMBER input_second_{$i}_{$j} $&input_second"
    echo "EMBER level_start_{$i}_{$j} $&level_start"
    echo "EMBER level_middle_{$i}_{$j} $&level_middle"
    echo "EMBER level_end_{$i}_{$j} $&level_end"
    destroy all
  end
end
echo "EMBER done"
quit
.endc
.end
