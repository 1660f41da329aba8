# Delay, transition, internal energy, pin capacitance and leakage of kit cells

namespace eval ::ember::char {
    # step limit of a grid point, a fraction of its input ramp with a floor
    variable stepsPerRamp 10
    variable stepFloorNs 0.002

    # The first edge starts after leadNs, and each edge gets the input ramp
    # plus settleMargin times the settle time of the pilot.
    variable leadNs 0.01
    variable settleMargin 1.5
    variable settleBand 0.01
    variable pilotWindowNs 100.0
    variable pilotStepNs 0.02

    variable tableNames {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
}

# Measurement conditions of a corner from the kit's Liberty header
proc ::ember::char::conditions {corner} {
    set header [::ember::kit::header [::ember::kit::modelCorner $corner]]
    set fields {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    foreach field $fields {
        set value [dict get $header $field]
        if {![::ember::isNumber $value]} {
            error "$field of corner $corner is not a number: $value"
        }
    }
    if {[dict get $header slew_derate_from_library] != 1} {
        error "slew_derate_from_library of corner $corner is [dict get $header slew_derate_from_library],\
            and only 1 is supported"
    }
    foreach edge {rise fall} {
        set lower [dict get $header slew_lower_threshold_pct_$edge]
        set upper [dict get $header slew_upper_threshold_pct_$edge]
        if {!($lower > 0 && $lower < $upper && $upper < 100)} {
            error "slew thresholds $lower% and $upper% ($edge) of corner $corner are not in order"
        }
    }
    if {[dict get $header slew_lower_threshold_pct_rise] != [dict get $header slew_lower_threshold_pct_fall]
            || [dict get $header slew_upper_threshold_pct_rise] != [dict get $header slew_upper_threshold_pct_fall]} {
        error "corner $corner has different slew thresholds for rise and fall, which one input ramp cannot meet"
    }

    set vdd [dict get $header nom_voltage]
    set lower [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    return [dict create vdd $vdd \
        input_rise [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
        input_fall [expr {[dict get $header input_threshold_pct_fall] / 100.0}] \
        output_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}] \
        output_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}] \
        lower $lower upper $upper fraction [expr {$upper - $lower}]]
}

proc ::ember::char::checkGrid {grid} {
    return [::ember::grid::check $grid "the grid"]
}

# The cell's SPICE file: the kit's standard cells unless the info names one
proc ::ember::char::netlistFile {info} {
    if {![dict exists $info netlist]} {
        return [spiceLibrary]
    }
    set path [dict get $info netlist]
    if {![file readable $path]} {
        error "the SPICE file $path of cell [dict get $info name] cannot be read"
    }
    return $path
}

# the subcircuit that a deck places: the cell, or its gate-source template
proc ::ember::char::subcircuitName {info} {
    if {[dict exists $info subckt]} {
        return [dict get $info subckt]
    }
    return [dict get $info name]
}

# supply nets of the port list, and no port the Liberty does not know
proc ::ember::char::supplyNets {info} {
    set supplies {}
    foreach port [dict get $info ports] {
        set upper [string toupper $port]
        if {$upper in {VDD VSS}} {
            dict set supplies $upper $port
            continue
        }
        set known 0
        foreach pin [concat [dict get $info inputs] [dict get $info outputs]] {
            if {[string equal -nocase $pin $port]} {
                set known 1
            }
        }
        if {!$known} {
            error "port $port of cell [dict get $info name] is neither a Liberty pin nor VDD or VSS"
        }
    }
    foreach supply {VDD VSS} {
        if {![dict exists $supplies $supply]} {
            error "cell [dict get $info name] has no $supply port"
        }
    }
    return $supplies
}

proc ::ember::char::checkInfo {info} {
    foreach key {name inputs outputs ports} {
        if {![dict exists $info $key]} {
            error "the cell info has no $key"
        }
    }
    if {![llength [dict get $info inputs]]} {
        error "cell [dict get $info name] has no inputs"
    }
    return $info
}

