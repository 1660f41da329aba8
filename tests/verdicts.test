# The sign-off report of the whole product, from signoff's report.json files

set smallReport [file join $here cases signoff_report_small.json]

# A copy of the small report with one piece of text replaced
proc damagedReport {name from to} {
    set text [ember::readFile $::smallReport]
    if {[string first $from $text] < 0} {
        error "the small report has no '$from'"
    }
    set dir [scratch verdicts_$name]
    return [writeText [file join $dir report.json] [string map [list $from $to] $text]]
}

proc rounded {errors} {
    lmap entry $errors {
        lassign $entry cell corner item table ngspice error
        list $cell $corner $item $ngspice [format %.4f $error]
    }
}

test verdicts-read-1 {the small report reads with its name, verdict and checks} -body {
    set report [ember::verdicts::read $smallReport]
    list [dict get $report name] [dict get $report verdict] [dict keys [dict get $report checks]]
} -result {periphery-small OPEN {lock liberty arcs spec goals}}

test verdicts-read-2 {a missing report, one that is not JSON, and one without a verdict or checks fail} -body {
    set results {}
    lappend results [catch {ember::verdicts::read [file join [scratch verdicts_missing] report.json]} message] \
        [string match "*cannot be read, so its run did not finish" $message]
    lappend results [catch {ember::verdicts::read [damagedReport garbled {"version": "1.6c",} {"version": "1.6c"}]} message] \
        [string match "*is not JSON*" $message]
    lappend results [catch {ember::verdicts::read [damagedReport noverdict {"verdict": "OPEN",} {}]} message] \
        [string match "*has no verdict" $message]
    lappend results [catch {ember::verdicts::read [damagedReport nochecks {"checks"} {"tests"}]} message] \
        [string match "*has no checks" $message]
} -result {1 1 1 1 1 1 1 1}

test verdicts-read-3 {a verdict or a check status that signoff does not write fails} -body {
    list [catch {ember::verdicts::read [damagedReport verdict {"verdict": "OPEN"} {"verdict": "GREEN"}]} message] \
        $message [catch {ember::verdicts::read [damagedReport status {"status": "open"} {"status": "ok"}]} message] \
        [string match "check liberty of * has no status that signoff writes" $message]
} -match glob -result {1 {signoff report * gives the verdict 'GREEN'} 1 1}

test verdicts-errors-1 {each delay and slew item against a hand calculation, other kinds left out} -body {
    rounded [ember::verdicts::arcErrors [ember::verdicts::read $smallReport]]
} -result {{cella tt delay/A-Y/rise 100.0 2.0000} {cella tt slew/A-Y/rise/between 100.0 -3.0000} {cella tt delay/A-Y/fall 316.3384722634633 -1.8189} {cella tt_eol delay/A-Y/rise 49.0 2.0408} {cellb tt delay/B-Y/fall 196.0 2.0408}}

test verdicts-errors-2 {two ngspice figures: the one furthest from the table counts, in either order} -body {
    set results {}
    foreach runs {{49.0, 51.0} {51.0, 49.0} {50.5, 48.0}} {
        set report [ember::verdicts::read [damagedReport order {[49.0, 51.0]} "\[$runs\]"]]
        set entry [lsearch -inline -index 1 [ember::verdicts::arcErrors $report] tt_eol]
        lappend results [lindex $entry 4] [format %.4f [lindex $entry 5]]
    }
    set results
} -result {49.0 2.0408 49.0 2.0408 48.0 4.1667}

test verdicts-errors-3 {an item without its figures, with a word, an empty list or a zero fails} -body {
    set results {}
    foreach {name from to} {
        nofigure {"table_ps": 102.0, } {}
        word {"table_ps": 97.0} {"table_ps": "fast"}
        empty {[196.0, 196.0]} {[]}
        zero {"table_ps": 102.0, "ngspice_ps": [100.0, 100.0]} {"table_ps": 102.0, "ngspice_ps": [0.0, 100.0]}
    } {
        set report [ember::verdicts::read [damagedReport $name $from $to]]
        lappend results [catch {ember::verdicts::arcErrors $report} message] [lindex [split $message] 0]
    }
    set results
} -result {1 arcs 1 arcs 1 arcs 1 arcs}

test verdicts-worst-1 {the worst of a cell and corner is the largest magnitude, a negative one too, in both orders} -body {
    set first {{cella tt delay 102.0 100.0 2.0} {cella tt slew 97.0 100.0 -3.0} {cellb tt delay 1 1 0.5}}
    set second [list [lindex $first 1] [lindex $first 0] [lindex $first 2]]
    set third {{cella tt delay 104.0 100.0 4.0} {cella tt slew 97.0 100.0 -3.0}}
    list [lmap entry [ember::verdicts::worstByPlace $first] {lindex $entry 5}] \
        [lmap entry [ember::verdicts::worstByPlace $second] {lindex $entry 5}] \
        [lmap entry [ember::verdicts::worstByPlace $third] {lindex $entry 5}] \
        [lmap entry [ember::verdicts::worstByPlace [lreverse $third]] {lindex $entry 5}]
} -result {{-3.0 0.5} {-3.0 0.5} 4.0 4.0}

