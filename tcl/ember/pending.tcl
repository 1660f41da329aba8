# Rows of signoff/pending that CI refuses

namespace eval ::ember::pending {
    # accuracy gates: the rows that name each, and the make target that
    # builds it (empty where signoff's own check is the gate)
    variable gates {
        arcs        {rows {*:arcs *:arcs:*} target {}}
        kit_median  {rows {*:reference *:reference:*} target {}}
        disable     {rows {unbuilt:ebufn_2_disable_arcs} target check-disable-arcs}
        light_load  {rows {unbuilt:ebufn_2_light_load} target check-light-load}
        timed_paths {rows {unbuilt:timed_paths} target check-timed-paths}
    }
}

proc ::ember::pending::read {path} {
    if {![file readable $path]} {
        error "pending list $path cannot be read"
    }
    set rows {}
    set number 0
    foreach line [split [::ember::readFile $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "line $number of $path has no reason: $line"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# Targets of the Makefile, so a gate counts as built once its target exists
proc ::ember::pending::targets {makefile} {
    set targets {}
    foreach line [split [::ember::readFile $makefile] \n] {
        if {[regexp {^([A-Za-z0-9_.-]+)\s*:(?!=)} $line -> target]} {
            lappend targets $target
        }
    }
    return $targets
}

# Problems with the rows; a tool: row must name its stand-in check as
# "stand-in: make TARGET", and that target must exist
proc ::ember::pending::problems {rows targets} {
    variable gates
    set problems {}
    foreach row $rows {
        lassign $row key reason
        foreach {gate spec} $gates {
            set named 0
            foreach pattern [dict get $spec rows] {
                if {[string match $pattern $key]} {
                    set named 1
                }
            }
            if {!$named} {
                continue
            }
            set target [dict get $spec target]
            set built [expr {$target eq "" || $target in $targets}]
            if {!$built} {
                continue
            }
            if {[string match "tool:*" $reason]} {
                if {![regexp {stand-in: make (\S+)} $reason -> standIn]} {
                    lappend problems "$key: a tool: row must name its stand-in as 'stand-in: make TARGET'"
                } elseif {$standIn ni $targets} {
                    lappend problems "$key: the stand-in target $standIn does not exist"
                }
                continue
            }
            lappend problems "$key: the accuracy gate $gate is built, so it cannot stand on the pending list"
        }
    }
    return $problems
}

# Stand-in targets of the tool: rows, for CI to run
proc ::ember::pending::standIns {rows} {
    set targets {}
    foreach row $rows {
        if {[regexp {^tool:.*stand-in: make (\S+)} [lindex $row 1] -> target]} {
            lappend targets $target
        }
    }
    return [lsort -unique $targets]
}

# Test names of the miss: rows, which may fail without failing the run
proc ::ember::pending::misses {rows} {
    set names {}
    foreach row $rows {
        set key [lindex $row 0]
        if {[string match miss:* $key] && $key ne "miss:*"} {
            lappend names [string range $key 5 end]
        }
    }
    return $names
}
