#!/usr/bin/env tclsh
# Index grids of the periphery cells, refined at tt by the midpoint rule

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ember
set usage "usage: tools/refine_grid.tcl ?-default? ?-out FOLDER? CELL ..."

set corner tt
set timingTables {cell_rise cell_fall rise_transition fall_transition}
set runCount 0

# Timing tables of every arc of a cell on one grid, each run in a folder
# of its own under build/grids
proc measureCell {info arcs grid} {
    global root corner timingTables runCount
    set dir [file join $root build grids [dict get $info name] [incr runCount]]
    file delete -force $dir
    set tables {}
    foreach arc $arcs {
        set result [ember::char::measureArc $dir $info $arc $grid $corner]
        foreach name $timingTables {
            lappend tables [dict get $result $name]
        }
    }
    return $tables
}

proc percent {fraction} {
    return [format %.2f%% [expr {$fraction * 100.0}]]
}

# One comment line per round of the refinement
proc roundNotes {rounds} {
    set notes {}
    set number 0
    foreach round $rounds {
        incr number
        set parts {}
        foreach axis {slews_ns loads_pf} {
            set errors [dict get $round $axis errors]
            set worst [tcl::mathfunc::max {*}$errors]
            set index [lsearch -exact $errors $worst]
            set points [dict get $round $axis points]
            set part "$axis worst [percent $worst] from [lindex $points $index] to [lindex $points $index+1]"
            if {[dict get $round $axis added] ne ""} {
                append part ", added [dict get $round $axis added]"
            }
            lappend parts $part
        }
        lappend notes "round $number: [join $parts {; }]"
    }
    return $notes
}

proc gridSize {grid} {
    return "[llength [dict get $grid slews_ns]] x [llength [dict get $grid loads_pf]]"
}

proc main {arguments} {
    global root corner usage
    set defaultOnly 0
    set out [file join $root data grids]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -default {
                set defaultOnly 1
            }
            -out {
                if {![llength $arguments]} {
                    error "-out needs a folder\n$usage"
                }
                set arguments [lassign $arguments out]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option $word\n$usage"
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        error "no cell given\n$usage"
    }

    foreach cell $cells {
        set started [clock milliseconds]
        set info [ember::char::cellInfo $corner $cell]
        set maxCapacitance [ember::grid::loadLimit [dict get $info max_capacitance]]
        set grid [ember::grid::default $maxCapacitance]
        set path [file join $out $cell.tcl]

        if {$defaultOnly} {
            ember::grid::write $cell $grid $path "-default $cell, max_capacitance $maxCapacitance pF"
        } else {
            set arcs [ember::char::arcs $info]
            set result [ember::grid::refine $grid [list measureCell $info $arcs]]
            set grid [dict get $result grid]
            ember::grid::write $cell $grid $path \
                "$cell at $corner, max_capacitance $maxCapacitance pF, [format %g [expr {$::ember::grid::limit * 100}]]% midpoint rule" \
                [roundNotes [dict get $result rounds]]
        }
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts "$cell: [gridSize $grid] grid written to $path in [format %.1f $seconds] s"
    }
}

# stop here when sourced
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

if {![llength $argv]} {
    puts stderr $usage
    exit 2
}
if {[catch {main $argv} message]} {
    puts stderr "refine_grid: $message"
    exit 1
}
