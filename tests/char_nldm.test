# Arc decks and leakage, checked on ideal cells and on sg13g2_inv_4

set nldmCells [file join $here cases nldm_cells.sp]

proc nldmInfo {name {inputs A} {function !A}} {
    return [dict create name $name area 1 inputs $inputs outputs Y functions [list Y $function] \
        max_capacitance {Y 0.1} ports [concat Y $inputs VDD VSS] netlist $::nldmCells]
}

proc nldmArc {sense {side {}} {pin A}} {
    return [dict create pin $pin output Y sense $sense states [list [dict create side $side sense $sense]]]
}

# entries of a table off by more than a relative tolerance, as {row column value expected}
proc nldmOff {table expected tolerance} {
    set off {}
    set rowIndex 0
    foreach row $table expectedRow $expected {
        set column 0
        foreach value $row target $expectedRow {
            if {![string is double -strict $value] || abs($value - $target) > $tolerance * abs($target)} {
                lappend off [list $rowIndex $column $value $target]
            }
            incr column
        }
        incr rowIndex
    }
    return $off
}

proc nldmRound {table} {
    return [lmap row $table {lmap value $row {format %.6g $value}}]
}

proc nldmTable {grid script} {
    return [lmap slew [dict get $grid slews_ns] {
        lmap load [dict get $grid loads_pf] $script
    }]
}

# results of a 2 x 2 deck with every output settled, for the Tcl side alone
proc nldmResults {{changes {}}} {
    set results {current_low -1e-10 current_high -2e-10 settle 1e-10}
    foreach i {1 2} {
        foreach j {1 2} {
            dict set results window_${i}_$j 2e-10
            dict set results delay_first_${i}_$j [expr {1e-11 * $i + 1e-12 * $j}]
            dict set results delay_second_${i}_$j [expr {3e-11 * $i + 1e-12 * $j}]
            dict set results transition_first_${i}_$j 2e-11
            dict set results transition_second_${i}_$j 4e-11
            dict set results supply_first_${i}_$j -1e-15
            dict set results supply_second_${i}_$j -2e-14
            dict set results input_first_${i}_$j -3.6e-15
            dict set results input_second_${i}_$j 3.6e-15
            dict set results level_start_${i}_$j 1.2
            dict set results level_middle_${i}_$j 0.0
            dict set results level_end_${i}_$j 1.2
        }
    }
    return [dict merge $results $changes]
}

set nldmGrid {slews_ns {0.01 0.1} loads_pf {0.001 0.01}}
set nldmConditions {vdd 1.2 input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5
    lower 0.2 upper 0.8 fraction 0.6}

# conditions of the header
test nldm-conditions-1 {tt gives 1.2 V, 50% delay points and a 20-80% ramp} -body {
    set conditions [ember::char::conditions tt]
    list [dict get $conditions vdd] [dict get $conditions input_rise] [dict get $conditions output_fall] \
        [dict get $conditions lower] [dict get $conditions upper] [format %.3f [dict get $conditions fraction]]
} -result {1.2 0.5 0.5 0.2 0.8 0.600}

# grids, arcs and ports that cannot be measured
test nldm-grid-1 {a grid of one slew fails} -body {
    ember::char::checkGrid {slews_ns {0.1} loads_pf {0.001 0.01}}
} -returnCodes error -result {the grid: slews_ns has 1 points, and a grid axis takes 2 to 17}

test nldm-grid-2 {a grid that falls, holds a word or a zero, or lacks loads fails} -body {
    lmap grid {
        {slews_ns {0.1 0.01} loads_pf {0.001 0.01}}
        {slews_ns {0.01 0.1} loads_pf {0.001 one}}
        {slews_ns {0 0.1} loads_pf {0.001 0.01}}
        {slews_ns {0.01 0.1}}
    } {catch {ember::char::checkGrid $grid} message; set message}
} -result {{the grid: slews_ns is not strictly rising (0.01 follows 0.1)} {the grid: loads_pf holds 'one', which is not a number} {the grid: slews_ns holds 0, which is not above zero} {the grid has no loads_pf}}