# arc and its side states, checked against the cell
proc ::ember::char::checkArc {info arc} {
    foreach key {pin output sense states} {
        if {![dict exists $arc $key]} {
            error "the arc of cell [dict get $info name] has no $key"
        }
    }
    set cell [dict get $info name]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    if {$pin ni [dict get $info inputs]} {
        error "arc pin $pin is not an input of cell $cell"
    }
    if {$output ni [dict get $info outputs]} {
        error "arc output $output is not an output of cell $cell"
    }
    if {[dict exists $info three_state $output]} {
        error "output $output of cell $cell is three-state, which the arc deck cannot drive yet"
    }
    if {[dict get $arc sense] ni {positive_unate negative_unate non_unate}} {
        error "arc $pin to $output of cell $cell has sense '[dict get $arc sense]'"
    }
    if {![llength [dict get $arc states]]} {
        error "arc $pin to $output of cell $cell has no side states"
    }
    set others [lsort [lsearch -all -inline -exact -not [dict get $info inputs] $pin]]
    foreach state [dict get $arc states] {
        if {![dict exists $state side] || ![dict exists $state sense]} {
            error "a side state of arc $pin to $output of cell $cell lacks side or sense: $state"
        }
        set side [dict get $state side]
        if {[llength $side] % 2 || [lsort [dict keys $side]] ne $others} {
            error "side state '$side' of arc $pin to $output of cell $cell does not set exactly\
                the other inputs ([join $others {, }])"
        }
        dict for {name level} $side {
            if {$level ni {0 1}} {
                error "side input $name of cell $cell is at '$level', not 0 or 1"
            }
        }
        if {[dict get $state sense] ni {positive_unate negative_unate}} {
            error "side state '$side' of arc $pin to $output of cell $cell has sense\
                '[dict get $state sense]', and a state must be unate"
        }
    }
    return $arc
}

proc ::ember::char::stateLabel {side} {
    if {![llength $side]} {
        return none
    }
    set words {}
    dict for {name level} $side {
        lappend words $name-$level
    }
    return [join $words _]
}

proc ::ember::char::arcName {info arc state} {
    set side [dict get $state side]
    set text [expr {[llength $side] ? [join [lmap {name level} $side {string cat $name = $level}] {, }] : "none"}]
    return "cell [dict get $info name], arc [dict get $arc pin] to [dict get $arc output], side inputs $text"
}

# 1 to count, for the loops of a deck
proc ::ember::char::counting {count} {
    set numbers {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend numbers $number
    }
    return [join $numbers]
}

# seconds in deck notation
proc ::ember::char::deckTime {ns} {
    return [format %.9g [expr {$ns * 1e-9}]]
}

