# Liberty text of the characterised cells, and the merge of per-cell libraries

package require crc32

namespace eval ::ember::char::liberty {
    # library attributes taken from the kit's Liberty of the corner, in this order
    variable headerAttributes {
        delay_model time_unit voltage_unit current_unit capacitive_load_unit
        leakage_power_unit pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }

    # Our figures are in ns, pF, V and pW, so a kit header in other units is
    # refused rather than copied above tables that it would rescale.
    variable units {
        time_unit 1ns voltage_unit 1V capacitive_load_unit 1,pf leakage_power_unit 1pW
    }

    variable numericAttributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }

    # table groups by the template kind they name
    variable tableKinds {
        cell_rise timing rise_transition timing cell_fall timing fall_transition timing
        rise_power power fall_power power
    }
    variable templateGroups {
        timing {lu_table_template input_net_transition total_output_net_capacitance}
        power {power_lut_template input_transition_time total_output_net_capacitance}
    }
}

proc ::ember::char::liberty::number {value} {
    return [format %.6g $value]
}

proc ::ember::char::liberty::numbers {values} {
    return [join [lmap value $values {number $value}] ", "]
}

# The grid's two axes, checked
proc ::ember::char::liberty::axes {grid} {
    set grid [::ember::grid::check $grid "the grid"]
    set axes {}
    foreach key {slews_ns loads_pf} {
        set previous ""
        foreach value [dict get $grid $key] {
            # The indices are written at six digits, where two close points
            # would become one and the table would no longer rise.
            if {$previous ne "" && [number $value] == [number $previous]} {
                error "the grid's $key has $previous and $value, which are equal at six digits"
            }
            set previous $value
        }
        lappend axes [dict get $grid $key]
    }
    return $axes
}

# A template is named from its grid, by size and a checksum of both axes as
# written, so cells on one grid share it and another grid gets another name.
proc ::ember::char::liberty::templateName {kind grid} {
    lassign [axes $grid] slews loads
    set text "[numbers $slews];[numbers $loads]"
    return [format %s_%dx%d_%s $kind [llength $slews] [llength $loads] [crc::crc32 -format %08x $text]]
}

# One table group, after a check of its shape and values
proc ::ember::char::liberty::table {group template grid table what {positive 0}} {
    lassign [axes $grid] slews loads
    if {[llength $table] != [llength $slews]} {
        error "$what has [llength $table] rows for [llength $slews] slews"
    }
    set rows {}
    foreach row $table slew $slews {
        if {[llength $row] != [llength $loads]} {
            error "$what has [llength $row] values at slew $slew ns for [llength $loads] loads"
        }
        foreach value $row {
            if {![::ember::isNumber $value]} {
                error "$what holds '$value' at slew $slew ns, which is not a number"
            }
            if {$positive && $value <= 0} {
                error "$what holds $value at slew $slew ns, which is not above zero"
            }
        }
        lappend rows "            \"[numbers $row]\""
    }
    set lines [list "        $group ($template) \{"]
    lappend lines "          index_1 (\"[numbers $slews]\");"
    lappend lines "          index_2 (\"[numbers $loads]\");"
    lappend lines "          values ( \\"
    lappend lines "[join $rows ", \\\n"] \\"
    lappend lines "          );"
    lappend lines "        \}"
    return [join $lines \n]
}

proc ::ember::char::liberty::requireKeys {value keys what} {
    if {[catch {dict size $value}]} {
        error "$what is not a dictionary"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
}

# Supply and ground pins from the subcircuit's ports. Any other port that
# is not a signal pin is refused, because we would not know its voltage.
proc ::ember::char::liberty::supplyPins {info} {
    set cell [dict get $info name]
    set signals [concat [dict get $info inputs] [dict get $info outputs]]
    set found {}
    foreach port [dict get $info ports] {
        if {[lsearch -exact -nocase $signals $port] >= 0} {
            continue
        }
        switch -nocase -- $port {
            VDD {dict set found VDD primary_power}
            VSS {dict set found VSS primary_ground}
            default {
                error "port $port of subcircuit $cell is neither a pin of the kit's Liberty nor VDD or VSS"
            }
        }
    }
    foreach signal $signals {
        if {[lsearch -exact -nocase [dict get $info ports] $signal] < 0} {
            error "pin $signal of $cell is not a port of its subcircuit ([join [dict get $info ports]])"
        }
    }
    foreach name {VDD VSS} {
        if {![dict exists $found $name]} {
            error "subcircuit $cell has no $name port"
        }
    }
    return $found
}

# Leakage states: one per input state, each naming input pins only
proc ::ember::char::liberty::checkLeakage {info leakage} {
    set cell [dict get $info name]
    set inputs [dict get $info inputs]
    set expected [expr {1 << [llength $inputs]}]
    if {[llength $leakage] != $expected} {
        error "$cell has [llength $leakage] leakage states for [llength $inputs] inputs, which give $expected"
    }
    set seen {}
    foreach state $leakage {
        if {[llength $state] != 2} {
            error "leakage state '$state' of $cell is not a when and a value"
        }
        lassign $state when value
        if {$when in $seen} {
            error "leakage state $when of $cell is given twice"
        }
        lappend seen $when
        if {![regexp {^[!&|()A-Za-z0-9_ ]+$} $when]} {
            error "leakage state '$when' of $cell is not a Boolean expression of its pins"
        }
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when] {
            if {$name ni $inputs} {
                error "leakage state $when of $cell names $name, which is not an input"
            }
        }
        if {![::ember::isNumber $value] || $value < 0} {
            error "leakage of $cell in state $when is '$value', which is not a number from zero"
        }
    }
}

