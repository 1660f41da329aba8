# The fitted CET map: every target within 1%

# Targets whose stored residual is above 1%, as {name residual}
proc cetfitMisses {polarity {path ""}} {
    set map [ember::occupancy::readMap $path]
    set misses {}
    dict for {name residual} [dict get $map $polarity residuals_pct] {
        if {abs($residual) > 1.0} {
            lappend misses [list $name $residual]
        }
    }
    return $misses
}

test cetfit-residual-1 {every NMOS target of the fitted map is met within 1%} -body {
    cetfitMisses nmos
} -result {}

test cetfit-residual-2 {every PMOS target of the fitted map is met within 1%} -body {
    cetfitMisses pmos
} -result {}

test cetfit-residual-3 {a residual just past 1% is a miss, one just inside is not, either sign} -body {
    set dir [scratch cetfit_limit]
    set text [ember::readFile [file join $here cases cet_map_good.tcl]]
    set changed [string map {"duty_60   0.2500" "duty_60   1.0001" "duty_70   -0.1250" "duty_70   -1.0001"
        "duty_80   0.0625" "duty_80   0.9999" "duty_90   -0.5000" "duty_90   -0.9999"} $text]
    if {$changed eq $text} {
        error "the case map has no residuals to change"
    }
    cetfitMisses nmos [writeText [file join $dir cet_map.tcl] $changed]
} -result {{duty_60 1.0001} {duty_70 -1.0001}}

test cetfit-tool-1 {the fit tool refuses a start count outside its list and a missing table} -body {
    set tool [file join $here .. tools fit_cet_map.tcl]
    set out [file join [scratch cetfit_tool] cet_map.tcl]
    list [catch {exec tclsh $tool -starts 0 -out $out 2>@1} message] [lindex [split $message \n] 0] \
        [catch {exec tclsh $tool -table [file join $here cases no_such_table.tsv] -out $out 2>@1} message] \
        [string match "*cannot be read*" $message] [file exists $out]
} -result {1 {fit_cet_map: -starts must be from 1 to 6} 1 1 0}

test cetfit-residual-4 {a map that gives one target's residual twice fails naming it} -body {
    set dir [scratch cetfit_twice]
    set text [ember::readFile [file join $here cases cet_map_good.tcl]]
    set changed [string map {"        duty_60   0.2500\n" "        duty_60   0.2500\n        duty_60   0.5000\n"} $text]
    if {$changed eq $text} {
        error "the case map has no duty_60 residual to repeat"
    }
    ember::occupancy::readMap [writeText [file join $dir cet_map.tcl] $changed]
} -returnCodes error -result "CET map [file join [file dirname $here] build tests cetfit_twice cet_map.tcl]\
    nmos residuals_pct has duty_60 twice"

# The fit tool's procs in an interpreter of their own
proc cetfitTool {} {
    set tool [interp create]
    $tool eval [list set argv {}]
    $tool eval [list source [file join $::here .. tools fit_cet_map.tcl]]
    return $tool
}

test cetfit-least-1 {the least objective is picked in either order, the first of equals} -body {
    set tool [cetfitTool]
    try {
        list [$tool eval {bestEnd {{a 3.0} {b 1e-5} {c 2.0}}}] [$tool eval {bestEnd {{c 2.0} {b 1e-5} {a 3.0}}}] \
            [$tool eval {bestEnd {{b 1e-5} {d 1e-5}}}] [$tool eval {bestEnd {{d 1e-5} {b 1e-5}}}]
    } finally {
        interp delete $tool
    }
} -result {{b 1e-5} {b 1e-5} {b 1e-5} {d 1e-5}}

test cetfit-least-2 {no end, or an objective that is not a number, fails} -body {
    set tool [cetfitTool]
    try {
        list [catch {$tool eval {bestEnd {}}} message] $message \
            [catch {$tool eval {bestEnd {{a 1.0} {b nan}}}} message] $message
    } finally {
        interp delete $tool
    }
} -result {1 {no fit ended} 1 {a fit ended with the objective 'nan', which is not a number}}

# committed map text, exact bytes
proc cetfitCommittedText {} {
    set channel [open [file join $::here .. data cet_map.tcl] r]
    try {
        fconfigure $channel -encoding utf-8 -translation lf
        return [read $channel]
    } finally {
        close $channel
    }
}

# polarity entry of a map text
proc cetfitEntry {text polarity} {
    set values [join [lmap line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        set line
    }] \n]
    set key [ember::occupancy::polarityKey $polarity]
    if {[catch {dict get $values $key} entry]} {
        error "the CET map has no $key entry"
    }
    return $entry
}

# fitted numbers of an entry
proc cetfitNumbers {entry} {
    set numbers {}
    foreach path {weight {first mu_c} {first delta} {second mu_c} {second delta}} {
        if {[catch {dict get $entry {*}$path} value] || ![ember::isNumber $value]} {
            error "the CET map has no number at $path"
        }
        lappend numbers $value
    }
    return $numbers
}

# polarity block of a map text
proc cetfitBlock {text polarity} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "[ember::occupancy::polarityKey $polarity] \{"]
    if {$first < 0} {
        error "the CET map has no $polarity block"
    }
    set last [lsearch -exact -start $first $lines "\}"]
    if {$last < 0} {
        error "the CET map's $polarity block has no end"
    }
    return [join [lrange $lines $first $last] \n]
}