test nldm-arc-1 {an arc from a pin that is not an input fails} -body {
    ember::char::checkArc [nldmInfo nldm_switch_inverter] [nldmArc negative_unate {} B]
} -returnCodes error -result {arc pin B is not an input of cell nldm_switch_inverter}

test nldm-arc-2 {a side state that misses an input or sets the related pin fails} -body {
    set info [nldmInfo nldm_switch_nand2 {A B} !(A*B)]
    list [catch {ember::char::checkArc $info [nldmArc negative_unate {}]} first] $first \
        [catch {ember::char::checkArc $info [nldmArc negative_unate {A 1}]} second] $second
} -result {1 {side state '' of arc A to Y of cell nldm_switch_nand2 does not set exactly the other inputs (B)} 1 {side state 'A 1' of arc A to Y of cell nldm_switch_nand2 does not set exactly the other inputs (B)}}

test nldm-arc-3 {a non-unate state or a side level other than 0 or 1 fails} -body {
    set info [nldmInfo nldm_switch_nand2 {A B} !(A*B)]
    list [catch {ember::char::checkArc $info [nldmArc non_unate {B 1}]} first] $first \
        [catch {ember::char::checkArc $info [nldmArc negative_unate {B x}]} second] $second
} -result {1 {side state 'B 1' of arc A to Y of cell nldm_switch_nand2 has sense 'non_unate', and a state must be unate} 1 {side input B of cell nldm_switch_nand2 is at 'x', not 0 or 1}}

test nldm-arc-4 {an arc to a three-state output fails} -body {
    set info [dict replace [nldmInfo nldm_switch_inverter] three_state {Y !EN}]
    ember::char::checkArc $info [nldmArc negative_unate]
} -returnCodes error -result {output Y of cell nldm_switch_inverter is three-state, which the arc deck cannot drive yet}

test nldm-ports-1 {a port that is no pin, or a missing VSS, fails} -body {
    set info [nldmInfo nldm_switch_inverter]
    list [catch {ember::char::supplyNets [dict replace $info ports {Y A VDD VSS VPW}]} first] $first \
        [catch {ember::char::supplyNets [dict replace $info ports {Y A VDD}]} second] $second
} -result {1 {port VPW of cell nldm_switch_inverter is neither a Liberty pin nor VDD or VSS} 1 {cell nldm_switch_inverter has no VSS port}}

test nldm-netlist-1 {a SPICE file that cannot be read fails, and the kit's is the default} -body {
    set info [nldmInfo nldm_switch_inverter]
    list [catch {ember::char::netlistFile [dict replace $info netlist /nonexistent/cells.sp]} message] $message \
        [expr {[ember::char::netlistFile [dict remove $info netlist]] eq [ember::char::spiceLibrary]}]
} -result {1 {the SPICE file /nonexistent/cells.sp of cell nldm_switch_inverter cannot be read} 1}

# deck text
test nldm-deck-1 {side inputs sit at their level, the ramp is 0.6 of the swing, the step has a floor} -body {
    set info [nldmInfo nldm_switch_nand2 {A B} !(A*B)]
    set deck [ember::char::arcDeck $info [nldmArc negative_unate {B 1}] [dict create side {B 1} \
        sense negative_unate] {slews_ns {0.01 1.0} loads_pf {0.001 0.01}} tt $nldmConditions]
    list [regexp -line {^vside_B B 0 1.2$} $deck] [regexp -line {^xcell Y A B VDD VSS nldm_switch_nand2$} $deck] \
        [regexp -line {ramp=\{slew/0.6\}} $deck] [regexp -line {^set steps = \( 2e-12 1.66666667e-10 \)$} $deck] \
        [regexp -line {^set ramps = \( 1.66666667e-11 1.66666667e-09 \)$} $deck] \
        [regexp {delay_first trig v\(A\) val=0.6 rise=1 targ v\(Y\) val=0.6 fall=1} $deck] \
        [regexp {transition_second trig v\(Y\) val=0.24 rise=1 targ v\(Y\) val=0.96 rise=1} $deck]
} -result {1 1 1 1 1 1 1}

