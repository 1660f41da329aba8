# Internal energy, leakage and max_capacitance of sg13g2_inv_4 against a second simulation

namespace eval ::ember::energy {
    variable cell sg13g2_inv_4
    variable input A
    variable output Y

    # The point lies where both edges are well away from zero and the output
    # settles fully. On the slow-slew rows the fall energy crosses zero, and
    # a relative bound there is a few hundredths of a femtojoule.
    variable slew 0.063
    variable load 0.08963

    # The leakage state compared, as the library's when text
    variable state A

    # Each edge gets a 2 ns window, about 20 times the slower output
    # 20-80% time at the point (94 ps rise at tt).
    variable windowNs 2.0
    variable leadNs 0.1
    variable stepNs 0.001

    # largest distance of the output from its rail at a window's end
    variable settleVolts 1e-4

    variable limitPercent 5
    variable corners {tt tt_eol}
}

# Liberty text

# Statements of a Liberty text, each a dict of kind (group, simple or
# complex), name, arguments, value and body
proc ::ember::energy::parse {text where} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0 || [string first "*/" $text] >= 0} {
        error "$where: a comment is not closed"
    }
    regsub -all {\\[ \t]*\r?\n} $text " " text

    set tokens {}
    set position 0
    foreach span [regexp -all -indices -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lassign $span first last
        set gap [string range $text $position $first-1]
        if {[string trim $gap] ne ""} {
            error "$where: unreadable text '[string trim $gap]'"
        }
        lappend tokens [string range $text $first $last]
        set position [expr {$last + 1}]
    }
    if {[string trim [string range $text $position end]] ne ""} {
        error "$where: unreadable text '[string trim [string range $text $position end]]'"
    }

    set index 0
    return [statements $tokens index $where 0]
}

proc ::ember::energy::statements {tokens indexName where nested} {
    upvar 1 $indexName index
    set result {}
    while {$index < [llength $tokens]} {
        set name [lindex $tokens $index]
        if {$name eq "\}"} {
            if {!$nested} {
                error "$where: a closing brace has no group"
            }
            incr index
            return $result
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "$where: '$name' cannot start a statement"
        }
        incr index
        set mark [lindex $tokens $index]
        incr index
        if {$mark eq ":"} {
            set value [word $tokens $index $where $name]
            incr index
            expect $tokens $index ";" $where $name
            incr index
            lappend result [dict create kind simple name $name arguments {} value $value body {}]
            continue
        }
        if {$mark ne "("} {
            error "$where: statement $name has '$mark' where a colon or an opening parenthesis belongs"
        }

        set arguments {}
        if {[lindex $tokens $index] eq ")"} {
            incr index
        } else {
            while 1 {
                lappend arguments [word $tokens $index $where $name]
                incr index
                set separator [lindex $tokens $index]
                incr index
                if {$separator eq ")"} {
                    break
                }
                if {$separator ne ","} {
                    error "$where: the arguments of $name have '$separator' where a comma belongs"
                }
            }
        }
        set mark [lindex $tokens $index]
        incr index
        if {$mark eq ";"} {
            lappend result [dict create kind complex name $name arguments $arguments value {} body {}]
        } elseif {$mark eq "\{"} {
            set body [statements $tokens index $where 1]
            lappend result [dict create kind group name $name arguments $arguments value {} body $body]
        } else {
            error "$where: statement $name ([join $arguments {, }]) ends in '$mark'"
        }
    }
    if {$nested} {
        error "$where: a group is not closed"
    }
    return $result
}

# a value or argument, without its quotes
proc ::ember::energy::word {tokens index where name} {
    if {$index >= [llength $tokens]} {
        error "$where: the text ends inside $name"
    }
    set token [lindex $tokens $index]
    if {$token in {( ) \{ \} : ; ,}} {
        error "$where: statement $name has '$token' where a value belongs"
    }
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::ember::energy::expect {tokens index mark where name} {
    if {[lindex $tokens $index] ne $mark} {
        error "$where: statement $name has '[lindex $tokens $index]' where '$mark' belongs"
    }
}

# groups of one name, and of one first argument where given
proc ::ember::energy::groups {body name {argument ""}} {
    set found {}
    foreach statement $body {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] eq $name
                && ($argument eq "" || [lindex [dict get $statement arguments] 0] eq $argument)} {
            lappend found $statement
        }
    }
    return $found
}