# lines that differ, counted from 1
proc cetfitDifferences {written committed} {
    set written [split $written \n]
    set committed [split $committed \n]
    set differences {}
    for {set i 0} {$i < max([llength $written], [llength $committed])} {incr i} {
        if {$i >= [llength $written]} {
            lappend differences "line [expr {$i + 1}] not written"
        } elseif {$i >= [llength $committed]} {
            lappend differences "line [expr {$i + 1}] written past the end: [lindex $written $i]"
        } elseif {[lindex $written $i] ne [lindex $committed $i]} {
            lappend differences "line [expr {$i + 1}] written as '[lindex $written $i]',\
                committed as '[lindex $committed $i]'"
        }
    }
    return $differences
}

test cetfit-write-1 {the tool writes both polarity blocks of the committed map from its numbers, line for line} -body {
    set tool [cetfitTool]
    set table [ember::dutytable::read]
    set committed [cetfitCommittedText]
    set differences {}
    try {
        foreach polarity {n p} {
            set numbers [cetfitNumbers [cetfitEntry $committed $polarity]]
            set written [$tool eval [list polarityBlock $polarity $table $numbers]]
            foreach difference [cetfitDifferences $written [cetfitBlock $committed $polarity]] {
                lappend differences "$polarity $difference"
            }
        }
    } finally {
        interp delete $tool
    }
    set differences
} -result {}

test cetfit-write-2 {the tool writes the whole committed map file from its numbers, byte for byte} -body {
    set tool [cetfitTool]
    set table [ember::dutytable::read]
    set committed [cetfitCommittedText]
    set fitted {}
    foreach polarity {n p} {
        dict set fitted $polarity [cetfitNumbers [cetfitEntry $committed $polarity]]
    }
    try {
        set written [$tool eval [list mapText $table $fitted]]
    } finally {
        interp delete $tool
    }
    list [cetfitDifferences $written $committed] [string equal $written $committed]
} -result {{} 1}

# A residual is stored in percent to 4 decimals, so the stored fraction s
# is within e = 5e-7 of the residual r that the objective squares, and
# |r^2 - s^2| = |r - s| |r + s| <= e (2 |s| + e). A polarity may miss the
# sum of the stored squares by the sum of that bound over its targets.
test cetfit-objective-1 {the objective at the committed numbers is the sum of the squared stored residuals} -body {
    set tool [cetfitTool]
    set table [ember::dutytable::read]
    set committed [cetfitCommittedText]
    set misses {}
    try {
        foreach polarity {n p} {
            set entry [cetfitEntry $committed $polarity]
            set objective [$tool eval [list objectiveAt $polarity $table [cetfitNumbers $entry]]]
            if {![ember::isNumber $objective]} {
                error "the objective of $polarity at the committed numbers is '$objective'"
            }
            set stored 0.0
            set allowed 0.0
            dict for {name percent} [dict get $entry residuals_pct] {
                if {![ember::isNumber $percent]} {
                    error "the CET map has $polarity residual $name '$percent', which is not a number"
                }
                set residual [expr {$percent / 100.0}]
                set stored [expr {$stored + $residual * $residual}]
                set allowed [expr {$allowed + 5e-7 * (2.0 * abs($residual) + 5e-7)}]
            }
            puts [format "cetfit-objective-1 %s: objective %.6e, stored residuals %.6e, apart by %.2e (allowed %.2e)" \
                $polarity $objective $stored [expr {abs($objective - $stored)}] $allowed]
            if {abs($objective - $stored) > $allowed} {
                lappend misses [format "%s: objective %s against %.6e" $polarity $objective $stored]
            }
        }
    } finally {
        interp delete $tool
    }
    set misses
} -result {}

# The stored numbers are the fit's end point. A step of 0.01 decade in any
# mean, or 0.001 in the weight, either way, must raise the objective
# strictly, unless the step leaves the range that the map may hold.
test cetfit-optimum-1 {the committed map is a strict local optimum of the fit in every number not on a bound} -body {
    set tool [cetfitTool]
    set table [ember::dutytable::read]
    set committed [cetfitCommittedText]
    set limits $ember::occupancy::meanRange
    set lower {}
    set smallest {}
    try {
        foreach polarity {n p} {
            set numbers [cetfitNumbers [cetfitEntry $committed $polarity]]
            set centre [$tool eval [list objectiveAt $polarity $table $numbers]]
            if {![ember::isNumber $centre] || $centre <= 0} {
                error "the objective of $polarity at the committed numbers is '$centre'"
            }
            set taken 0
            foreach index {0 1 2 3 4} range [list {0 1} [dict get $limits capture] [dict get $limits ratio] \
                    [dict get $limits capture] [dict get $limits ratio]] {
                set step [expr {$index == 0 ? 0.001 : 0.01}]
                foreach sign {-1 1} {
                    set value [expr {[lindex $numbers $index] + $sign * $step}]
                    if {$value <= [lindex $range 0] || $value >= [lindex $range 1]} {
                        continue
                    }
                    set moved [$tool eval [list objectiveAt $polarity $table [lreplace $numbers $index $index $value]]]
                    incr taken
                    set label [format "%s number %d by %+g" $polarity $index [expr {$sign * $step}]]
                    if {![ember::isNumber $moved] || $moved <= $centre} {
                        lappend lower "$label: $moved, not above $centre"
                        continue
                    }
                    set rise [expr {($moved - $centre) / $centre}]
                    if {![llength $smallest] || $rise < [lindex $smallest 0]} {
                        set smallest [list $rise $label]
                    }
                }
            }
            if {!$taken} {
                lappend lower "$polarity: every step leaves the range"
            }
        }
    } finally {
        interp delete $tool
    }
    if {[llength $smallest]} {
        puts [format "cetfit-optimum-1: smallest relative rise %.3e (%s)" \
            [lindex $smallest 0] [lindex $smallest 1]]
    }
    set lower
} -result {}