# energy, hand calculations
test nldm-energy-1 {an output rise leaves the supply energy less leakage and C V^2 of the load} -body {
    # 12 fC at 1.2 V is 14.4 fJ, leakage 1 nA for 1 ns 1.2e-3 fJ, 5 fF at 1.2 V 7.2 fJ
    format %.7f [ember::char::internalEnergy 1.2 -12e-15 1e-9 -1e-9 -1e-9 0.005 0.0 1.2 1]
} -result 0.0071988

test nldm-energy-2 {an output fall keeps the load's share} -body {
    format %.7f [ember::char::internalEnergy 1.2 -12e-15 1e-9 -1e-9 -1e-9 0.005 1.2 0.0 0]
} -result 0.0143988

test nldm-energy-3 {the load's share follows its levels when it is short of the rail} -body {
    # 5 fF from 0.012 V to 1.188 V at 1.2 V is 7.056 fJ
    format %.7f [ember::char::internalEnergy 1.2 -12e-15 1e-9 0 0 0.005 0.012 1.188 1]
} -result 0.0073440

test nldm-energy-4 {leakage counts the mean of the states on either side} -body {
    # 1 nA and 3 nA for 2 ns at 1.2 V is 4.8e-3 fJ
    format %.7f [ember::char::internalEnergy 1.2 -12e-15 2e-9 -1e-9 -3e-9 0.005 1.2 0.0 0]
} -result 0.0143952

# tables of one state from deck results
test nldm-tables-1 {a negative state puts the first edge in the fall tables} -body {
    set tables [ember::char::stateTables [nldmResults] $nldmGrid $nldmConditions negative_unate state]
    list [nldmRound [dict get $tables cell_fall]] [nldmRound [dict get $tables cell_rise]] \
        [nldmRound [dict get $tables fall_transition]] [dict get $tables capacitance]
} -result {{{0.011 0.012} {0.021 0.022}} {{0.031 0.032} {0.061 0.062}} {{0.02 0.02} {0.02 0.02}} {rise 0.003 fall 0.003}}

test nldm-tables-2 {a positive state puts the first edge in the rise tables} -body {
    set results [nldmResults {level_start_1_1 0.0 level_start_1_2 0.0 level_start_2_1 0.0 level_start_2_2 0.0
        level_middle_1_1 1.2 level_middle_1_2 1.2 level_middle_2_1 1.2 level_middle_2_2 1.2
        level_end_1_1 0.0 level_end_1_2 0.0 level_end_2_1 0.0 level_end_2_2 0.0}]
    set tables [ember::char::stateTables $results $nldmGrid $nldmConditions positive_unate state]
    lmap name {cell_rise rise_transition fall_transition} {nldmRound [dict get $tables $name]}
} -result {{{0.011 0.012} {0.021 0.022}} {{0.02 0.02} {0.02 0.02}} {{0.04 0.04} {0.04 0.04}}}

test nldm-tables-3 {power of a negative state: the rise is the second edge, less its load} -body {
    set tables [ember::char::stateTables [nldmResults] $nldmGrid $nldmConditions negative_unate state]
    # second edge 24 fJ, leakage 1.5e-10 A for 0.2 ns 3.6e-5 fJ, load 1.44 fJ or 14.4 fJ
    list [nldmRound [dict get $tables rise_power]] [nldmRound [dict get $tables fall_power]]
} -result {{{0.02256 0.00959996} {0.02256 0.00959996}} {{0.00119996 0.00119996} {0.00119996 0.00119996}}}

test nldm-settle-1 {an output 1% less 0.1 mV from its rail passes} -body {
    set results [nldmResults {level_middle_2_1 0.0119 level_end_2_1 1.1881}]
    nldmRound [dict get [ember::char::stateTables $results $nldmGrid $nldmConditions negative_unate state] cell_rise]
} -result {{0.031 0.032} {0.061 0.062}}