proc ::ember::char::libertyCell {info grid arcs results leakage} {
    variable liberty::tableKinds
    liberty::requireKeys $info {name area inputs outputs functions ports} "the cell information"
    set cell [dict get $info name]
    set area [dict get $info area]
    if {![::ember::isNumber $area] || $area <= 0} {
        error "area of $cell is '$area', which is not a positive number"
    }
    lassign [liberty::axes $grid] slews loads
    set timingTemplate [liberty::templateName timing $grid]
    set powerTemplate [liberty::templateName power $grid]
    if {[llength $arcs] != [llength $results]} {
        error "$cell has [llength $arcs] arcs but [llength $results] arc results"
    }
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    if {![llength $inputs] || ![llength $outputs]} {
        error "$cell needs at least one input and one output"
    }
    foreach output $outputs {
        if {[dict exists $info three_state $output]} {
            error "output $output of $cell is three-state, and the writer has no three_state arcs yet"
        }
    }
    set supplies [liberty::supplyPins $info]
    liberty::checkLeakage $info $leakage

    # arcs by output, and the largest capacitance of each input
    set seen {}
    set byOutput {}
    foreach arc $arcs result $results {
        liberty::requireKeys $arc {pin output sense} "an arc of $cell"
        set pin [dict get $arc pin]
        set output [dict get $arc output]
        set what "arc $pin to $output of $cell"
        if {$pin ni $inputs} {
            error "$what starts at $pin, which is not an input"
        }
        if {$output ni $outputs} {
            error "$what ends at $output, which is not an output"
        }
        if {[dict get $arc sense] ni {positive_unate negative_unate non_unate}} {
            error "$what has timing sense '[dict get $arc sense]'"
        }
        if {"$pin $output" in $seen} {
            error "$what is given twice"
        }
        lappend seen "$pin $output"
        liberty::requireKeys $result [concat [dict keys $tableKinds] capacitance] "the result of $what"
        set capacitance [dict get $result capacitance]
        liberty::requireKeys $capacitance {rise fall} "the capacitance of $what"
        foreach edge {rise fall} {
            set value [dict get $capacitance $edge]
            if {![::ember::isNumber $value] || $value <= 0} {
                error "$edge capacitance of $pin in $what is '$value', which is not a positive number"
            }
            if {![info exists largest($pin,$edge)] || $value > $largest($pin,$edge)} {
                set largest($pin,$edge) $value
            }
        }
        dict lappend byOutput $output [list $arc $result]
    }

    set lines [list "  cell ($cell) \{"]
    lappend lines "    area : [liberty::number $area];"

    # supplies and leakage
    dict for {name type} $supplies {
        lappend lines "    pg_pin ($name) \{" "      voltage_name : $name;" "      pg_type : $type;" "    \}"
    }
    set total 0.0
    foreach state $leakage {
        lassign $state when value
        set total [expr {$total + $value}]
        lappend lines "    leakage_power () \{" "      when : \"$when\";" \
            "      value : [liberty::number $value];" "    \}"
    }
    lappend lines "    cell_leakage_power : [liberty::number [expr {$total / [llength $leakage]}]];"

    foreach pin $inputs {
        if {![info exists largest($pin,rise)]} {
            error "input $pin of $cell has no arc, so it has no capacitance"
        }
        set rise $largest($pin,rise)
        set fall $largest($pin,fall)
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      capacitance : [liberty::number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [liberty::number $rise];" \
            "      fall_capacitance : [liberty::number $fall];" "    \}"
    }

    foreach output $outputs {
        if {![dict exists [dict get $info functions] $output]} {
            error "output $output of $cell has no function in the kit's Liberty"
        }
        if {![dict exists $byOutput $output]} {
            error "output $output of $cell has no arc"
        }
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      function : \"[dict get $info functions $output]\";" \
            "      max_capacitance : [liberty::number [lindex $loads end]];" \
            "      max_transition : [liberty::number [lindex $slews end]];"
        foreach pair [dict get $byOutput $output] {
            lassign $pair arc result
            set pin [dict get $arc pin]
            set what "arc $pin to $output of $cell"
            lappend lines "      timing () \{" "        related_pin : \"$pin\";" \
                "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [liberty::table $group $timingTemplate $grid [dict get $result $group] \
                    "$group of $what" [string match *transition $group]]
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$pin\";"
            foreach group {rise_power fall_power} {
                lappend lines [liberty::table $group $powerTemplate $grid [dict get $result $group] "$group of $what"]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]\n
}

# Top-level statements of a Liberty group body, each {type head body} with
# type attribute or group. Quoted text may hold braces and semicolons.
proc ::ember::char::liberty::statements {text where} {
    set result {}
    set length [string length $text]
    set start 0
    set depth 0
    set quoted 0
    set head ""
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$quoted} {
            if {$char eq "\""} {
                set quoted 0
            }
            continue
        }
        switch -- $char {
            "\"" {
                set quoted 1
            }
            ";" {
                if {$depth == 0} {
                    set statement [string trim [string range $text $start $index-1]]
                    if {$statement eq ""} {
                        error "$where has an empty statement"
                    }
                    lappend result [list attribute $statement {}]
                    set start [expr {$index + 1}]
                }
            }
            "\{" {
                if {$depth == 0} {
                    set head [string trim [string range $text $start $index-1]]
                    if {$head eq ""} {
                        error "$where has a group with no name"
                    }
                    set start [expr {$index + 1}]
                }
                incr depth
            }
            "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "$where has a closing brace with no group open"
                }
                if {$depth == 0} {
                    lappend result [list group $head [string range $text $start $index-1]]
                    set start [expr {$index + 1}]
                }
            }
        }
    }
    if {$quoted} {
        error "$where has a quote that is never closed"
    }
    if {$depth > 0} {
        error "$where has a group that is never closed: $head"
    }
    set rest [string trim [string range $text $start end]]
    if {$rest ne ""} {
        error "$where ends in a statement with no semicolon: [string range $rest 0 60]"
    }
    return $result
}

