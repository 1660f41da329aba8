# Stress profiles

namespace eval ::ember::profile {
    # probability of Q high
    variable dataDuty {nominal 0.5 stored1 1.0 stored0 0.0}

    variable storageNodes {q qb}
    variable wordLineRoles {wl rwl}
}

proc ::ember::profile::names {} {
    variable dataDuty
    return [dict keys $dataDuty]
}

# Word-line nets by role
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

# Duty factor by device
proc ::ember::profile::duties {cell profile} {
    variable dataDuty
    variable storageNodes
    if {$profile eq "static"} {
        error "profile static is not built yet: it comes with the next release"
    }
    if {![dict exists $dataDuty $profile]} {
        error "unknown profile $profile: the profiles are [join [names] {, }]"
    }
    if {[dict exists $cell kind] && [dict get $cell kind] eq "periphery"} {
        return [peripheryDuties $cell $profile]
    }
    set qHigh [dict get $dataDuty $profile]
    set wordLines [wordLines $cell]
    set duties {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set gate [dict get $device gate]

        # A word-line gate sits at DF = 0, because the word line is low
        # nearly all the time.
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

# Periphery gates follow logic, not stored data, so the nominal profile
# puts every transistor at 50:50 and a stored-value profile has no meaning.
proc ::ember::profile::peripheryDuties {cell profile} {
    if {$profile ne "nominal"} {
        error "profile $profile has no meaning for the periphery cell [dict get $cell name], which stores no value: only nominal applies"
    }
    set duties {}
    foreach device [dict get $cell devices] {
        dict set duties [dict get $device name] 0.5
    }
    return $duties
}
