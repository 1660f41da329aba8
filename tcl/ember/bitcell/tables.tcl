# Bit-cell result tables: reading and checking samples.tsv and decks.tsv

namespace eval ::ember::report {
    variable columns {cell corner set sample age_s vdd_v metric method value_mv}
    variable deckColumns {cell corner set sample ages dc_points dc_points_age seconds}
    variable metrics {
        read_snm read_snm_q1 read_snm_q0 hold_snm hold_snm_q1 hold_snm_q0 wtp wtp_q1 wtp_q0
    }
    variable methods {square noise}
}

# Samples and ages of each set, as the bit-cell decks write them
proc ::ember::report::setRules {} {
    set aged $::ember::occupancy::agedTime
    set decade $::ember::occupancy::tenYears
    return [dict create \
        fresh [dict create samples zero ages [list 0]] \
        table [dict create samples zero ages [list $aged]] \
        occupancy [dict create samples counted ages [list $aged $decade]]]
}

proc ::ember::report::occupancyAges {} {
    return [dict get [setRules] occupancy ages]
}

proc ::ember::report::tableLines {path noun columns} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$noun $path cannot be read"
    }
    set text [::ember::readFile $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        error "$noun $path is empty: it has no header"
    }
    set lines [split $text \n]
    checkHeader $path [split [lindex $lines 0] \t] $columns
    if {[llength $lines] < 2} {
        error "$noun $path has a header but no rows"
    }
    return $lines
}

proc ::ember::report::checkHeader {path header columns} {
    foreach column $header {
        if {$column ni $columns} {
            error "the header of $path has an unknown column '$column': the columns are [join $columns {, }]"
        }
        if {[llength [lsearch -all -exact $header $column]] > 1} {
            error "the header of $path has column $column twice"
        }
    }
    foreach column $columns {
        if {$column ni $header} {
            error "the header of $path has no column $column"
        }
    }
}

# Checks every table shares
proc ::ember::report::splitLine {path number line header} {
    set values [split $line \t]
    if {[llength $values] != [llength $header]} {
        error "line $number of $path has [llength $values] fields, not the header's [llength $header]: $line"
    }
    set field {}
    foreach column $header value $values {
        dict set field $column $value
    }
    foreach column {cell set} {
        if {![regexp {^[A-Za-z0-9_]+$} [dict get $field $column]]} {
            error "line $number of $path has $column '[dict get $field $column]', which is not a name"
        }
    }
    set corners [dict keys $::ember::kit::corners]
    if {[dict get $field corner] ni $corners} {
        error "line $number of $path has corner '[dict get $field corner]', not one of [join $corners {, }]"
    }
    return $field
}

proc ::ember::report::row {path number field} {
    variable metrics
    variable methods
    dict with field {}
    set rules [setRules]
    if {![dict exists $rules $set]} {
        error "line $number of $path has set '$set', not one of [join [dict keys $rules] {, }]"
    }
    if {![string is digit -strict $sample]} {
        error "line $number of $path has sample '$sample', which is not a whole number"
    }
    set sample [scan $sample %d]
    checkSample $path $number $set $sample [dict get $rules $set samples]
    set age [ageOf $path $number $set $age_s [dict get $rules $set ages]]
    if {$metric ni $metrics} {
        error "line $number of $path has metric '$metric', not one of [join $metrics {, }]"
    }
    if {$method ni $methods} {
        error "line $number of $path has method '$method', not square or noise"
    }
    foreach column {vdd_v value_mv} {
        if {![::ember::isNumber [dict get $field $column]]} {
            error "line $number of $path has $column '[dict get $field $column]', which is not a finite number"
        }
    }
    set vdd [expr {double($vdd_v)}]
    if {$vdd <= 0} {
        error "line $number of $path has vdd_v $vdd_v, which is not a positive supply"
    }
    return [dict create cell $cell corner $corner set $set sample $sample age $age vdd $vdd \
        metric $metric method $method value [expr {$value_mv / 1000.0}] line $number]
}

proc ::ember::report::checkSample {path number setName sample kind} {
    if {$kind eq "zero" && $sample != 0} {
        error "line $number of $path has sample $sample in set $setName, which holds sample 0 only"
    }
    if {$kind eq "counted" && $sample < 1} {
        error "line $number of $path has sample $sample in set $setName, whose samples count from 1"
    }
}