test nldm-settle-2 {an output 1% and 0.1 mV from its rail before the falling input fails} -body {
    ember::char::stateTables [nldmResults {level_middle_2_1 0.0121}] $nldmGrid $nldmConditions negative_unate state
} -returnCodes error -result {state, slew 0.1 ns, load 0.001 pF: the output is at 0.0121 V before the falling input, more than 1.0% of 1.2 V from its rail 0.0 V}

test nldm-settle-3 {an output short of its rail at the end fails} -body {
    ember::char::stateTables [nldmResults {level_end_1_2 1.1879}] $nldmGrid $nldmConditions negative_unate state
} -returnCodes error -result {state, slew 0.01 ns, load 0.01 pF: the output is at 1.1879 V before the end, more than 1.0% of 1.2 V from its rail 1.2 V}

test nldm-tables-4 {a pilot settle time of zero fails} -body {
    ember::char::stateTables [nldmResults {settle 0}] $nldmGrid $nldmConditions negative_unate state
} -returnCodes error -result {state, settle pilot: settle time 0.0 ns is not positive}

test nldm-tables-5 {a missing result names its point} -body {
    ember::char::stateTables [dict remove [nldmResults] delay_second_1_2] $nldmGrid $nldmConditions \
        negative_unate state
} -returnCodes error -result {state, slew 0.01 ns, load 0.01 pF: the deck reported no delay_second_1_2}

test nldm-tables-6 {a transition of zero fails} -body {
    ember::char::stateTables [nldmResults {transition_second_2_2 0}] $nldmGrid $nldmConditions negative_unate state
} -returnCodes error -result {state, slew 0.1 ns, load 0.01 pF: transition_second is 0 s, not positive}

test nldm-tables-7 {an input charge of the wrong sign fails} -body {
    ember::char::stateTables [nldmResults {input_first_1_1 3.6e-15}] $nldmGrid $nldmConditions negative_unate state
} -returnCodes error -result {state: the rise capacitance of the related pin is -0.003 pF, not positive}

# states of an arc
proc nldmState {delay power capacitance} {
    return [dict create cell_rise [list [list $delay 1.0] {1.0 1.0}] cell_fall {{1.0 1.0} {1.0 1.0}} \
        rise_transition {{1.0 1.0} {1.0 1.0}} fall_transition [list {1.0 1.0} [list 1.0 $delay]] \
        rise_power [list {1.0 1.0} [list $power 1.0]] fall_power {{1.0 1.0} {1.0 1.0}} \
        capacitance [list rise $capacitance fall [expr {$capacitance / 2.0}]]]
}

test nldm-combine-1 {every entry takes the slowest state, in either order} -body {
    set slow [nldmState 3.0 2.0 0.004]
    set fast [nldmState 2.0 5.0 0.002]
    lmap order [list [list $slow $fast] [list $fast $slow]] {
        set result [ember::char::combineStates $order]
        list [dict get $result cell_rise] [dict get $result fall_transition] [dict get $result rise_power] \
            [dict get $result capacitance]
    }
} -result [lrepeat 2 {{{3.0 1.0} {1.0 1.0}} {{1.0 1.0} {1.0 3.0}} {{1.0 1.0} {5.0 1.0}} {rise 0.004 fall 0.002}}]

test nldm-combine-2 {an arc without states fails} -body {
    ember::char::combineStates {}
} -returnCodes error -result {an arc needs at least one side state}

# where a run stopped
test nldm-failed-1 {a measure that failed names its grid point} -body {
    set log "POINT pilot\nEMBER settle_first 1e-10\nEMBER settle 1e-10\nPOINT 1 1\nEMBER delay_first_1_1 1e-11\nPOINT 2 1\nEMBER delay_first_2_1 \n"
    ember::char::failedPoint $log $nldmGrid
} -result {slew 0.1 ns, load 0.001 pF, measure delay_first failed}

test nldm-failed-2 {the pilot, the operating points and an early stop are named} -body {
    list [ember::char::failedPoint "POINT pilot\nEMBER settle_first 1e-10\nEMBER settle_second \n" $nldmGrid] \
        [ember::char::failedPoint "POINT leakage\nEMBER current_low \n" $nldmGrid] \
        [ember::char::failedPoint "Error: unknown subckt\n" $nldmGrid]
} -result {{settle pilot at slew 0.01 ns, load 0.01 pF, window 100.0 ns, measure settle_second failed} {operating points of both input levels, measure current_low failed} {before the first point}}