proc ::ember::char::arcDeck {info arc state grid corner conditions} {
    variable stepsPerRamp
    variable stepFloorNs
    variable leadNs
    variable settleMargin
    variable settleBand
    variable pilotWindowNs
    variable pilotStepNs

    set vdd [dict get $conditions vdd]
    set supplies [supplyNets $info]
    set fraction [dict get $conditions fraction]

    # output edge of each input edge
    if {[dict get $state sense] eq "positive_unate"} {
        lassign {rise fall} first second
    } else {
        lassign {fall rise} first second
    }
    set levels {}
    foreach name {first second} {
        set edge [set $name]
        if {$edge eq "rise"} {
            dict set levels $name [list [expr {$vdd * (1.0 - $settleBand)}] \
                [expr {$vdd * [dict get $conditions lower]}] [expr {$vdd * [dict get $conditions upper]}] \
                [expr {$vdd * [dict get $conditions output_rise]}]]
        } else {
            dict set levels $name [list [expr {$vdd * $settleBand}] \
                [expr {$vdd * [dict get $conditions upper]}] [expr {$vdd * [dict get $conditions lower]}] \
                [expr {$vdd * [dict get $conditions output_fall]}]]
        }
    }
    lassign [dict get $levels first] firstBand firstStart firstEnd firstMiddle
    lassign [dict get $levels second] secondBand secondStart secondEnd secondMiddle

    set ramps {}
    set steps {}
    foreach slew [dict get $grid slews_ns] {
        set ramp [expr {$slew / $fraction}]
        lappend ramps [deckTime $ramp]
        lappend steps [deckTime [expr {max($ramp / $stepsPerRamp, $stepFloorNs)}]]
    }
    set sides {}
    dict for {name level} [dict get $state side] {
        lappend sides "vside_$name $name 0 [expr {$level ? $vdd : 0}]"
    }
    set loadCount [llength [dict get $grid loads_pf]]

    set values [list \
        @CELL@ [dict get $info name] @PIN@ [dict get $arc pin] @OUTPUT@ [dict get $arc output] \
        @CORNER@ $corner @STATE@ [stateLabel [dict get $state side]] \
        @HEADER@ [string trimright [::ember::kit::spiceHeader [::ember::kit::modelCorner $corner]]] @NETLIST@ [netlistFile $info] \
        @SUBCKT@ [subcircuitName $info] @VDD@ $vdd @LEAD@ [deckTime $leadNs] @RAMP_FRACTION@ [format %.9g $fraction] \
        @VDD_NET@ [dict get $supplies VDD] @VSS_NET@ [dict get $supplies VSS] \
        @SIDES@ [join $sides \n] @PORTS@ [join [dict get $info ports]] \
        @SLEWS@ [join [lmap slew [dict get $grid slews_ns] {deckTime $slew}]] \
        @LOADS@ [join [lmap load [dict get $grid loads_pf] {format %.9g [expr {$load * 1e-12}]}]] \
        @RAMPS@ [join $ramps] @STEPS@ [join $steps] @LOAD_COUNT@ $loadCount \
        @SLEW_INDICES@ [counting [llength [dict get $grid slews_ns]]] @LOAD_INDICES@ [counting $loadCount] \
        @PILOT_WINDOW@ [deckTime $pilotWindowNs] @PILOT_STEP@ [deckTime $pilotStepNs] \
        @PILOT_STOP@ [deckTime [expr {$leadNs + 2 * $pilotWindowNs}]] @SETTLE_MARGIN@ $settleMargin \
        @FIRST@ $first @SECOND@ $second \
        @FIRST_BAND@ $firstBand @SECOND_BAND@ $secondBand \
        @FIRST_START@ $firstStart @FIRST_END@ $firstEnd @FIRST_MID@ $firstMiddle \
        @SECOND_START@ $secondStart @SECOND_END@ $secondEnd @SECOND_MID@ $secondMiddle \
        @INPUT_RISE_MID@ [expr {$vdd * [dict get $conditions input_rise]}] \
        @INPUT_FALL_MID@ [expr {$vdd * [dict get $conditions input_fall]}]]
    return [::ember::spice::fill [::ember::spice::deckTemplate arc.sp] $values]
}

# Internal energy of one edge in pJ: the supply energy over the window less
# leakage over the window (the mean of the states on either side) and, for
# an output rise, less what the supply put on the load. The load's share is
# taken from its levels rather than as C V^2, because a large load is still
# a little short of its rail at the end of the window.
proc ::ember::char::internalEnergy {vdd supplyCharge window currentBefore currentAfter loadPf
        levelBefore levelAfter rising} {
    set supplied [expr {-$vdd * $supplyCharge}]
    set leakage [expr {-$vdd * ($currentBefore + $currentAfter) / 2.0 * $window}]
    set energy [expr {$supplied - $leakage}]
    if {$rising} {
        set energy [expr {$energy - $vdd * $loadPf * 1e-12 * ($levelAfter - $levelBefore)}]
    }
    return [expr {$energy * 1e12}]
}

