#!/usr/bin/env tclsh
# Index grids of the periphery cells, refined fresh and at end of life by the midpoint rule

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ember
set usage "usage: tools/refine_grid.tcl ?-default? ?-out FOLDER? CELL ..."

set corners {tt tt_eol}
set timingTables {cell_rise cell_fall rise_transition fall_transition}
set runCount 0

# tables of the last measurement by corner, for the notes
set lastMeasured {}

# Timing tables of every arc of a cell on one grid at one corner
proc measureOne {dir cell corner grid} {
    global timingTables
    set info [ember::char::cellInfo $corner $cell]
    set info [dict merge $info [ember::char::cellNetlist $dir $cell $corner]]
    set tables {}
    foreach arc [ember::char::arcs $info] {
        set result [ember::char::measureArc $dir $info $arc $grid $corner]
        foreach name $timingTables {
            lappend tables [dict get $result $name]
        }
    }
    return $tables
}

# Every grid at every corner, each in a child process of its own with a
# run folder under build/grids, so that the runs go side by side. The
# tables of both corners go into one list per grid.
proc measureCell {cell grids} {
    global root corners runCount lastMeasured
    set base [file join $root build grids $cell [incr runCount]]
    file delete -force $base
    set children {}
    set index 0
    foreach grid $grids {
        foreach corner $corners {
            set dir [file join $base $index $corner]
            file mkdir $dir
            ember::writeFile [file join $dir grid.tcl] $grid
            set channel [open |[list [info nameofexecutable] [info script] -measure $cell $corner $dir 2>@1] r]
            lappend children [list $channel $dir $corner $index]
        }
        incr index
    }
    set failures {}
    foreach child $children {
        lassign $child channel dir corner index
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "grid $index at $corner: [string trim $output] $message"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set measured {}
    set lastMeasured {}
    set index 0
    foreach grid $grids {
        set tables {}
        foreach corner $corners {
            set cornerTables [ember::readFile [file join $base $index $corner tables.tcl]]
            dict lappend lastMeasured $corner $cornerTables
            lappend tables {*}$cornerTables
        }
        lappend measured $tables
        incr index
    }
    return $measured
}

proc percent {fraction} {
    return [format %.2f%% [expr {$fraction * 100.0}]]
}

# Worst centre of a grid at one corner from its last measurement, as text
proc centreNote {grid corner} {
    global lastMeasured
    lassign [dict get $lastMeasured $corner] tables - - centres
    set errors [ember::grid::centreErrors $grid $tables $centres]
    set worst {-1 0 0}
    set i 0
    foreach row $errors {
        set j 0
        foreach relative $row {
            if {$relative > [lindex $worst 0]} {
                set worst [list $relative $i $j]
            }
            incr j
        }
        incr i
    }
    lassign $worst relative i j
    return "worst centre at $corner [percent $relative] at\
        [lindex [ember::grid::midpoints [dict get $grid slews_ns]] $i] ns and\
        [lindex [ember::grid::midpoints [dict get $grid loads_pf]] $j] pF"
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
            if {[llength [dict get $round $axis added]]} {
                append part ", added [join [dict get $round $axis added] {, }]"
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
    global root corners usage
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

    set unmet {}
    foreach cell $cells {
        set started [clock milliseconds]
        set info [ember::char::cellInfo tt $cell]
        set maxCapacitance [ember::grid::loadLimit [dict get $info max_capacitance]]
        set grid [ember::grid::default $maxCapacitance]
        set path [file join $out $cell.tcl]

        if {$defaultOnly} {
            ember::grid::write $cell $grid $path "-default $cell, max_capacitance $maxCapacitance pF"
        } else {
            set start $grid
            if {[file exists $path]} {
                set start [ember::grid::read $cell $path]
            }
            set result [ember::grid::refine $start [list measureCell $cell]]
            set grid [dict get $result grid]
            set notes [roundNotes [dict get $result rounds]]
            foreach corner $corners {
                lappend notes [centreNote $grid $corner]
            }
            set rule "[format %g [expr {$::ember::grid::limit * 100}]]% or [format %g [expr {$::ember::grid::floor * 1000}]] ps rule"
            ember::grid::write $cell $grid $path \
                "$cell at [join $corners { and }], max_capacitance $maxCapacitance pF, $rule at axis midpoints and cell centres" \
                $notes
            set left [ember::grid::unmet [dict get $result rounds]]
            if {$left ne ""} {
                lappend unmet "$cell: $left"
            }
        }
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts "$cell: [gridSize $grid] grid written to $path in [format %.1f $seconds] s"
    }
    if {[llength $unmet]} {
        error "the grids stop at [set ::ember::grid::most] points with intervals above the limit: [join $unmet {; }]"
    }
}

# A child's measurement: the grid in DIR/grid.tcl, the tables into DIR/tables.tcl
proc measureChild {cell corner dir} {
    set grid [ember::grid::check [ember::readFile [file join $dir grid.tcl]] "the grid of $dir"]
    ember::writeFile [file join $dir tables.tcl] [measureOne $dir $cell $corner $grid]
}

# stop here when sourced
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

if {![llength $argv]} {
    puts stderr $usage
    exit 2
}
if {[lindex $argv 0] eq "-measure"} {
    if {[llength $argv] != 4 || [catch {measureChild {*}[lrange $argv 1 end]} message]} {
        puts stderr "refine_grid -measure: [expr {[info exists message] ? $message : "give a cell, a corner and a folder"}]"
        exit 1
    }
    exit 0
}
if {[catch {main $argv} message]} {
    puts stderr "refine_grid: $message"
    exit 1
}