# decks of ideal cells, each run once
proc nldmIdeal {cell sense} {
    if {![info exists ::nldmIdealRuns($cell)]} {
        set info [expr {$cell eq "nldm_delay_buffer" ? [nldmInfo $cell A A] : [nldmInfo $cell]}]
        set ::nldmIdealRuns($cell) [ember::char::measureArc [scratch nldm_$cell] $info [nldmArc $sense] \
            {slews_ns {0.01 0.1} loads_pf {0.01 0.02}} tt]
    }
    return $::nldmIdealRuns($cell)
}

set nldmIdealGrid {slews_ns {0.01 0.1} loads_pf {0.01 0.02}}

test nldm-hand-a {50% and 20-80% points of a known ramp: delays of 50 ps and 20 ps, transitions equal to the slew} -body {
    set result [nldmIdeal nldm_delay_buffer positive_unate]
    list [nldmOff [dict get $result cell_rise] [nldmTable $nldmIdealGrid {expr 0.05}] 0.005] \
        [nldmOff [dict get $result cell_fall] [nldmTable $nldmIdealGrid {expr 0.02}] 0.005] \
        [nldmOff [dict get $result rise_transition] [nldmTable $nldmIdealGrid {set slew}] 0.005] \
        [nldmOff [dict get $result fall_transition] [nldmTable $nldmIdealGrid {set slew}] 0.005]
} -result {{} {} {} {}}

test nldm-hand-b {charge over swing of 2 fF on the input is 0.002 pF on both edges} -body {
    set result [nldmIdeal nldm_delay_buffer positive_unate]
    set state [lindex [dict get $result states] 0]
    list [lmap {edge value} [dict get $result capacitance] {list $edge [format %.5f $value]}] \
        [nldmOff [dict get $state rise_capacitance] [nldmTable $nldmIdealGrid {expr 0.002}] 0.005] \
        [nldmOff [dict get $state fall_capacitance] [nldmTable $nldmIdealGrid {expr 0.002}] 0.005]
} -result {{{rise 0.00200} {fall 0.00200}} {} {}}

test nldm-hand-c {an RC inverter: delays R C ln 2, transitions R C ln 4, C V^2 drawn on the rise} -body {
    # R 2 kohm up, 1 kohm down, C the load and 5 fF inside, 3 fF on the input
    set result [nldmIdeal nldm_switch_inverter negative_unate]
    set state [lindex [dict get $result states] 0]
    set grid $nldmIdealGrid
    list [nldmOff [dict get $result cell_rise] [nldmTable $grid {expr {2.0 * ($load + 0.005) * log(2)}}] 0.01] \
        [nldmOff [dict get $result cell_fall] [nldmTable $grid {expr {1.0 * ($load + 0.005) * log(2)}}] 0.01] \
        [nldmOff [dict get $result rise_transition] [nldmTable $grid {expr {2.0 * ($load + 0.005) * log(4)}}] 0.01] \
        [nldmOff [dict get $result fall_transition] [nldmTable $grid {expr {1.0 * ($load + 0.005) * log(4)}}] 0.01] \
        [nldmOff [dict get $state rise_supply] [nldmTable $grid {expr {($load + 0.005) * 1.44}}] 0.01] \
        [nldmOff [dict get $result rise_power] [nldmTable $grid {expr {0.005 * 1.44}}] 0.01] \
        [lsearch -all -inline -not [lmap value [join [dict get $result fall_power]] {expr {abs($value) < 7.2e-5}}] 1] \
        [lmap {edge value} [dict get $result capacitance] {list $edge [format %.5f $value]}]
} -result {{} {} {} {} {} {} {} {{rise 0.00300} {fall 0.00300}}}