# The age as the set names it, so that 1e8 and 100000000 make one key
proc ::ember::report::ageOf {path number setName age ages} {
    if {![::ember::isNumber $age]} {
        error "line $number of $path has age_s '$age', which is not a finite number"
    }
    foreach known $ages {
        if {double($age) == double($known)} {
            return $known
        }
    }
    error "line $number of $path has age_s $age in set $setName, whose [expr {[llength $ages] > 1 ? "ages are" : "age is"}] [andList $ages] s"
}

proc ::ember::report::rowKey {row {method ""}} {
    if {$method eq ""} {
        set method [dict get $row method]
    }
    return [list {*}[lmap name {cell corner set sample age vdd metric} {dict get $row $name}] $method]
}

# Each metric by both methods
proc ::ember::report::checkMethods {path rows seen} {
    foreach row $rows {
        set other [expr {[dict get $row method] eq "square" ? "noise" : "square"}]
        if {![dict exists $seen [rowKey $row $other]]} {
            error "line [dict get $row line] of $path: [dict get $row metric] of [dict get $row cell]\
                [dict get $row corner] [dict get $row set] sample [dict get $row sample] at\
                [dict get $row age] s and [format %g [dict get $row vdd]] V has the\
                [dict get $row method] method only, no $other"
        }
    }
}

# Every occupancy sample of a cell and corner, from 1 to the last without a
# gap, with every age, supply and metric that any of them has. The cells of
# a corner must have the same count, because the report gives one count a corner.
proc ::ember::report::checkSamples {path rows} {
    set found {}
    set figures {}
    foreach row $rows {
        if {[dict get $row set] ne "occupancy"} {
            continue
        }
        set place [list [dict get $row cell] [dict get $row corner]]
        set figure [list [dict get $row vdd] [dict get $row metric]]
        dict set found $place [dict get $row sample] [dict get $row age] $figure 1
        dict set figures $place $figure 1
    }

    set counts {}
    dict for {place samples} $found {
        lassign $place cell corner
        set last [tcl::mathfunc::max {*}[dict keys $samples]]
        set missing {}
        for {set sample 1} {$sample < $last} {incr sample} {
            if {![dict exists $samples $sample]} {
                lappend missing $sample
            }
        }
        if {[llength $missing]} {
            error "$path: the occupancy samples of $cell at $corner run to $last with a gap, where\
                [expr {[llength $missing] > 1 ? "samples [andList $missing] are" : "sample $missing is"}] missing"
        }
        foreach sample [lsort -integer [dict keys $samples]] {
            set ages [dict get $samples $sample]
            foreach age [occupancyAges] {
                if {![dict exists $ages $age]} {
                    error "$path: occupancy sample $sample of $cell at $corner has no rows at $age s,\
                        only at [andList [dict keys $ages]] s"
                }
                foreach figure [lsort -index 0 -real [dict keys [dict get $figures $place]]] {
                    if {![dict exists $ages $age $figure]} {
                        lassign $figure vdd metric
                        error "$path: occupancy sample $sample of $cell at $corner has no $metric\
                            at [format %g $vdd] V and $age s"
                    }
                }
            }
        }
        dict set counts $corner $cell $last
    }

    dict for {corner cells} $counts {
        if {[llength [lsort -unique [dict values $cells]]] > 1} {
            error "$path: the occupancy samples at $corner run to\
                [andList [lmap {cell last} $cells {string cat $last " for " $cell}]], but every cell\
                of a corner must have the same samples"
        }
    }
}

# Results rows in volts
proc ::ember::report::read {path} {
    variable columns
    set lines [tableLines $path "results table" $columns]
    set header [split [lindex $lines 0] \t]
    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [row $path $number [splitLine $path $number $line $header]]
        set key [rowKey $row]
        if {[dict exists $seen $key]} {
            error "line $number of $path repeats the row of line [dict get $seen $key]: [join $key { }]"
        }
        dict set seen $key $number
        lappend rows $row
    }
    checkMethods $path $rows $seen
    checkSamples $path $rows
    return $rows
}