test verdicts-median-1 {kit medians by corner, plain and extracted, and a word fails} -body {
    list [ember::verdicts::kitMedians [ember::verdicts::read $smallReport]] \
        [catch {ember::verdicts::kitMedians [ember::verdicts::read [damagedReport median {"kit_median_error_tt_plain_pct": 4.5} {"kit_median_error_tt_plain_pct": "n/a"}]]} message] $message
} -result {{tt 4.5 ss 6.25} 1 {figure kit_median_error_tt_plain_pct is 'n/a'}}

test verdicts-open-1 {open items carry the pending list's reason} -body {
    ember::verdicts::openItems [ember::verdicts::read $smallReport]
} -result {{liberty ss/present {not built yet: ss}}}

test verdicts-markdown-1 {the report names the run and gives the verdict, the open items, the worst arcs and the medians} -body {
    set text [ember::verdicts::markdown [list [ember::verdicts::read $smallReport]] "the make run of 2026-12-21 at commit abc1234"]
    lmap pattern {
        {*the make run of 2026-12-21 at commit abc1234 of `make signoff-full`*}
        {*| periphery-small | OPEN | pass: lock, arcs, spec; open: liberty; n/a: goals |*}
        {*| periphery-small | cella_gap | pass | 0.25 mV (at most 10) at tt; 4 values from 0 to 0.25 |*}
        {*| periphery-small | liberty/ss/present | not built yet: ss |*}
        {*| periphery-small | cella | tt | slew/A-Y/rise/between | 97.00 | 100.00 | -3.00% |*}
        {*| periphery-small | cella | tt_eol | delay/A-Y/rise | 50.00 | 49.00 | +2.04% |*}
        {*| periphery-small | cellb | tt | delay/B-Y/fall | 200.00 | 196.00 | +2.04% |*}
        {*| periphery-small | ss | 6.25% |*}
    } {string match $pattern $text}
} -result {1 1 1 1 1 1 1 1}

test verdicts-command-1 {the command refuses a report of another configuration and no names} -body {
    set runs [scratch verdicts_runs]
    file mkdir [file join $runs other]
    file copy $smallReport [file join $runs other report.json]
    set ember [file join [file dirname $here] bin ember]
    list [catch {exec tclsh $ember verdicts -runs $runs -out [file join $runs out.md] other} message] \
        [string match "*is the report of periphery-small, not other*" $message] \
        [catch {exec tclsh $ember verdicts -runs $runs} message] [string match "*give at least one configuration*" $message] \
        [file exists [file join $runs out.md]]
} -result {1 1 1 1 0}

test verdicts-command-2 {the command writes the report of a configuration} -body {
    set runs [scratch verdicts_written]
    file mkdir [file join $runs periphery-small]
    file copy $smallReport [file join $runs periphery-small report.json]
    set ember [file join [file dirname $here] bin ember]
    exec tclsh $ember verdicts -runs $runs -out [file join $runs signoff.md] -run "a test run" periphery-small
    lindex [split [ember::readFile [file join $runs signoff.md]] \n] 0
} -result {# Sign-off of the whole product}

test verdicts-command-3 {a report older than the run's start stamp is refused, a newer one taken} -body {
    set runs [scratch verdicts_stamp]
    file mkdir [file join $runs periphery-small]
    set report [file join $runs periphery-small report.json]
    file copy $smallReport $report
    set stamp [writeText [file join $runs full.stamp] ""]
    set ember [file join [file dirname $here] bin ember]
    set results {}
    foreach {reportTime stampTime} {1000000000 1000000001 1000000001 1000000000} {
        file mtime $report $reportTime
        file mtime $stamp $stampTime
        lappend results [catch {exec tclsh $ember verdicts -runs $runs -out [file join $runs out.md] -run "a test run" \
            -since $stamp periphery-small} message] [string match "*is older than*so it is not the report of this run*" $message]
    }
    lappend results [catch {exec tclsh $ember verdicts -runs $runs -since [file join $runs none.stamp] periphery-small} message] \
        [string match "*does not exist*" $message]
} -result {1 1 0 0 1 1}

test verdicts-markdown-2 {checks that did not run are named with the verdict} -body {
    set report [ember::verdicts::read [damagedReport notrun {"not_run": []} {"not_run": ["arcs", "reference"]}]]
    string match "*| periphery-small | OPEN | pass: lock, arcs, spec; open: liberty; n/a: goals; not run: arcs, reference |*" \
        [ember::verdicts::markdown [list $report] "a test run"]
} -result 1

test verdicts-run-1 {an edit of a configuration, the pending list or a fault marks the run, which the bit-cell report does not count} -body {
    set dir [scratch verdicts_run]
    foreach file {bin/ember signoff/pending signoff/periphery-tt.toml tests/faults/a.patch} {
        file mkdir [file dirname [file join $dir $file]]
        writeText [file join $dir $file] "first\n"
    }
    exec git -c init.defaultBranch=main init -q $dir 2>@1
    exec git -C $dir add -A 2>@1
    exec git -C $dir -c user.name=tests -c user.email=tests@localhost -c commit.gpgsign=false commit -q -m first 2>@1
    set table [writeText [file join $dir report.json] "{}\n"]
    set names {}
    foreach file {signoff/pending signoff/periphery-tt.toml tests/faults/a.patch} {
        writeText [file join $dir $file] "second\n"
        lappend names [string match "*with local changes" [ember::report::runName $dir $table $ember::verdicts::sourcePaths]] \
            [string match "*with local changes" [ember::report::runName $dir $table]]
        writeText [file join $dir $file] "first\n"
    }
    set names
} -result {1 0 1 0 1 0}
