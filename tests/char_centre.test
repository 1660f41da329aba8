# Tables between grid points: the committed inv_4 sample against ngspice at the centre of a grid cell

# One table of a committed inv_4 Liberty sample as {slews loads rows}
proc centreTable {name {corner tt}} {
    set text [ember::readFile [file join $::here .. liberty ember_margin_${corner}_sg13g2_inv_4.lib]]
    set pattern [format {%s \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);} $name]
    if {![regexp $pattern $text -> slews loads values]} {
        error "the inv_4 sample has no $name table"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {regexp -all -inline {[^\s,"]+} $row}]
    return [list [regexp -all -inline {[^\s,]+} $slews] [regexp -all -inline {[^\s,]+} $loads] $rows]
}

# The largest error that signoff allows: 5% or 2 ps, whichever is larger
proc centreWithin {table simulated} {
    return [expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 0.002)}]
}

test char-centre-1 {the 5% or 2 ps bound: 5.1% off a 100 ps delay fails, 4.9% passes, 1.9 ps off 20 ps passes} -body {
    list [centreWithin 0.1051 0.1] [centreWithin 0.0949 0.1] [centreWithin 0.1049 0.1] [centreWithin 0.0219 0.02] [centreWithin 0.0221 0.02]
} -result {0 0 1 1 0}

test char-centre-2 {the sample's table is read as its 14 slews, 14 loads and 14 rows of 14, and a missing table fails} -body {
    lassign [centreTable cell_rise] slews loads rows
    list [llength $slews] [llength $loads] [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] \
        [lindex $slews end] [catch {centreTable cell_sideways}]
} -result {14 14 14 14 2.5 1}

# The centre of the grid cell from 0.3969 to 0.9961 ns and 0.02449 to 0.08963 pF
# of the 9 by 9 grid of the first tt library, where the table read 7.40% short.
# Refinement on cell centres made it a grid point. A second grid point 0.1%
# above it on each axis is only there because a grid needs two.
test char-centre-3 {inv_4 cell_rise at the centre 0.6965 ns, 57.06 fF is within 5% or 2 ps of ngspice} -body {
    lassign [centreTable cell_rise] slews loads rows
    set slew 0.6965
    set load 0.05706
    set table [ember::interp::bilinear $slews $loads $rows $slew $load]
    set info [ember::char::cellInfo tt sg13g2_inv_4]
    set arc [lindex [ember::char::arcs $info] 0]
    set grid [dict create slews_ns [list $slew [expr {$slew * 1.001}]] loads_pf [list $load [expr {$load * 1.001}]]]
    set result [ember::char::measureArc [scratch char_centre] $info $arc $grid tt]
    set simulated [lindex [dict get $result cell_rise] 0 0]
    puts [format "char-centre-3: inv_4 cell_rise at %.4f ns, %.2f fF: table %.2f ps, ngspice %.2f ps (%+.2f%%)" \
        $slew [expr {$load * 1000}] [expr {$table * 1000}] [expr {$simulated * 1000}] \
        [expr {($table / $simulated - 1.0) * 100}]]
    centreWithin $table $simulated
} -result 1

# The worst cell centre of each corner as the grid file records it, as
# {corner slew load}
proc centreWorst {{cell sg13g2_inv_4}} {
    set found {}
    foreach line [split [ember::readFile [ember::grid::path $cell]] \n] {
        if {[regexp {^# worst centre at (\S+) \S+% at (\S+) ns and (\S+) pF$} $line -> corner slew load]} {
            lappend found [list $corner $slew $load]
        }
    }
    return $found
}

test char-centre-4 {the grid file of inv_4 records one worst centre at tt and one at tt_eol} -body {
    lmap entry [centreWorst] {lindex $entry 0}
} -result {tt tt_eol}

# Every timing table of the committed samples at the worst centre that
# refinement recorded for each corner, against ngspice
test char-centre-5 {inv_4 at its recorded worst centres, tt and tt_eol, is within 5% or 2 ps in every timing table} -body {
    set verdicts {}
    foreach entry [centreWorst] {
        lassign $entry corner slew load
        set info [ember::char::cellInfo $corner sg13g2_inv_4]
        set dir [scratch char_centre_$corner]
        set info [dict merge $info [ember::char::cellNetlist $dir sg13g2_inv_4 $corner]]
        set arc [lindex [ember::char::arcs $info] 0]
        set grid [dict create slews_ns [list $slew [expr {$slew * 1.001}]] loads_pf [list $load [expr {$load * 1.001}]]]
        set result [ember::char::measureArc $dir $info $arc $grid $corner]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            lassign [centreTable $name $corner] slews loads rows
            set table [ember::interp::bilinear $slews $loads $rows $slew $load]
            set simulated [lindex [dict get $result $name] 0 0]
            puts [format "char-centre-5: inv_4 %s %s at %s ns, %.3f fF: table %.2f ps, ngspice %.2f ps (%+.2f%%)" \
                $corner $name $slew [expr {$load * 1000}] [expr {$table * 1000}] [expr {$simulated * 1000}] \
                [expr {($table / $simulated - 1.0) * 100}]]
            lappend verdicts [centreWithin $table $simulated]
        }
    }
    set verdicts
} -result {1 1 1 1 1 1 1 1}

# The four grid-cell centres around the point of char-centre-3, which the
# refined grid holds as a grid point
test char-centre-6 {inv_4 cell_rise at the four centres around 0.6965 ns and 57.06 fF is within 5% or 2 ps} -body {
    lassign [centreTable cell_rise] slews loads rows
    set info [ember::char::cellInfo tt sg13g2_inv_4]
    set dir [scratch char_centre_around]
    set info [dict merge $info [ember::char::cellNetlist $dir sg13g2_inv_4 tt]]
    set arc [lindex [ember::char::arcs $info] 0]
    set around [dict create slews_ns {0.5467 0.8463} loads_pf {0.04892 0.07335}]
    set result [ember::char::measureArc $dir $info $arc $around tt]
    set verdicts {}
    foreach slew {0.5467 0.8463} row [dict get $result cell_rise] {
        foreach load {0.04892 0.07335} simulated $row {
            set table [ember::interp::bilinear $slews $loads $rows $slew $load]
            puts [format "char-centre-6: inv_4 cell_rise at %s ns, %.2f fF: table %.2f ps, ngspice %.2f ps (%+.2f%%)" \
                $slew [expr {$load * 1000}] [expr {$table * 1000}] [expr {$simulated * 1000}] \
                [expr {($table / $simulated - 1.0) * 100}]]
            lappend verdicts [centreWithin $table $simulated]
        }
    }
    set verdicts
} -result {1 1 1 1}

# The grid cell around a centre: its two slews and two loads
proc centreCell {cell slew load} {
    set grid [ember::grid::read $cell]
    set found {}
    foreach axis {slews_ns loads_pf} value [list $slew $load] {
        set points [dict get $grid $axis]
        set ends {}
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            if {$value > $low && $value < $high} {
                set ends [list $low $high]
            }
        }
        if {![llength $ends]} {
            error "$value lies in no interval of the $axis of $cell"
        }
        lappend found $ends
    }
    return $found
}

# The other cells have no committed sample, so each recorded worst centre is
# simulated with the four grid points around it, and the bilinear value of
# those four is compared with the centre, as signoff's draw would read it.
test char-centre-7 {buf_8, nand2_1 and nand3_1 at their recorded worst centres, tt and tt_eol, are within 5% or 2 ps} -body {
    set verdicts {}
    foreach cell {sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1} {
        foreach entry [centreWorst $cell] {
            lassign $entry corner slew load
            lassign [centreCell $cell $slew $load] slewEnds loadEnds
            set grid [dict create slews_ns [linsert $slewEnds 1 $slew] loads_pf [linsert $loadEnds 1 $load]]
            set info [ember::char::cellInfo $corner $cell]
            set dir [scratch char_centre_${cell}_$corner]
            set info [dict merge $info [ember::char::cellNetlist $dir $cell $corner]]
            set worst 0.0
            set passed 1
            foreach arc [ember::char::arcs $info] {
                set result [ember::char::measureArc $dir $info $arc $grid $corner]
                foreach name {cell_rise cell_fall rise_transition fall_transition} {
                    set values [dict get $result $name]
                    set corners [list [list [lindex $values 0 0] [lindex $values 0 2]] [list [lindex $values 2 0] [lindex $values 2 2]]]
                    set table [ember::interp::bilinear $slewEnds $loadEnds $corners $slew $load]
                    set simulated [lindex $values 1 1]
                    set worst [expr {max($worst, abs($table / $simulated - 1.0))}]
                    set passed [expr {$passed && [centreWithin $table $simulated]}]
                }
            }
            puts [format "char-centre-7: %s %s at %s ns, %.3f fF: worst %.2f%%" $cell $corner $slew \
                [expr {$load * 1000}] [expr {$worst * 100}]]
            lappend verdicts $passed
        }
    }
    set verdicts
} -result {1 1 1 1 1 1}
