# Sign-off report of the whole product, from signoff's report.json files

package require json

namespace eval ::ember::verdicts {
    variable verdicts {PASS OPEN FAIL PARTIAL ERROR}
    variable statuses {pass fail open n/a}

    # A change under any of these marks the run as having local changes. The
    # configurations, the pending list and the faults are among them, because
    # each changes what signoff judges.
    variable sourcePaths {bin tcl decks cells data Makefile signoff tests/faults}
}

# One report.json as a dict, refused when it is not signoff's
proc ::ember::verdicts::read {path} {
    variable verdicts
    variable statuses
    if {![file readable $path]} {
        error "signoff report $path cannot be read, so its run did not finish"
    }
    if {[catch {::json::json2dict [::ember::readFile $path]} report]} {
        error "signoff report $path is not JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "signoff report $path is not an object"
    }
    foreach key {name verdict checks} {
        if {![dict exists $report $key]} {
            error "signoff report $path has no $key"
        }
    }
    if {[dict get $report verdict] ni $verdicts} {
        error "signoff report $path gives the verdict '[dict get $report verdict]'"
    }
    dict for {check entry} [dict get $report checks] {
        if {![dict exists $entry status] || [dict get $entry status] ni $statuses} {
            error "check $check of $path has no status that signoff writes"
        }
    }
    return $report
}

# Every delay and slew item as {cell corner item table ngspice error_pct},
# the error taken against the ngspice figure that is furthest from the table
proc ::ember::verdicts::arcErrors {report} {
    if {![dict exists $report checks arcs items]} {
        return {}
    }
    set errors {}
    foreach item [dict get $report checks arcs items] {
        set name [dict get $item name]
        lassign [split $name /] cell corner kind
        if {$kind ni {delay slew}} {
            continue
        }
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            error "arcs item $name has no table_ps or ngspice_ps"
        }
        set table [dict get $item table_ps]
        set runs [dict get $item ngspice_ps]
        if {![::ember::isNumber $table] || ![llength $runs]} {
            error "arcs item $name gives the table figure '$table' and ngspice '$runs'"
        }
        set worst {}
        foreach ngspice $runs {
            if {![::ember::isNumber $ngspice] || $ngspice <= 0} {
                error "arcs item $name gives the ngspice figure '$ngspice'"
            }
            set error [expr {($table - $ngspice) / $ngspice * 100.0}]
            if {![llength $worst] || abs($error) > abs([lindex $worst 1])} {
                set worst [list $ngspice $error]
            }
        }
        lappend errors [list $cell $corner [join [lrange [split $name /] 2 end] /] $table {*}$worst]
    }
    return $errors
}

# The largest error by magnitude of each cell and corner, in first-seen order
proc ::ember::verdicts::worstByPlace {errors} {
    set worst {}
    foreach entry $errors {
        set place [lrange $entry 0 1]
        if {![dict exists $worst $place] || abs([lindex $entry 5]) > abs([lindex [dict get $worst $place] 5])} {
            dict set worst $place $entry
        }
    }
    return [dict values $worst]
}

# Median error against the kit's tables of each corner, as signoff gives it
proc ::ember::verdicts::kitMedians {report} {
    set medians {}
    dict for {figure value} [expr {[dict exists $report figures] ? [dict get $report figures] : {}}] {
        if {[regexp {^kit_median_error_(.+)_(plain|extracted)_pct$} $figure -> corner]} {
            if {![::ember::isNumber $value]} {
                error "figure $figure is '$value'"
            }
            dict set medians $corner $value
        }
    }
    return $medians
}

# Failed items that the pending list holds, as {check item reason}
proc ::ember::verdicts::openItems {report} {
    set open {}
    dict for {check entry} [dict get $report checks] {
        if {![dict exists $entry items]} {
            continue
        }
        foreach item [dict get $entry items] {
            if {[dict exists $item pending]} {
                lappend open [list $check [dict get $item name] [dict get $item pending]]
            }
        }
    }
    return $open
}

# Items of the [[spec]] rows as {row status text}
proc ::ember::verdicts::specItems {report} {
    if {![dict exists $report checks spec items]} {
        return {}
    }
    return [lmap item [dict get $report checks spec items] {
        list [dict get $item name] [dict get $item status] [dict get $item text]
    }]
}

proc ::ember::verdicts::checkSummary {report} {
    set groups {}
    dict for {check entry} [dict get $report checks] {
        dict lappend groups [dict get $entry status] $check
    }
    return $groups
}

proc ::ember::verdicts::percent {value} {
    return [format %+.2f%% $value]
}