# Tables of one side state from the deck's results
proc ::ember::char::stateTables {results grid conditions sense name} {
    variable settleBand
    set vdd [dict get $conditions vdd]
    if {$sense eq "positive_unate"} {
        lassign {rise fall} first second
    } else {
        lassign {fall rise} first second
    }
    set rails [dict create rise $vdd fall 0.0]

    set low [pointValue $results current_low "$name, leakage with the input low"]
    set high [pointValue $results current_high "$name, leakage with the input high"]
    set settle [pointValue $results settle "$name, settle pilot"]
    if {$settle <= 0} {
        error "$name, settle pilot: settle time [expr {$settle * 1e9}] ns is not positive"
    }
    set tables {}
    set slewIndex 0
    foreach slew [dict get $grid slews_ns] {
        incr slewIndex
        set loadIndex 0
        set row {}
        foreach load [dict get $grid loads_pf] {
            incr loadIndex
            set point "$name, slew $slew ns, load $load pF"
            set suffix _${slewIndex}_$loadIndex
            foreach key {window delay_first delay_second transition_first transition_second supply_first
                    supply_second input_first input_second level_start level_middle level_end} {
                set $key [pointValue $results $key$suffix $point]
            }

            # settled before the next edge
            foreach {level edge when} [list $level_middle $first "the falling input" \
                    $level_end $second "the end"] {
                set rail [dict get $rails $edge]
                if {abs($level - $rail) > $settleBand * $vdd} {
                    error "$point: the output is at $level V before $when, more than\
                        [expr {$settleBand * 100}]% of $vdd V from its rail $rail V"
                }
            }
            foreach key {transition_first transition_second} {
                if {[set $key] <= 0} {
                    error "$point: $key is [set $key] s, not positive"
                }
            }

            set figures [dict create \
                cell_$first [expr {$delay_first * 1e9}] cell_$second [expr {$delay_second * 1e9}] \
                ${first}_transition [expr {$transition_first * 1e9}] \
                ${second}_transition [expr {$transition_second * 1e9}] \
                ${first}_power [internalEnergy $vdd $supply_first $window $low $high $load \
                    $level_start $level_middle [expr {$first eq "rise"}]] \
                ${second}_power [internalEnergy $vdd $supply_second $window $high $low $load \
                    $level_middle $level_end [expr {$second eq "rise"}]] \
                ${first}_supply [expr {-$vdd * $supply_first * 1e12}] \
                ${second}_supply [expr {-$vdd * $supply_second * 1e12}] \
                rise_capacitance [expr {-$input_first / $vdd * 1e12}] \
                fall_capacitance [expr {$input_second / $vdd * 1e12}]]
            dict for {key value} $figures {
                dict lappend row $key $value
            }
        }
        dict for {key values} $row {
            dict lappend tables $key $values
        }
    }

    # Pin capacitance is taken at the first grid point. The input's charge
    # over a settled edge hardly depends on the point.
    set capacitance [dict create rise [lindex [dict get $tables rise_capacitance] 0 0] \
        fall [lindex [dict get $tables fall_capacitance] 0 0]]
    dict for {edge value} $capacitance {
        if {$value <= 0} {
            error "$name: the $edge capacitance of the related pin is $value pF, not positive"
        }
    }
    dict set tables capacitance $capacitance
    dict set tables settle_ns [expr {$settle * 1e9}]
    return $tables
}

proc ::ember::char::pointValue {results key point} {
    if {![dict exists $results $key]} {
        error "$point: the deck reported no $key"
    }
    return [dict get $results $key]
}

# Arc result from the tables of its states. Every entry takes the slowest
# state, and power and capacitance take the largest.
proc ::ember::char::combineStates {states} {
    variable tableNames
    if {![llength $states]} {
        error "an arc needs at least one side state"
    }
    set result {}
    foreach name $tableNames {
        dict set result $name [dict get [slowest [lmap state $states {dict get $state $name}]] table]
    }
    foreach edge {rise fall} {
        dict set result capacitance $edge [tcl::mathfunc::max \
            {*}[lmap state $states {dict get $state capacitance $edge}]]
    }
    dict set result states $states
    return $result
}

# Where a failed arc run stopped: the first result line without a number,
# else the last point the log names
proc ::ember::char::failedPoint {log grid} {
    set point ""
    set measure ""
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "POINT"} {
            set point [lrange $words 1 end]
        } elseif {[lindex $words 0] eq "EMBER" && [lindex $words 1] ne "done"
                && ([llength $words] != 3 || ![::ember::isNumber [lindex $words 2]])} {
            set measure [lindex $words 1]
            regsub {(_\d+)+$} $measure "" measure
            break
        }
    }
    if {$point eq ""} {
        return "before the first point"
    }
    if {$point eq "leakage"} {
        set text "operating points of both input levels"
    } elseif {$point eq "pilot"} {
        variable pilotWindowNs
        set text "settle pilot at slew [lindex [dict get $grid slews_ns] 0] ns,\
            load [lindex [dict get $grid loads_pf] end] pF, window $pilotWindowNs ns"
    } else {
        lassign $point slewIndex loadIndex
        set text "slew [lindex [dict get $grid slews_ns] $slewIndex-1] ns,\
            load [lindex [dict get $grid loads_pf] $loadIndex-1] pF"
    }
    if {$measure ne ""} {
        append text ", measure $measure failed"
    }
    return $text
}

