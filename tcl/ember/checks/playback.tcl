# Constant-current thresholds of shift sets, measured through the gate-source templates

namespace eval ::ember::playback {
    variable currentPerSquare 100e-9
    variable drainBias 0.05
    variable step 0.001
    variable absoluteLimit 0.0005
    variable relativeLimit 0.02

    # sets played back by make check-playback, each {set sample age_s}
    variable sets {
        {table {} {}}
        {occupancy 1 1e8} {occupancy 1 3.156e8}
        {occupancy 2 1e8} {occupancy 2 3.156e8}
        {occupancy 3 1e8} {occupancy 3 3.156e8}
    }

    # kit cells played back with their end-of-life table set
    variable peripheryCells {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1}
}

proc ::ember::playback::targetCurrent {device} {
    variable currentPerSquare
    lassign [::ember::netlist::geometry $device] width length
    return [expr {$currentPerSquare * $width / $length}]
}

# One bias circuit a device, each through its own one-device template.
# Source and bulk go to the same node even where the cell puts them on
# different nets, because the threshold is defined at zero bulk bias.
proc ::ember::playback::bench {cell vdd} {
    variable drainBias
    set text ""
    set lines [list "vsup vdd 0 dc $vdd" "vdrive drive 0 dc 0" "egp gp vdd drive 0 -1"]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set template playback_$name
        set roles {}
        foreach role {drain gate source bulk} {
            dict lappend roles [dict get $device $role] $role
        }
        if {[dict get $device polarity] eq "n"} {
            set outer [dict create drain d_$name gate drive source 0 bulk 0]
            set drain $drainBias
        } else {
            set outer [dict create drain d_$name gate gp source vdd bulk vdd]
            set drain [format %.12g [expr {$vdd - $drainBias}]]
        }
        set nodes {}
        dict for {net netRoles} $roles {
            set node [lsort -unique [lmap role $netRoles {dict get $outer $role}]]
            if {[llength $node] != 1} {
                error "device $name of [dict get $cell name] has its [join $netRoles { and }] on one net, so it cannot be biased on its own"
            }
            lappend nodes $node
        }
        append text [::ember::netlist::gateSubcircuit $cell -name $template \
            -ports [dict keys $roles] -keep [list $name]]
        lappend lines "vd_$name d_$name 0 dc $drain" "x_$name [join $nodes] $template"
    }
    return [list $text [join $lines \n]\n]
}

# Sweep of the gate drive and one measure a device. The drive is |VGS| of
# either polarity, so each threshold is read off the drive directly.
proc ::ember::playback::sweep {cell vdd label} {
    variable step
    set lines [list "reset" "dc vdrive 0 $vdd $step"]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set sign [expr {[dict get $device polarity] eq "n" ? "-" : ""}]
        lappend lines "let id_$name = ${sign}i(vd_$name)" \
            "meas dc ${label}_$name when id_$name=[format %.6e [targetCurrent $device]]" \
            "echo \"EMBER ${label}_$name \$&${label}_$name\""
    }
    return $lines
}

# End-of-life library corner aged by the table set on the models of one kit corner
proc ::ember::playback::agedCorner {corner} {
    ::ember::kit::corner $corner
    foreach name [dict keys $::ember::kit::libraryCorners] {
        set entry [::ember::kit::libraryCorner $name]
        if {[dict get $entry corner] eq $corner && [dict get $entry set] eq "table"} {
            return $name
        }
    }
    error "playback: no end-of-life library corner is aged on the models of corner $corner"
}

