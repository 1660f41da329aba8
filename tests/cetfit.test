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
} -returnCodes error -result {CET map cet_map.tcl nmos residuals_pct has duty_60 twice}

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
        list [$tool eval {least {{a 3.0} {b 1e-5} {c 2.0}}}] [$tool eval {least {{c 2.0} {b 1e-5} {a 3.0}}}] \
            [$tool eval {least {{b 1e-5} {d 1e-5}}}] [$tool eval {least {{d 1e-5} {b 1e-5}}}]
    } finally {
        interp delete $tool
    }
} -result {{b 1e-5} {b 1e-5} {b 1e-5} {d 1e-5}}

test cetfit-least-2 {no end, or an objective that is not a number, fails} -body {
    set tool [cetfitTool]
    try {
        list [catch {$tool eval {least {}}} message] $message \
            [catch {$tool eval {least {{a 1.0} {b nan}}}} message] $message
    } finally {
        interp delete $tool
    }
} -result {1 {no fit ended} 1 {a fit ended with the objective 'nan', which is not a number}}

# The stored numbers are the fit's end point: a step of 0.01 decade in any
# mean, or 0.001 in the weight, either way, raises the objective, unless
# the step leaves the range that the map may hold.
test cetfit-optimum-1 {the committed map is a local optimum of the fit in every number not on a bound} -body {
    set tool [cetfitTool]
    set map [ember::occupancy::readMap]
    set table [ember::dutytable::read]
    set limits $ember::occupancy::meanRange
    set lower {}
    try {
        foreach polarity {n p} {
            set entry [dict get $map [ember::occupancy::polarityKey $polarity]]
            set numbers [list [dict get $entry weight] [dict get $entry first mu_c] [dict get $entry first delta] \
                [dict get $entry second mu_c] [dict get $entry second delta]]
            set centre [$tool eval [list objectiveAt $polarity $table $numbers]]
            foreach index {0 1 2 3 4} range [list {0 1} [dict get $limits capture] [dict get $limits ratio] \
                    [dict get $limits capture] [dict get $limits ratio]] {
                set step [expr {$index == 0 ? 0.001 : 0.01}]
                foreach sign {-1 1} {
                    set value [expr {[lindex $numbers $index] + $sign * $step}]
                    if {$value <= [lindex $range 0] || $value >= [lindex $range 1]} {
                        continue
                    }
                    set moved [$tool eval [list objectiveAt $polarity $table [lreplace $numbers $index $index $value]]]
                    if {$moved < $centre} {
                        lappend lower [format "%s number %d by %+g: %.4g < %.4g" $polarity $index \
                            [expr {$sign * $step}] $moved $centre]
                    }
                }
            }
        }
    } finally {
        interp delete $tool
    }
    set lower
} -result {}