test nldm-pilot-1 {the pilot keeps the slower edge, first or second} -body {
    # delay buffer: the rise, first, reaches 99% at 50 ps + 0.99 of the 16.67 ps ramp
    set buffer [lindex [dict get [nldmIdeal nldm_delay_buffer positive_unate] states] 0]
    # RC inverter: the rise, second, reaches 99% at half the ramp + 2 kohm 25 fF ln 100
    set inverter [lindex [dict get [nldmIdeal nldm_switch_inverter negative_unate] states] 0]
    list [nldmOff [list [list [dict get $buffer settle_ns]]] [list [list [expr {0.05 + 0.99 * 0.01 / 0.6}]]] 0.02] \
        [nldmOff [list [list [dict get $inverter settle_ns]]] \
            [list [list [expr {0.005 / 0.6 + 2.0 * 0.025 * log(100)}]]] 0.02]
} -result {{} {}}

test nldm-hand-d {a side input at 1 puts both pull-downs of an RC nand2 in series} -body {
    set grid $nldmIdealGrid
    set info [nldmInfo nldm_switch_nand2 {A B} !(A*B)]
    set result [ember::char::measureArc [scratch nldm_nand2] $info [lindex [ember::char::arcs $info] 0] $grid tt]
    list [nldmOff [dict get $result cell_rise] [nldmTable $grid {expr {2.0 * ($load + 0.005) * log(2)}}] 0.01] \
        [nldmOff [dict get $result cell_fall] [nldmTable $grid {expr {2.0 * ($load + 0.005) * log(2)}}] 0.01]
} -result {{} {}}

test nldm-fail-1 {a side state that holds the output fails and names cell, arc, state, slew and load} -body {
    set info [nldmInfo nldm_switch_nand2 {A B} !(A*B)]
    ember::char::measureArc [scratch nldm_held] $info [nldmArc negative_unate {B 0}] \
        {slews_ns {0.01 0.1} loads_pf {0.01 0.02}} tt
} -returnCodes error -match glob -result {cell nldm_switch_nand2, arc A to Y, side inputs B=0: settle pilot at slew 0.01 ns, load 0.02 pF, window 100.0 ns, measure settle_first failed*}

test nldm-fail-2 {an output that stops 2% short of VDD fails} -body {
    ember::char::measureArc [scratch nldm_short] [nldmInfo nldm_short_buffer A A] [nldmArc positive_unate] \
        {slews_ns {0.01 0.1} loads_pf {0.01 0.02}} tt
} -returnCodes error -match glob -result {cell nldm_short_buffer, arc A to Y, side inputs none: settle pilot at slew 0.01 ns, load 0.02 pF, window 100.0 ns, measure settle_first failed*}

test nldm-leakage-1 {leakage of the RC inverter by input state} -body {
    set leakage [ember::char::leakage [scratch nldm_leak_inverter] [nldmInfo nldm_switch_inverter] tt]
    lmap pair $leakage {lassign $pair when value; list $when [format %.3f $value]}
} -result {{!A 1.440} {A 0.864}}

test nldm-leakage-2 {leakage of the RC nand2 counts the inputs held high} -body {
    set leakage [ember::char::leakage [scratch nldm_leak_nand2] [nldmInfo nldm_switch_nand2 {A B} !(A*B)] tt]
    lmap pair $leakage {lassign $pair when value; list $when [format %.3f $value]}
} -result {{!A&!B 1.440} {!A&B 1.512} {A&!B 1.585} {A&B 0.936}}

test nldm-leakage-3 {leakage of a cell without inputs or with an unknown port fails} -body {
    set info [nldmInfo nldm_switch_inverter]
    list [catch {ember::char::leakage [scratch nldm_leak_bad] [dict replace $info inputs {}] tt} first] $first \
        [catch {ember::char::leakage [scratch nldm_leak_bad] [dict replace $info ports {Y A VDD VSS VNW}] tt} second] \
        $second
} -result {1 {cell nldm_switch_inverter has no inputs} 1 {port VNW of cell nldm_switch_inverter is neither a Liberty pin nor VDD or VSS}}