proc ::ember::energy::onlyGroup {body name argument where} {
    set found [groups $body $name $argument]
    set label [expr {$argument eq "" ? $name : "$name ($argument)"}]
    if {![llength $found]} {
        error "$where has no $label"
    }
    if {[llength $found] > 1} {
        error "$where has [llength $found] groups $label"
    }
    return [lindex $found 0]
}

proc ::ember::energy::named {body kind name} {
    set found {}
    foreach statement $body {
        if {[dict get $statement kind] eq $kind && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc ::ember::energy::statement {body kind name where} {
    set found [named $body $kind $name]
    if {![llength $found]} {
        error "$where has no $name"
    }
    if {[llength $found] > 1} {
        error "$where gives $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc ::ember::energy::simple {body name where} {
    return [dict get [statement $body simple $name $where] value]
}

proc ::ember::energy::number {value what} {
    set value [string trim $value]
    if {![::ember::isNumber $value]} {
        error "$what is '$value', which is not a number"
    }
    return $value
}

# comma-separated numbers of an index or a values row
proc ::ember::energy::numbers {text what} {
    return [lmap value [split $text ,] {number $value $what}]
}

# One table as {slews loads rows}, after its template and shape are checked
proc ::ember::energy::table {group templates where} {
    set template [lindex [dict get $group arguments] 0]
    if {![dict exists $templates $template]} {
        error "$where uses template '$template', which the library does not define"
    }
    lassign [dict get $templates $template] first second
    if {$first ni {input_transition_time input_net_transition} || $second ne "total_output_net_capacitance"} {
        error "$where uses template $template of variables '$first' and '$second',\
            not input transition and output load"
    }
    set body [dict get $group body]
    set slews [numbers [lindex [dict get [statement $body complex index_1 $where] arguments] 0] "an index_1 entry of $where"]
    set loads [numbers [lindex [dict get [statement $body complex index_2 $where] arguments] 0] "an index_2 entry of $where"]
    set rows [dict get [statement $body complex values $where] arguments]
    if {[llength $rows] != [llength $slews]} {
        error "$where has [llength $rows] rows for [llength $slews] slews"
    }
    set table {}
    foreach row $rows {
        set values [numbers $row "a value of $where"]
        if {[llength $values] != [llength $loads]} {
            error "$where has a row of [llength $values] values for [llength $loads] loads"
        }
        lappend table $values
    }
    return [list $slews $loads $table]
}

# position of a value in an index, which must hold it exactly once
proc ::ember::energy::position {values value what} {
    set found [lsearch -all -exact [lmap entry $values {expr {$entry == $value}}] 1]
    if {[llength $found] != 1} {
        error "$what holds $value [llength $found] times, and the check needs it as one grid point"
    }
    return [lindex $found 0]
}

proc ::ember::energy::entry {table where} {
    variable slew
    variable load
    lassign $table slews loads rows
    set row [position $slews $slew "index_1 of $where"]
    set column [position $loads $load "index_2 of $where"]
    return [lindex $rows $row $column]
}

# Figures of the library at the point, in its units (V, pJ, pW, pF)
proc ::ember::energy::library {path} {
    variable cell
    variable input
    variable output
    variable state
    if {![file readable $path]} {
        error "Liberty $path cannot be read"
    }
    set where [file tail $path]
    set library [onlyGroup [parse [::ember::readFile $path] $where] library "" $where]
    set body [dict get $library body]

    # units and thresholds
    foreach {name unit} {time_unit 1ns voltage_unit 1V leakage_power_unit 1pW} {
        if {[simple $body $name $where] ne $unit} {
            error "$where gives $name [simple $body $name $where], and the check reads $unit"
        }
    }
    set capacitance [dict get [statement $body complex capacitive_load_unit $where] arguments]
    if {[llength $capacitance] != 2 || [lindex $capacitance 0] != 1 || ![string equal -nocase [lindex $capacitance 1] pf]} {
        error "$where gives capacitive_load_unit ([join $capacitance ,]), and the check reads (1,pf)"
    }
    if {[number [simple $body slew_derate_from_library $where] "slew_derate_from_library of $where"] != 1} {
        error "$where gives slew_derate_from_library [simple $body slew_derate_from_library $where], and the check reads 1"
    }
    set thresholds {}
    foreach name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        dict set thresholds $name [number [simple $body $name $where] "$name of $where"]
    }
    dict with thresholds {
        if {$slew_lower_threshold_pct_rise != $slew_lower_threshold_pct_fall
                || $slew_upper_threshold_pct_rise != $slew_upper_threshold_pct_fall} {
            error "$where has different slew thresholds for rise and fall, which one ramp cannot meet"
        }
        set fraction [expr {($slew_upper_threshold_pct_rise - $slew_lower_threshold_pct_rise) / 100.0}]
    }
    if {!($fraction > 0 && $fraction < 1)} {
        error "$where has slew thresholds that are not in order"
    }
    set vdd [number [simple $body nom_voltage $where] "nom_voltage of $where"]

    set templates {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [groups $body $kind] {
            set name [lindex [dict get $group arguments] 0]
            set label "$kind $name of $where"
            dict set templates $name [list [simple [dict get $group body] variable_1 $label] \
                [simple [dict get $group body] variable_2 $label]]
        }
    }

    # leakage state
    set cellGroup [onlyGroup $body cell $cell $where]
    set cellBody [dict get $cellGroup body]
    set leakage {}
    foreach group [groups $cellBody leakage_power] {
        set groupBody [dict get $group body]
        if {![llength [named $groupBody simple when]]} {
            continue
        }
        if {[simple $groupBody when "a leakage_power group of $cell"] eq $state} {
            lappend leakage [number [simple $groupBody value "leakage_power ($state) of $cell"] \
                "leakage_power ($state) of $cell"]
        }
    }
    if {[llength $leakage] != 1} {
        error "cell $cell in $where has [llength $leakage] leakage_power groups with when \"$state\""
    }

    # output pin and its tables
    set pin [onlyGroup $cellBody pin $output "cell $cell in $where"]
    set pinBody [dict get $pin body]
    set pinName "pin $output of $cell in $where"
    set maximum [number [simple $pinBody max_capacitance $pinName] "max_capacitance of $pinName"]
    set lastLoads {}
    set power {}
    foreach kind {timing internal_power} {
        foreach group [groups $pinBody $kind] {
            set related [simple [dict get $group body] related_pin "a $kind group of $pinName"]
            foreach tableGroup [dict get $group body] {
                if {[dict get $tableGroup kind] ne "group"} {
                    continue
                }
                set tableName "[dict get $tableGroup name] of $pinName from $related"
                set table [table $tableGroup $templates $tableName]
                lappend lastLoads [list $tableName [lindex $table 1 end]]
                if {$kind eq "internal_power" && $related eq $input} {
                    if {[dict exists $power [dict get $tableGroup name]]} {
                        error "$pinName has two [dict get $tableGroup name] tables from $input"
                    }
                    dict set power [dict get $tableGroup name] [entry $table $tableName]
                }
            }
        }
    }
    if {![llength $lastLoads]} {
        error "$pinName has no tables"
    }
    foreach name {rise_power fall_power} {
        if {![dict exists $power $name]} {
            error "$pinName has no $name table from $input"
        }
    }

    return [dict create vdd $vdd fraction $fraction \
        rise_power [dict get $power rise_power] fall_power [dict get $power fall_power] \
        leakage [lindex $leakage 0] max_capacitance $maximum last_loads $lastLoads]
}

# Second simulation

# Ports of the cell's subcircuit in the netlist, which must be the output,
# the input and both supplies
proc ::ember::energy::ports {netlist} {
    variable cell
    variable input
    variable output
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set lines {}
    foreach line [split [::ember::readFile $netlist] \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            lappend found [lrange $words 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "netlist $netlist defines subcircuit $cell [llength $found] times"
    }
    set ports {}
    foreach word [lindex $found 0] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports $word
    }
    if {[lsort [string tolower $ports]] ne [lsort [string tolower [list $input $output VDD VSS]]]} {
        error "subcircuit $cell in $netlist has ports [join $ports {, }], not $input, $output, VDD and VSS"
    }
    return $ports
}

proc ::ember::energy::seconds {ns} {
    return [format %.9g [expr {$ns * 1e-9}]]
}

proc ::ember::energy::deck {netlist corner vdd fraction} {
    variable cell
    variable input
    variable output
    variable slew
    variable load
    variable windowNs
    variable leadNs
    variable stepNs
    set ramp [expr {$slew / $fraction}]
    set kitCorner [::ember::kit::modelCorner $corner]
    set values [list @CELL@ $cell @CORNER@ $corner \
        @HEADER@ [string trimright [::ember::kit::spiceHeader $kitCorner]] \
        @NETLIST@ [file normalize $netlist] @PORTS@ [join [ports $netlist]] \
        @VDD@ $vdd @VDD_NET@ VDD @VSS_NET@ VSS @INPUT@ $input @OUTPUT@ $output \
        @LOAD@ [format %.9g [expr {$load * 1e-12}]] @WINDOW@ [seconds $windowNs] \
        @RISE_FROM@ [seconds $leadNs] @RISE_RAMPED@ [seconds [expr {$leadNs + $ramp}]] \
        @FALL_FROM@ [seconds [expr {$leadNs + $windowNs}]] \
        @FALL_RAMPED@ [seconds [expr {$leadNs + $windowNs + $ramp}]] \
        @FALL_TO@ [seconds [expr {$leadNs + 2 * $windowNs}]] \
        @STOP@ [seconds [expr {$leadNs + 2 * $windowNs + 10 * $stepNs}]] @STEP@ [seconds $stepNs]]
    return [::ember::spice::fill [::ember::spice::deckTemplate energy.sp] $values]
}

# Rise and fall energy in pJ and the leakage in pW from the deck's log
proc ::ember::energy::second {log} {
    variable settleVolts
    set results [::ember::spice::results $log]
    foreach name {vdd load window supply_high input_high supply_low
            charge_rise charge_fall level_start level_rise level_fall} {
        if {![dict exists $results $name]} {
            error "the second simulation reported no $name"
        }
        set $name [dict get $results $name]
    }

    foreach {level rail when} [list $level_start 0.0 "before the rise" \
            $level_rise $vdd "after the rise" $level_fall 0.0 "after the fall"] {
        if {abs($level - $rail) > $settleVolts} {
            error "the output is at $level V $when, more than [::ember::mv $settleVolts %.3g] mV from its rail $rail V"
        }
    }

    # We take off the mean static supply power of the two input states,
    # because the window spans both.
    set static [expr {-$vdd * ($supply_high + $supply_low) / 2.0 * $window}]

    # The output ends each window on its rail, so the load takes C VDD^2.
    set rise [expr {-$vdd * $charge_rise - $static - $load * $vdd * $vdd}]
    set fall [expr {-$vdd * $charge_fall - $static}]

    # The input source's power counts with the supply, as in the library.
    set leakage [expr {-$vdd * ($supply_high + $input_high)}]

    return [dict create rise_power [expr {$rise * 1e12}] fall_power [expr {$fall * 1e12}] \
        leakage [expr {$leakage * 1e12}]]
}

proc ::ember::energy::simulate {dir netlist corner vdd fraction} {
    set dir [::ember::spice::prepare $dir]
    ::ember::writeFile [file join $dir energy.sp] [deck $netlist $corner $vdd $fraction]
    return [::ember::spice::run $dir energy.sp]
}

# Judge

proc ::ember::energy::judge {name liberty second limit} {
    foreach value [list $liberty $second $limit] {
        number $value "a figure of $name"
    }
    if {$second == 0} {
        error "$name: the second simulation gives 0, which has no relative error"
    }
    set error [expr {abs($liberty - $second) / abs($second) * 100.0}]
    return [dict create name $name liberty $liberty second $second error $error pass [expr {$error <= $limit}]]
}

# Rows of every figure: energies and leakage against the second simulation
# within the limit in percent, and max_capacitance equal to every table's
# last load
proc ::ember::energy::rows {library second limit} {
    set rows {}
    foreach name {rise_power fall_power leakage} {
        lappend rows [judge $name [dict get $library $name] [dict get $second $name] $limit]
    }
    set maximum [dict get $library max_capacitance]
    foreach pair [dict get $library last_loads] {
        lassign $pair table last
        if {$last != $maximum} {
            lappend rows [dict create name max_capacitance table $table liberty $maximum last $last pass 0]
            return $rows
        }
    }
    lappend rows [dict create name max_capacitance table "[llength [dict get $library last_loads]] tables" \
        liberty $maximum last $maximum pass 1]
    return $rows
}

proc ::ember::energy::line {corner row limit} {
    variable cell
    variable state
    variable slew
    variable load
    set verdict [expr {[dict get $row pass] ? "pass" : "FAIL"}]
    set name [dict get $row name]
    switch -- $name {
        max_capacitance {
            return [format "%s %s max_capacitance: liberty %s pF, last load of %s %s pF, %s" \
                $corner $cell [dict get $row liberty] [dict get $row table] [dict get $row last] $verdict]
        }
        leakage {
            set text "leakage when $state"
            set unit pW
            set scale 1.0
        }
        default {
            set text "$name at $slew ns, $load pF"
            set unit fJ
            set scale 1000.0
        }
    }
    return [format "%s %s %s: liberty %.4f %s, second %.4f %s, error %.2f%% (limit %s%%), %s" \
        $corner $cell $text [expr {[dict get $row liberty] * $scale}] $unit \
        [expr {[dict get $row second] * $scale}] $unit [dict get $row error] $limit $verdict]
}

# An error naming every row past its limit
proc ::ember::energy::verdict {corner rows limit} {
    set failed {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend failed [line $corner $row $limit]
        }
    }
    if {[llength $failed]} {
        error "energy check failed:\n[join $failed \n]"
    }
}

proc ::ember::energy::checkLimit {limit} {
    if {![::ember::isNumber $limit] || $limit <= 0} {
        error "energy: limit $limit% is not a positive number"
    }
    return $limit
}

# A judged row per figure of one library and netlist of a corner
proc ::ember::energy::measure {liberty netlist corner dir {limit ""}} {
    if {$limit eq ""} {
        set limit $::ember::energy::limitPercent
    }
    checkLimit $limit
    set kitCorner [::ember::kit::modelCorner $corner]
    set library [library $liberty]
    set vdd [::ember::kit::nominalSupply $kitCorner]
    if {abs([dict get $library vdd] - $vdd) > 1e-6} {
        error "[file tail $liberty] gives nom_voltage [dict get $library vdd] V, and corner $corner runs at $vdd V"
    }
    set log [simulate $dir $netlist $corner $vdd [dict get $library fraction]]
    return [rows $library [second $log] $limit]
}

proc ::ember::energy::command {arguments} {
    variable corners
    variable cell
    variable limitPercent
    set option [::ember::parseOptions energy $arguments [list \
        [list corners 0 [join $corners ,]] {out 0 build/check/energy} [list limit 0 $limitPercent]]]
    set limit [checkLimit [dict get $option limit]]
    set names [lsearch -all -inline -not -exact [split [dict get $option corners] ", "] ""]
    if {![llength $names]} {
        error "energy: no corners given"
    }
    foreach corner $names {
        ::ember::kit::libraryCorner $corner
    }

    set failures {}
    foreach corner $names {
        set liberty [file join build lib $corner ember_margin_$corner.lib]
        set netlist [file join build netlist $corner $cell.sp]
        if {[catch {
            set rows [measure $liberty $netlist $corner [file join [dict get $option out] $corner] $limit]
            puts [join [lmap row $rows {line $corner $row $limit}] \n]
            verdict $corner $rows $limit
        } message]} {
            lappend failures "$corner: $message"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}