proc ::ember::playback::deck {cell shifts corner vdd} {
    lassign [bench $cell $vdd] templates circuit
    set lines [list "* threshold playback of [dict get $cell name] at $corner" \
        [string trimright [::ember::kit::spiceHeader [::ember::kit::modelCorner $corner]]] \
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-15" \
        [string trimright $templates] \
        [string trimright [::ember::netlist::shiftParams $cell $shifts]] \
        [string trimright $circuit] \
        ".control" "set noaskquit"]

    # Shifted first, by the .param lines that the bit-cell decks and the
    # characteriser's cell netlists use as well, so the set is read exactly
    # as those decks read it
    lappend lines {*}[sweep $cell $vdd shifted]

    # fresh, every shift at zero
    foreach parameter [::ember::netlist::parameters $cell] {
        lappend lines "alterparam $parameter=0"
    }
    lappend lines {*}[sweep $cell $vdd fresh]

    lappend lines {echo "EMBER done"} "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Fresh and shifted threshold of every device in one ngspice run, as
# device -> {fresh shifted rise} in volts
proc ::ember::playback::measure {dir cell shifts corner} {
    set vdd [::ember::kit::nominalSupply [::ember::kit::modelCorner $corner]]
    set text [deck $cell $shifts $corner $vdd]
    ::ember::spice::prepare $dir
    ::ember::writeFile [file join $dir playback.sp] $text
    set results [::ember::spice::results [::ember::spice::run $dir playback.sp]]
    set thresholds {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set fresh [::ember::spice::value $results fresh_$name]
        set shifted [::ember::spice::value $results shifted_$name]
        dict set thresholds $name [list $fresh $shifted [expr {$shifted - $fresh}]]
    }
    if {[dict size $results] != 2 * [dict size $thresholds]} {
        error "playback deck in $dir reported [dict size $results] results, not [expr {2 * [dict size $thresholds]}]"
    }
    return $thresholds
}

# Measured rises against expected shifts, both device -> volts. Each row is
# {device expected measured error limit ratio passed} in volts, and the
# worst row has the largest error against its own limit.
proc ::ember::playback::judge {measured expected} {
    variable absoluteLimit
    variable relativeLimit
    if {![dict size $expected]} {
        error "playback: there are no expected shifts"
    }
    foreach name [dict keys $measured] {
        if {![dict exists $expected $name]} {
            error "playback: device $name was measured but has no expected shift"
        }
    }
    set rows {}
    set worst {}
    set failures {}
    dict for {name shift} $expected {
        if {![dict exists $measured $name]} {
            error "playback: device $name has no measured rise"
        }
        set rise [dict get $measured $name]
        foreach value [list $shift $rise] {
            if {![::ember::isNumber $value]} {
                error "playback: device $name has a value that is not a number: $value"
            }
        }
        set difference [expr {$rise - $shift}]
        set limit [expr {max($absoluteLimit, $relativeLimit * abs($shift))}]
        set ratio [expr {abs($difference) / $limit}]
        set passed [expr {abs($difference) <= $limit}]
        set row [list $name $shift $rise $difference $limit $ratio $passed]
        lappend rows $row
        if {!$passed} {
            lappend failures $name
        }
        if {![llength $worst] || $ratio > [lindex $worst 5]} {
            set worst $row
        }
    }
    return [dict create rows $rows worst $worst failures $failures]
}

# Table set of one cell played back against the reference reading of the table
proc ::ember::playback::check {dir name corner setName {table ""} {netlist ""}} {
    if {$setName ne "table"} {
        error "playback: set $setName has no reference reading, only the table set has"
    }
    if {$table eq ""} {
        set table [file join $::ember::root data duty_table.tsv]
    }
    set cell [::ember::bitcell::describe $name $netlist]
    set shifts [::ember::shifts::forSet $cell $setName]
    set expected [::ember::reference::shifts [dict get $cell path] $name $table]
    return [rows $name $cell [measure $dir $cell $shifts $corner] $expected]
}

# A kit cell at an end-of-life library corner, as the characteriser ages
# it, against the reference reading of the table. The label names the
# corner and set, because every kit cell calls its devices xp0, xn0 and so on.
proc ::ember::playback::checkPeriphery {dir name corner {table ""}} {
    set setName [dict get [::ember::kit::libraryCorner $corner] set]
    if {$setName ne "table"} {
        error "playback: set $setName of corner $corner has no reference reading, only the table set has"
    }
    if {$table eq ""} {
        set table [file join $::ember::root data duty_table.tsv]
    }
    set library [::ember::char::spiceLibrary]
    set cell [::ember::netlist::parse $library $name periphery]
    set shifts [::ember::shifts::forSet $cell $setName]
    set expected [::ember::reference::shifts $library $name $table]
    return [rows "[dict get $cell name] $corner $setName" $cell [measure $dir $cell $shifts $corner] $expected]
}

# Occupancy sample of one cell played back against its own shifts at one
# age, because a draw has no second reading
proc ::ember::playback::checkSample {dir name corner sample age {netlist ""}} {
    if {![::ember::isNumber $age] || $age < 0} {
        error "playback: an occupancy sample needs an age in seconds, not '$age'"
    }
    set cell [::ember::bitcell::describe $name $netlist]
    set profile [dict get [::ember::shifts::describe occupancy] profile]
    set shifts [dict get [::ember::occupancy::shifts $cell $profile $sample [list $age]] $age]
    return [rows "$name occupancy $sample at $age s" $cell [measure $dir $cell $shifts $corner] $shifts]
}

proc ::ember::playback::rows {label cell thresholds expected} {
    set rises [dict map {device values} $thresholds {lindex $values 2}]
    set verdict [judge $rises $expected]
    set polarities {}
    foreach device [dict get $cell devices] {
        dict set polarities [dict get $device name] [dict get $device polarity]
    }
    set rows {}
    foreach row [dict get $verdict rows] {
        set device [lindex $row 0]
        lappend rows [list $label $device [dict get $polarities $device] \
            [lindex [dict get $thresholds $device] 0] {*}[lrange $row 1 end]]
    }
    return $rows
}

proc ::ember::playback::line {row} {
    lassign $row cell device polarity fresh expected measured difference limit
    return [format "%s %s %s: fresh %.4f V, expected %.3f mV, measured %.3f mV, error %+.3f mV, limit %.3f mV" \
        $cell $device $polarity $fresh [expr {$expected * 1000}] [expr {$measured * 1000}] \
        [expr {$difference * 1000}] [expr {$limit * 1000}]]
}

# Verdict over the rows of every checked set
proc ::ember::playback::summary {rows} {
    if {![llength $rows]} {
        error "playback failed: no device was played back"
    }
    set failures [lmap row $rows {
        if {[lindex $row 9]} continue
        format "%s %s off by %+.3f mV" [lindex $row 0] [lindex $row 1] [expr {[lindex $row 6] * 1000}]
    }]
    if {[llength $failures]} {
        error "playback failed on [llength $failures] of [llength $rows] devices: [join $failures {; }]"
    }
    set worst [lindex [lsort -real -decreasing -index 8 $rows] 0]
    return [format "playback passed: worst %s %s, error %+.3f mV against a limit of %.3f mV" \
        [lindex $worst 0] [lindex $worst 1] [expr {[lindex $worst 6] * 1000}] [expr {[lindex $worst 7] * 1000}]]
}

proc ::ember::playback::command {arguments} {
    variable sets
    variable peripheryCells
    set option [::ember::parseOptions playback $arguments [list \
        {out 0 build/check/playback} {corner 0 tt} \
        [list cells 0 [concat [::ember::bitcell::names] $peripheryCells]]]]
    set corner [dict get $option corner]
    ::ember::kit::corner $corner
    set names [dict get $option cells]
    if {![llength $names]} {
        error "playback: no cells given"
    }

    # every name known before the first run
    foreach name $names {
        if {$name in $peripheryCells} {
            set agedCorner [agedCorner $corner]
            ::ember::netlist::parse [::ember::char::spiceLibrary] $name periphery
        } elseif {$name in [::ember::bitcell::names]} {
            ::ember::bitcell::describe $name
        } else {
            error "unknown cell $name: the bit cells are [join [::ember::bitcell::names] {, }]\
                and the periphery cells are [join $peripheryCells {, }]"
        }
    }

    set rows {}
    foreach name $names {
        if {$name in $peripheryCells} {
            set dir [file join [dict get $option out] $agedCorner $name table]
            foreach row [checkPeriphery $dir $name $agedCorner] {
                puts [line $row]
                lappend rows $row
            }
            continue
        }
        foreach entry $sets {
            lassign $entry setName sample age
            set dir [file join [dict get $option out] $corner $name $setName {*}$sample {*}$age]
            if {$setName eq "table"} {
                set found [check $dir $name $corner $setName]
            } else {
                set found [checkSample $dir $name $corner $sample $age]
            }
            foreach row $found {
                puts [line $row]
                lappend rows $row
            }
        }
    }

    puts [summary $rows]
}