proc ::ember::verdicts::markdown {reports runName} {
    set text "# Sign-off of the whole product\n\n"
    append text "Generated by `tclsh bin/ember verdicts` from the reports that `signoff run` left in\n"
    append text "$runName of `make signoff-full`. Only a verdict of PASS is signed off.\n\n"

    append text "## Verdicts\n\n"
    set lines {}
    foreach report $reports {
        set groups [checkSummary $report]
        set words [lmap status {pass open fail n/a} {
            if {![dict exists $groups $status]} continue
            string cat $status ": " [join [dict get $groups $status] ", "]
        }]
        if {[dict exists $report not_run] && [llength [dict get $report not_run]]} {
            lappend words "not run: [join [dict get $report not_run] {, }]"
        }
        lappend lines [list [dict get $report name] [dict get $report verdict] [join $words "; "]]
    }
    append text [::ember::report::markdownTable {configuration verdict checks} $lines {configuration verdict checks}]

    set open {}
    foreach report $reports {
        foreach item [openItems $report] {
            lassign $item check name reason
            lappend open [list [dict get $report name] $check/$name $reason]
        }
    }
    if {[llength $open]} {
        append text "\nThe open items are on the pending list, with its reason.\n\n"
        append text [::ember::report::markdownTable {configuration item reason} $open {configuration item reason}]
    }

    set rows {}
    foreach report $reports {
        foreach entry [worstByPlace [arcErrors $report]] {
            lassign $entry cell corner item table ngspice error
            lappend rows [list [dict get $report name] $cell $corner $item [format %.2f $table] \
                [format %.2f $ngspice] [percent $error]]
        }
    }
    if {[llength $rows]} {
        append text "\n## Arcs\n\n"
        append text [::ember::report::prose "The worst delay or slew item of each cell and corner
            that signoff simulated again, on a grid point or between grid points, as the table's
            figure over signoff's ngspice figure less one. The bound is 5% or 2 ps."]\n\n
        append text [::ember::report::markdownTable {configuration cell corner item {table (ps)} {ngspice (ps)} error} \
            $rows {configuration cell corner item}]
    }

    set rows {}
    foreach report $reports {
        foreach item [specItems $report] {
            lappend rows [list [dict get $report name] {*}$item]
        }
    }
    if {[llength $rows]} {
        append text "\n## Benches\n\n"
        append text [::ember::report::prose "Each binding row of the specification, as signoff
            judged the figures that the benches printed over every corner, supply, age and
            sample."]\n\n
        append text [::ember::report::markdownTable {configuration row status {signoff's figure}} \
            $rows {configuration row status {signoff's figure}}]
    }

    set medians {}
    foreach report $reports {
        dict for {corner value} [kitMedians $report] {
            lappend medians [list [dict get $report name] $corner [format %.2f%% $value]]
        }
    }
    if {[llength $medians]} {
        append text "\n## Kit median\n\n"
        append text [::ember::report::prose "The median error of our delay and slew tables against
            the kit's own tables of the same corner, over every entry that both give. The
            end-of-life corners are not compared, because their tables are meant to differ."]\n\n
        append text [::ember::report::markdownTable {configuration corner {median error}} $medians {configuration corner}]
    }
    return $text
}

proc ::ember::verdicts::command {arguments} {
    set options {}
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        lappend options {*}[lrange $arguments 0 1]
        set arguments [lrange $arguments 2 end]
    }
    variable sourcePaths
    set option [::ember::parseOptions verdicts $options {
        {out 0 build/reports/signoff.md} {runs 0 build/signoff} {run 0 ""} {since 0 ""}
    }]
    if {![llength $arguments]} {
        error "verdicts: give at least one configuration name after the options"
    }
    set since [dict get $option since]
    if {$since ne "" && ![file exists $since]} {
        error "verdicts: the start stamp $since does not exist"
    }
    set reports {}
    set paths {}
    foreach name $arguments {
        set path [file join [dict get $option runs] $name report.json]
        set report [read $path]
        if {$since ne "" && [file mtime $path] < [file mtime $since]} {
            error "verdicts: $path is older than $since, so it is not the report of this run"
        }
        if {[dict get $report name] ne $name} {
            error "verdicts: $path is the report of [dict get $report name], not $name"
        }
        lappend reports $report
        lappend paths $path
    }
    set run [dict get $option run]
    if {$run eq ""} {
        set run [::ember::report::runName $::ember::root [lindex $paths 0] $sourcePaths]
    }
    set path [dict get $option out]
    file mkdir [file dirname $path]
    ::ember::writeFile $path [markdown $reports $run]
    puts "signoff report of [join $arguments {, }] written to $path"
}