# The name and body of the one library group in a Liberty text
proc ::ember::char::liberty::libraryGroup {text where} {
    regsub -all {/\*.*?\*/} $text "" text
    set groups [statements $text $where]
    lassign [lindex $groups 0] type head body
    if {[llength $groups] != 1 || $type ne "group" || ![regexp {^library\s*\(\s*"?([^()"\s]+)"?\s*\)$} $head -> name]} {
        error "$where does not hold exactly one library group"
    }
    return [list $name $body]
}

# An attribute statement as {name value}, a complex attribute's value
# being its arguments in parentheses. Anything else is a garbled line.
proc ::ember::char::liberty::attribute {statement where} {
    set statement [regsub -all {\\\n} $statement " "]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(\S.*)$} $statement -> name value]} {
        return [list $name [string trim $value]]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)$} $statement -> name arguments]} {
        return [list $name ([string trim $arguments])]
    }
    error "$where has an unparsed line: $statement"
}

# The kit's header as Liberty lines, and its nominal supply
proc ::ember::char::liberty::header {path} {
    variable headerAttributes
    variable units
    variable numericAttributes
    if {![file readable $path]} {
        error "Liberty file $path cannot be read"
    }
    set where "the Liberty header of [file tail $path]"

    # The kit's file is large and we need only what comes before the
    # first cell, so the rest is cut off and the library closed here.
    set text [::ember::readFile $path]
    regsub -all {/\*.*?\*/} $text "" text
    if {[regexp -indices {\n\s*cell\s*\(} $text cut]} {
        set text "[string range $text 0 [lindex $cut 0]]\}"
    }
    lassign [libraryGroup $text $where] - body

    # every top-level attribute must parse, wanted or not
    set values {}
    set conditions {}
    foreach statement [statements $body $where] {
        lassign $statement type head groupBody
        if {$type eq "attribute"} {
            lassign [attribute $head $where] name value
            dict lappend values $name $value
            continue
        }
        if {![regexp {^operating_conditions\s*\(\s*"?([^()"\s]+)"?\s*\)$} $head -> name]} {
            continue
        }
        set fields {}
        foreach inner [statements $groupBody "operating conditions $name in $where"] {
            lassign $inner innerType innerHead
            if {$innerType eq "attribute"} {
                lassign [attribute $innerHead "operating conditions $name in $where"] field value
                dict set fields $field $value
            }
        }
        dict set conditions $name $fields
    }

    # each wanted attribute once, with a value of its kind
    set fields {}
    foreach name [concat $headerAttributes default_operating_conditions] {
        if {![dict exists $values $name]} {
            error "$where has no $name"
        }
        if {[llength [dict get $values $name]] != 1} {
            error "$where gives $name [llength [dict get $values $name]] times"
        }
        set value [lindex [dict get $values $name] 0]
        set bare [string trim [string map {" " ""} $value] {"()}]
        dict set fields $name $bare
        if {[dict exists $units $name] && ![string equal -nocase $bare [dict get $units $name]]} {
            error "$where gives $name $value, but our tables are written in [dict get $units $name]"
        }
        if {$name in {current_unit pulling_resistance_unit} && ![regexp {^[0-9.]+[A-Za-z]+$} $bare]} {
            error "$where gives $name $value, which is not a unit"
        }
        if {$name in $numericAttributes && ![::ember::isNumber $bare]} {
            error "$where gives $name $value, which is not a number"
        }
        if {[string match *_pct_* $name] && ($bare <= 0 || $bare >= 100)} {
            error "$where gives $name $bare, which is not a percentage between 0 and 100"
        }
    }
    if {[dict get $fields delay_model] ne "table_lookup"} {
        error "$where gives delay_model [dict get $fields delay_model], and we write table_lookup tables"
    }

    # the default operating conditions must be the nominal ones
    set default [dict get $fields default_operating_conditions]
    if {![dict exists $conditions $default]} {
        error "$where names default_operating_conditions $default, which it does not define"
    }
    set condition [dict get $conditions $default]
    foreach {field nominal} {process nom_process temperature nom_temperature voltage nom_voltage} {
        if {![dict exists $condition $field]} {
            error "operating conditions $default in $where have no $field"
        }
        set value [dict get $condition $field]
        if {![::ember::isNumber $value]} {
            error "operating conditions $default in $where give $field $value, which is not a number"
        }
        if {abs($value - [dict get $fields $nominal]) > 1e-9} {
            error "operating conditions $default in $where give $field $value, but $nominal is [dict get $fields $nominal]"
        }
    }

    set lines {}
    foreach name $headerAttributes {
        set value [lindex [dict get $values $name] 0]
        if {[string index $value 0] eq "("} {
            lappend lines "  $name $value;"
        } else {
            lappend lines "  $name : $value;"
        }
    }
    lappend lines "  operating_conditions ($default) \{"
    dict for {field value} $condition {
        lappend lines "    $field : $value;"
    }
    lappend lines "  \}" "  default_operating_conditions : $default;"
    set nominal [dict get $fields nom_voltage]
    lappend lines "  voltage_map (VDD, $nominal);" "  voltage_map (VSS, 0);"
    return [dict create lines $lines nom_voltage $nominal]
}

# Templates named by the cells' tables, each from the indices that the
# table carries. One name with two different grids is refused.
proc ::ember::char::liberty::templates {cellTexts} {
    variable tableKinds
    variable templateGroups
    set found {}
    set pattern {(\w+)\s*\(\s*(\w+)\s*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"\s*\)\s*;}
    foreach text $cellTexts {
        set cell [expr {[regexp {cell\s*\(\s*"?([^()"\s]+)} $text -> name] ? $name : "a cell"}]
        foreach {- group template slews loads} [regexp -all -inline $pattern $text] {
            if {![dict exists $tableKinds $group]} {
                continue
            }
            set kind [dict get $tableKinds $group]
            set axes [list $slews $loads]
            if {[dict exists $found $template]} {
                lassign [dict get $found $template] knownKind knownAxes knownCell
                if {$knownKind ne $kind || $knownAxes ne $axes} {
                    error "template $template has two different grids, in $knownCell and in $cell"
                }
                continue
            }
            dict set found $template [list $kind $axes $cell]
        }
        foreach {- group template} [regexp -all -inline {(\w+)\s*\(\s*(\w+)\s*\)\s*\{} $text] {
            if {[dict exists $tableKinds $group] && ![dict exists $found $template]} {
                error "table $group of $cell names template $template but gives no index_1 and index_2"
            }
        }
    }
    set lines {}
    foreach template [lsort [dict keys $found]] {
        lassign [dict get $found $template] kind axes
        lassign [dict get $templateGroups $kind] groupName variable1 variable2
        lassign $axes slews loads
        lappend lines "  $groupName ($template) \{" "    variable_1 : $variable1;" \
            "    variable_2 : $variable2;" "    index_1 (\"$slews\");" "    index_2 (\"$loads\");" "  \}"
    }
    return $lines
}

proc ::ember::char::libertyLibrary {corner name cellTexts {command ""}} {
    set kitCorner [::ember::kit::modelCorner $corner]
    set kitFile [::ember::kit::libertyFile $kitCorner]
    set header [liberty::header $kitFile]
    if {![llength $cellTexts]} {
        error "library $name would hold no cell"
    }
    if {$command eq ""} {
        set command ember-margin
    }
    set lines [list "/* generated by $command */"]
    if {$corner eq $kitCorner || [dict get [::ember::kit::libraryCorner $corner] set] eq "fresh"} {
        lappend lines "/* Corner $corner with fresh devices (no ageing shift), characterised in ngspice by ember-margin." \
            "   The header attributes are those of the kit's [file tail $kitFile]. */"
    } else {
        lappend lines "/* Corner $corner: corner $kitCorner at end of life, characterised in ngspice by ember-margin." \
            "   Method: the duty-cycle table of \"Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell\"" \
            "   (Section 4.2, Table 2), its end-of-life shifts applied at the aged point 1e8 s." \
            "   Profile: nominal, every transistor at 50:50, so every NMOS threshold rises by the" \
            "   table's 50:50 NMOS shift and every PMOS threshold magnitude by its PMOS shift." \
            "   Stacked NMOS take the 50:50 row too, although under random inputs an upper NMOS of a" \
            "   stack sees full gate-source stress only when every device below it conducts." \
            "   The header attributes are those of the kit's [file tail $kitFile]. */"
    }
    lappend lines "library ($name) \{"
    lappend lines {*}[dict get $header lines]
    lappend lines {*}[liberty::templates $cellTexts]
    set text [join $lines \n]\n
    foreach cellText $cellTexts {
        append text [string trimright $cellText \n]\n
    }
    append text "\}\n"
    return $text
}

# A statement with its white space closed up, for comparison
proc ::ember::char::liberty::normalise {statement} {
    lassign $statement type head body
    return [string trim [regsub -all {[\s\\]+} "$head $body" " "]]
}

# One library from per-cell libraries of a corner. Each file's header must
# equal the corner's, so a file written before the kit or the header
# changed is refused rather than mixed in.
proc ::ember::char::mergeLibraries {corner files {command ""}} {
    if {![llength $files]} {
        error "merge needs at least one per-cell library"
    }
    set name ember_margin_$corner
    set header [liberty::header [::ember::kit::libertyFile [::ember::kit::modelCorner $corner]]]
    set expected [lmap statement [liberty::statements [join [dict get $header lines] \n] "the header of corner $corner"] {
        liberty::normalise $statement
    }]

    set cells {}
    set cellTexts {}
    set templates {}
    foreach file $files {
        if {![file readable $file]} {
            error "per-cell library $file cannot be read"
        }
        lassign [liberty::libraryGroup [::ember::readFile $file] $file] library body
        if {$library ne $name} {
            error "$file holds library $library, not $name"
        }
        set found {}
        set count [dict size $cells]
        foreach statement [liberty::statements $body $file] {
            lassign $statement type head groupBody
            if {$type eq "group" && [regexp {^cell\s*\(\s*"?([^()"\s]+)"?\s*\)$} $head -> cell]} {
                if {[dict exists $cells $cell]} {
                    error "cell $cell is in both [dict get $cells $cell] and $file"
                }
                dict set cells $cell $file
                lappend cellTexts "  $head \{$groupBody\}"
            } elseif {$type eq "group" && [regexp {^(lu_table_template|power_lut_template)\s*\(\s*(\w+)\s*\)$} $head -> - template]} {
                set text [liberty::normalise $statement]
                if {![dict exists $templates $template]} {
                    dict set templates $template [list $text $file]
                } elseif {[lindex [dict get $templates $template] 0] ne $text} {
                    error "template $template differs between [lindex [dict get $templates $template] 1] and $file"
                }
            } else {
                lappend found [liberty::normalise $statement]
            }
        }
        if {[dict size $cells] == $count} {
            error "$file holds no cell"
        }
        foreach line $found wanted $expected {
            if {$line eq ""} {
                error "the header of $file is not that of corner $corner: it lacks '$wanted'"
            }
            if {$line ne $wanted} {
                error "the header of $file is not that of corner $corner: it has '$line' where '$wanted' is expected"
            }
        }
    }
    return [libertyLibrary $corner $name $cellTexts $command]
}