# Rows of a deck table
proc ::ember::report::readDecks {path} {
    variable deckColumns
    set lines [tableLines $path "deck table" $deckColumns]
    set header [split [lindex $lines 0] \t]
    set rules [setRules]
    set decks {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set field [splitLine $path $number $line $header]
        dict with field {}
        if {![dict exists $rules $set]} {
            error "line $number of $path has set '$set', not one of [join [dict keys $rules] {, }]"
        }
        foreach column {sample ages dc_points dc_points_age} {
            if {![string is digit -strict [dict get $field $column]]} {
                error "line $number of $path has $column '[dict get $field $column]', which is not a whole number"
            }
        }
        set sample [scan $sample %d]
        checkSample $path $number $set $sample [dict get $rules $set samples]
        set count [llength [dict get $rules $set ages]]
        if {[scan $ages %d] != $count} {
            error "line $number of $path has ages $ages, but a deck of set $set holds $count"
        }

        # The largest age holds at least an even share of the points
        set points [scan $dc_points %d]
        set largest [scan $dc_points_age %d]
        if {$largest > $points || $largest * $count < $points} {
            error "line $number of $path has dc_points_age $largest, which is not between an even\
                share of its $points DC points over $count [expr {$count > 1 ? "ages" : "age"}] and all of them"
        }
        if {![::ember::isNumber $seconds] || $seconds <= 0} {
            error "line $number of $path has seconds '$seconds', which is not a positive finite number"
        }

        set key [list $cell $corner $set $sample]
        if {[dict exists $seen $key]} {
            error "line $number of $path repeats the deck of line [dict get $seen $key]: [deckName $key]"
        }
        dict set seen $key $number
        lappend decks [dict create cell $cell corner $corner set $set sample $sample ages $count \
            points $points largest $largest seconds [expr {double($seconds)}] line $number]
    }
    return $decks
}

proc ::ember::report::deckName {key} {
    lassign $key cell corner setName sample
    return "$cell $corner $setName[expr {$sample ? " sample $sample" : ""}]"
}

# Same runs in both tables
proc ::ember::report::checkDecks {decks rows} {
    set sampled {}
    foreach row $rows {
        set key [lmap name {cell corner set sample} {dict get $row $name}]
        if {![dict exists $sampled $key]} {
            dict set sampled $key [dict get $row line]
        }
    }
    set decked {}
    foreach deck $decks {
        dict set decked [lmap name {cell corner set sample} {dict get $deck $name}] [dict get $deck line]
    }
    dict for {key line} $sampled {
        if {![dict exists $decked $key]} {
            error "[deckName $key] has samples (line $line of the results table) but no row in the deck table"
        }
    }
    dict for {key line} $decked {
        if {![dict exists $sampled $key]} {
            error "line $line of the deck table, [deckName $key], has no samples in the results table"
        }
    }
}

# Fresh and table figures. The occupancy samples are kept apart by occupancy.
proc ::ember::report::grid {rows} {
    if {![llength $rows]} {
        error "there are no result rows to report"
    }
    set grid {}
    foreach row $rows {
        if {[dict get $row set] eq "occupancy"} {
            continue
        }
        dict set grid {*}[lmap name {set cell corner vdd metric method value} {dict get $row $name}]
    }
    return $grid
}

# Occupancy figures by cell, corner, supply, metric, method and age, each a
# list of values in sample order
proc ::ember::report::occupancy {rows} {
    set found {}
    foreach row $rows {
        if {[dict get $row set] ne "occupancy"} {
            continue
        }
        dict lappend found [lmap name {cell corner vdd metric method age} {dict get $row $name}] \
            [list [dict get $row sample] [dict get $row value]]
    }
    set result {}
    dict for {key pairs} $found {
        dict set result {*}$key [lmap pair [lsort -integer -index 0 $pairs] {lindex $pair 1}]
    }
    return $result
}

# Last sample of each corner, which checkSamples has made one for every cell
proc ::ember::report::sampleCounts {rows} {
    set counts {}
    foreach row $rows {
        if {[dict get $row set] ne "occupancy"} {
            continue
        }
        set corner [dict get $row corner]
        if {![dict exists $counts $corner] || [dict get $row sample] > [dict get $counts $corner]} {
            dict set counts $corner [dict get $row sample]
        }
    }
    return $counts
}