# sg13g2_inv_4 against a second simulation written apart from the arc deck
proc nldmInverter {} {
    if {![info exists ::nldmInverterResult]} {
        set info [ember::char::cellInfo tt sg13g2_inv_4]
        set grid {slews_ns {0.01 0.1 1.0} loads_pf {0.001 0.01 0.1}}
        set ::nldmInverterResult [ember::char::measureArc [scratch nldm_inv_4] $info \
            [lindex [ember::char::arcs $info] 0] $grid tt]
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            puts "sg13g2_inv_4 $name (rows slew 0.01 0.1 1.0 ns, columns load 0.001 0.01 0.1 pF)"
            foreach row [dict get $::nldmInverterResult $name] {
                puts "    [join [lmap value $row {format %10.6f $value}]]"
            }
        }
        set state [lindex [dict get $::nldmInverterResult states] 0]
        puts "sg13g2_inv_4 capacitance [dict get $::nldmInverterResult capacitance],\
            settle [format %.3f [dict get $state settle_ns]] ns, run [dict get $state seconds] s"
    }
    return $::nldmInverterResult
}

proc nldmSecondSimulation {} {
    if {[info exists ::nldmSecondResult]} {
        return $::nldmSecondResult
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set dir [ember::spice::prepare [scratch nldm_second]]
    # input falls from 1.2 V in 166.667 ps (100 ps from 80% to 20%), 10 fF load
    writeText [file join $dir second.sp] [join [list \
        "* sg13g2_inv_4 output rise at 0.1 ns and 0.01 pF" \
        ".lib \"$kit/libs.tech/ngspice/models/cornerMOSlv.lib\" mos_tt" \
        ".include \"$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".temp 25" \
        "vdd vdd 0 dc 1.2" \
        "vss vss 0 dc 0" \
        "va a 0 pulse(0 1.2 0.1n 166.667p 166.667p 1n 4n)" \
        "x1 y a vdd vss sg13g2_inv_4" \
        "cl y 0 10f" \
        ".control" \
        "set noaskquit" \
        "tran 0.02p 2n 0 0.02p" \
        "meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1" \
        "echo \"EMBER cell_rise $&rise\"" \
        "echo \"EMBER done\"" \
        ".endc" \
        ".end"] \n]\n
    set results [ember::spice::results [ember::spice::run $dir second.sp]]
    set ::nldmSecondResult [expr {[ember::spice::value $results cell_rise] * 1e9}]
    return $::nldmSecondResult
}

test nldm-inv4-1 {cell_rise at 0.1 ns and 0.01 pF lies within 30% of the second simulation} -body {
    set ours [lindex [dict get [nldmInverter] cell_rise] 1 1]
    set second [nldmSecondSimulation]
    puts "sg13g2_inv_4 cell_rise at 0.1 ns, 0.01 pF: [format %.6f $ours] ns, second simulation\
        [format %.6f $second] ns ([format %+.3f [expr {($ours - $second) / $second * 100}]]%)"
    expr {abs($ours - $second) <= 0.3 * $second}
} -result 1

test nldm-inv4-2 {and within 1%} -body {
    set ours [lindex [dict get [nldmInverter] cell_rise] 1 1]
    expr {abs($ours - [nldmSecondSimulation]) <= 0.01 * $ours}
} -result 1

test nldm-inv4-3 {delays and transitions grow with the load in every row} -body {
    set falling {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        foreach row [dict get [nldmInverter] $name] {
            foreach value [lrange $row 0 end-1] next [lrange $row 1 end] {
                if {$next <= $value} {
                    lappend falling "$name $row"
                }
            }
        }
    }
    set falling
} -result {}

test nldm-inv4-4 {the leakage of sg13g2_inv_4 has one positive figure per input state} -body {
    set leakage [ember::char::leakage [scratch nldm_inv_4_leakage] [ember::char::cellInfo tt sg13g2_inv_4] tt]
    puts "sg13g2_inv_4 leakage [lmap pair $leakage {lassign $pair when value; list $when [format %.2f $value]}] pW"
    list [lmap pair $leakage {lindex $pair 0}] [lmap pair $leakage {expr {[lindex $pair 1] > 0}}]
} -result {{!A A} {1 1}}
