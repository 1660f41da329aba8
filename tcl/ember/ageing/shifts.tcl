# Threshold shift sets

namespace eval ::ember::shifts {
    # method and profile by set
    variable sets {
        fresh {method none}
        table {method table profile nominal}
        occupancy {method occupancy profile nominal}
    }
}

proc ::ember::shifts::names {} {
    variable sets
    return [dict keys $sets]
}

proc ::ember::shifts::describe {setName} {
    variable sets
    if {![dict exists $sets $setName]} {
        error "unknown shift set $setName: the sets are [join [names] {, }]"
    }
    return [dict get $sets $setName]
}

# Shifts from the table
proc ::ember::shifts::table {cell profile {table ""}} {
    if {$table eq ""} {
        set table [::ember::dutytable::read]
    }
    set shifts {}
    set polarities {}
    foreach device [dict get $cell devices] {
        dict set polarities [dict get $device name] [dict get $device polarity]
    }
    dict for {name duty} [::ember::profile::duties $cell $profile] {
        dict set shifts $name [::ember::dutytable::shift $table [dict get $polarities $name] $duty $name]
    }
    return $shifts
}

# An occupancy set takes a sample number and gives the shifts at the aged
# point. The other sets take none.
proc ::ember::shifts::forSet {cell setName {sample ""}} {
    set set [describe $setName]
    set method [dict get $set method]
    if {$method ne "occupancy" && $sample ne ""} {
        error "set $setName has no samples, so -sample $sample does not apply"
    }
    switch -- $method {
        none {
            return {}
        }
        table {
            return [table $cell [dict get $set profile]]
        }
        occupancy {
            if {$sample eq ""} {
                error "set $setName needs a sample number"
            }
            set time $::ember::occupancy::agedTime
            return [dict get [::ember::occupancy::shifts $cell [dict get $set profile] $sample \
                [list $time]] $time]
        }
    }
}

# Ages of a set as {age shifts} pairs, the age in seconds as the tables
# print it: fresh at 0, the table's end-of-life shifts at the aged point,
# and an occupancy sample at the aged point and at ten years
proc ::ember::shifts::agesForSet {cell setName {sample ""}} {
    set set [describe $setName]
    switch -- [dict get $set method] {
        none {
            forSet $cell $setName $sample
            return [list 0 {}]
        }
        table {
            return [list $::ember::occupancy::agedTime [forSet $cell $setName $sample]]
        }
        occupancy {
            if {$sample eq ""} {
                error "set $setName needs a sample number"
            }
            set times [list $::ember::occupancy::agedTime $::ember::occupancy::tenYears]
            set shifts [::ember::occupancy::shifts $cell [dict get $set profile] $sample $times]
            return [concat {*}[lmap time $times {list $time [dict get $shifts $time]}]]
        }
    }
}
