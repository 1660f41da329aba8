# Duty factor of each transistor, from the net on its gate

namespace eval ::ember::profile {
    # probability that Q = 1 over the cell's life
    variable dataDuty {nominal 0.5 stored1 1.0 stored0 0.0}

    variable storageNodes {q qb}
    variable wordLineRoles {wl rwl}
}

proc ::ember::profile::names {} {
    variable dataDuty
    return [dict keys $dataDuty]
}

# Word-line nets of a bit cell, by port role
proc ::ember::profile::wordLines {cell} {
    variable wordLineRoles
    set nets {}
    dict for {port role} [dict get $cell roles] {
        if {$role in $wordLineRoles} {
            lappend nets $port
        }
    }
    return $nets
}

# A device is under stress while its gate is high (NMOS) or low (PMOS). A
# gate on a storage node follows the data, and a gate on a word line sits
# at DF = 0, because the word line is low nearly all the time.
proc ::ember::profile::duties {cell profile} {
    variable dataDuty
    variable storageNodes
    if {$profile eq "static"} {
        error "profile static is not built yet: it comes with the next release"
    }
    if {![dict exists $dataDuty $profile]} {
        error "unknown profile $profile: the profiles are [join [names] {, }]"
    }
    set qHigh [dict get $dataDuty $profile]
    set wordLines [wordLines $cell]
    set duties {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set gate [dict get $device gate]
        if {$gate in $wordLines} {
            dict set duties $name 0.0
            continue
        }
        if {$gate ni $storageNodes} {
            error "device $name of [dict get $cell name] has its gate on $gate, which is neither a storage node nor a word line"
        }
        set gateHigh [expr {$gate eq "q" ? $qHigh : 1.0 - $qHigh}]
        dict set duties $name [expr {[dict get $device polarity] eq "n" ? $gateHigh : 1.0 - $gateHigh}]
    }
    return $duties
}
