# Timing arcs of a combinational cell, its input states and the slowest state

# Every input vector as a dict in input order, counting up from all zeros
# with the first input as the most significant bit. No inputs give one
# empty state.
proc ::ember::char::states {inputs} {
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        error "inputs [join $inputs {, }] name a pin twice"
    }
    set count [llength $inputs]
    set result {}
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set state {}
        set bit [expr {$count - 1}]
        foreach pin $inputs {
            dict set state $pin [expr {($vector >> $bit) & 1}]
            incr bit -1
        }
        lappend result $state
    }
    return $result
}

# Liberty when of one state, such as !A&B
proc ::ember::char::whenText {state} {
    if {![llength $state] || [llength $state] % 2} {
        error "state '$state' is not a list of pin and value pairs"
    }
    set terms {}
    dict for {pin value} $state {
        switch -- $value {
            0 {lappend terms !$pin}
            1 {lappend terms $pin}
            default {error "pin $pin has value '$value' in state '$state', which is neither 0 nor 1"}
        }
    }
    return [join $terms &]
}

# A state of the side inputs is sensitising when the output follows a toggle
# of the related pin. The arc is unate when every such state agrees.
proc ::ember::char::arcs {info} {
    foreach key {name inputs outputs functions} {
        if {![dict exists $info $key]} {
            error "cell description has no $key"
        }
    }
    set cell [dict get $info name]
    set inputs [dict get $info inputs]
    set result {}
    foreach output [dict get $info outputs] {
        if {[dict exists $info three_state $output]} {
            error "output $output of $cell is three-state (three_state [dict get $info three_state $output]), which cannot be characterised yet"
        }
        if {![dict exists $info functions $output]} {
            error "output $output of $cell has no function"
        }
        set function [dict get $info functions $output]

        foreach pin $inputs {
            set side [lsearch -all -inline -exact -not $inputs $pin]
            set sensitising {}
            foreach state [states $side] {
                set low [evaluate $function [dict merge $state [list $pin 0]]]
                set high [evaluate $function [dict merge $state [list $pin 1]]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend sensitising [dict create side $state sense $sense]
            }
            if {![llength $sensitising]} {
                continue
            }

            set senses [lsort -unique [lmap state $sensitising {dict get $state sense}]]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend result [dict create pin $pin output $output sense $sense states $sensitising]
        }
    }
    return $result
}

# Entry-by-entry largest of per-state tables of one quantity, and the index
# of the state that gave each entry. A tie goes to the earlier state.
proc ::ember::char::slowest {tables} {
    if {![llength $tables]} {
        error "no state tables are given"
    }
    set first [lindex $tables 0]
    if {![llength $first]} {
        error "the table of state 0 has no rows"
    }
    set widths [lmap row $first {llength $row}]
    if {0 in $widths} {
        error "the table of state 0 has an empty row"
    }

    # shapes and entries
    set index 0
    foreach table $tables {
        if {[lmap row $table {llength $row}] ne $widths} {
            error "the table of state $index is [llength $table] rows of [join [lsort -unique [lmap row $table {llength $row}]] {, }], but state 0 has [llength $first] rows of [join [lsort -unique $widths] {, }]"
        }
        set rowIndex 0
        foreach row $table {
            set column 0
            foreach value $row {
                if {![::ember::isNumber $value]} {
                    error "state $index row $rowIndex column $column is '$value', which is not a number"
                }
                incr column
            }
            incr rowIndex
        }
        incr index
    }

    set largest $first
    set which [lmap row $first {lrepeat [llength $row] 0}]
    for {set index 1} {$index < [llength $tables]} {incr index} {
        set table [lindex $tables $index]
        for {set row 0} {$row < [llength $table]} {incr row} {
            for {set column 0} {$column < [llength [lindex $table $row]]} {incr column} {
                set value [lindex $table $row $column]
                if {$value > [lindex $largest $row $column]} {
                    lset largest $row $column $value
                    lset which $row $column $index
                }
            }
        }
    }
    return [dict create table $largest state $which]
}