proc ::ember::char::measureArc {dir info arc grid corner} {
    checkInfo $info
    checkArc $info $arc
    checkGrid $grid
    set conditions [conditions $corner]

    # one deck for each side state
    set runs {}
    set names {}
    foreach state [dict get $arc states] {
        set runDir [file join $dir [dict get $arc pin]-[dict get $arc output] [stateLabel [dict get $state side]]]
        ::ember::spice::prepare $runDir
        ::ember::writeFile [file join $runDir arc.sp] [arcDeck $info $arc $state $grid $corner $conditions]
        lappend runs [list $runDir arc.sp]
        lappend names [arcName $info $arc $state]
    }

    # A failed run's log comes from the runner, which reads a log only under
    # a status of that run's own. Any other error leaves every state failed.
    if {[catch {::ember::spice::runMany $runs [::ember::bitcell::jobs]} logs options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {EMBER RUNS} && [llength [lindex $code 2]] == [llength $runs]} {
            set outcomes [lindex $code 2]
        } else {
            set outcomes [lrepeat [llength $runs] {1 {}}]
        }
        set failures {}
        foreach outcome $outcomes name $names {
            lassign $outcome failed log
            if {$failed} {
                lappend failures "$name: [failedPoint $log $grid]"
            }
        }
        error "[join $failures \n]\n$logs"
    }

    set states {}
    foreach state [dict get $arc states] run $logs name $names {
        lassign $run log seconds
        set tables [stateTables [::ember::spice::results $log] $grid $conditions [dict get $state sense] $name]
        lappend states [dict merge [dict create side [dict get $state side] sense [dict get $state sense] \
            seconds $seconds] $tables]
    }
    return [combineStates $states]
}

proc ::ember::char::leakageDeck {info corner vdd} {
    set supplies [supplyNets $info]
    set inputs [dict get $info inputs]
    set combinations [states $inputs]
    set sources {}
    set parameters {}
    set lists {}
    set changes {}
    set power "-$vdd * i(vsupply)"
    set index 0
    foreach input $inputs {
        incr index
        lappend parameters level_$index=0
        lappend sources "vin_$input $input 0 {level_$index}"
        set levels [lmap state $combinations {expr {[dict get $state $input] ? $vdd : 0}}]
        lappend lists "set levels_$index = ( [join $levels] )"
        lappend changes "  alterparam level_$index = \$levels_$index\[\$k\]"
        append power " - \$levels_$index\[\$k\] * i(vin_$input)"
    }
    set values [list @CELL@ [dict get $info name] @CORNER@ $corner \
        @HEADER@ [string trimright [::ember::kit::spiceHeader [::ember::kit::modelCorner $corner]]] @NETLIST@ [netlistFile $info] \
        @SUBCKT@ [subcircuitName $info] @VDD@ $vdd @LEVELS@ [join $parameters] @VDD_NET@ [dict get $supplies VDD] \
        @VSS_NET@ [dict get $supplies VSS] @INPUTS@ [join $sources \n] @PORTS@ [join [dict get $info ports]] \
        @LEVEL_LISTS@ [join $lists \n] @CHANGES@ [join $changes \n] \
        @POWER@ $power @STATE_INDICES@ [counting [llength $combinations]]]
    return [::ember::spice::fill [::ember::spice::deckTemplate leakage.sp] $values]
}

# Static power of every input state in pW, as {when value} pairs. The inputs
# held high count with the supply, because their gate current is a third of
# the leakage of sg13g2_inv_4 with A high.
proc ::ember::char::leakage {dir info corner} {
    checkInfo $info
    set vdd [::ember::kit::nominalSupply [::ember::kit::modelCorner $corner]]
    set runDir [::ember::spice::prepare [file join $dir leakage]]
    ::ember::writeFile [file join $runDir leakage.sp] [leakageDeck $info $corner $vdd]
    set results [::ember::spice::results [::ember::spice::run $runDir leakage.sp]]

    set leakage {}
    set index 0
    foreach state [states [dict get $info inputs]] {
        incr index
        set when [whenText $state]
        set power [pointValue $results power_$index "cell [dict get $info name], state $when"]
        lappend leakage [list $when [expr {$power * 1e12}]]
    }
    return $leakage
}
