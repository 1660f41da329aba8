# Runs tests/*.test and ends with "N passed, N failed"
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ember

configure -verbose {error} -testdir $here

# A fresh folder under build/tests for one test's files
proc scratch {name} {
    set dir [file join [file dirname $::here] build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc writeText {path text} {
    return [ember::writeFile $path $text]
}

proc ::tcltest::cleanupTestsHook {} {}

# The runner keeps its own state in a namespace, because the test files
# run at the global level and may set any global name.
namespace eval ::runner {
    variable misses [ember::pending::misses [ember::pending::read \
        [file join [file dirname $::here] signoff pending]]]
    variable missed {}
    variable problems {}
    variable names {}
    variable missErrors {}
}
# A test listed as a miss: row in signoff/pending may fail without failing
# the run, but only by its result. A listed miss that passes or stops with
# an error is a failure, as is a test name given twice, because a miss row
# would then cover more than one case.
rename ::test {}
proc ::test {name args} {
    if {$name in $::runner::names} {
        lappend ::runner::problems "test $name is defined twice"
    }
    lappend ::runner::names $name
    set listed [expr {$name in $::runner::misses}]
    if {$listed} {
        set index [lsearch -exact $args -body]
        if {$index < 0} {
            lappend ::runner::problems "listed miss $name has no -body"
        } else {
            lset args $index+1 [list ::missBody $name [lindex $args $index+1]]
        }
    }
    set before $::tcltest::numTests(Failed)
    if {!$listed} {
        uplevel 1 [list ::tcltest::test $name {*}$args]
        return
    }

    # tcltest's report of a listed miss is held back, so that it can be
    # printed as a listed miss rather than as FAILED
    set channel [::tcltest::outputChannel]
    close [file tempfile heldPath]
    ::tcltest::outputChannel $heldPath
    try {
        uplevel 1 [list ::tcltest::test $name {*}$args]
    } finally {
        ::tcltest::outputChannel $channel
        set report [ember::readFile $heldPath]
        file delete $heldPath
    }
    set failedByResult [expr {$::tcltest::numTests(Failed) > $before && ![dict exists $::runner::missErrors $name]}]
    if {$failedByResult} {
        set report [regsub -all -line {^(==== \S+.*) FAILED$} $report \
            {\1: listed miss, allowed by signoff/pending}]
    }
    puts -nonewline $channel $report
    if {[dict exists $::runner::missErrors $name]} {
        if {$::tcltest::numTests(Failed) > $before} {
            incr ::tcltest::numTests(Failed) -1
        }
        lappend ::runner::problems "listed miss $name stopped with an error: [dict get $::runner::missErrors $name]"
    } elseif {$::tcltest::numTests(Failed) > $before} {
        incr ::tcltest::numTests(Failed) -1
        lappend ::runner::missed $name
    } else {
        incr ::tcltest::numTests(Passed) -1
        lappend ::runner::problems "listed miss $name passed, so its miss: row must go"
    }
}

proc ::missBody {name body} {
    set code [catch {uplevel 1 $body} result options]
    if {$code == 1} {
        dict set ::runner::missErrors $name $result
    }
    return -options $options $result
}

# Options: -record PATH keeps one run's counts and names for -collect DIR,
# which joins the records of test files that ran side by side.
namespace eval ::runner {
    variable record ""
    variable collect ""
    while {[string index [lindex $::argv 0] 0] eq "-"} {
        set ::argv [lassign $::argv option value]
        if {$option ni {-record -collect} || $value eq ""} {
            puts "usage: tclsh tests/all.tcl ?-record PATH | -collect DIR? ?FILE.test ...?"
            puts "0 passed, 1 failed"
            exit 1
        }
        set [string range $option 1 end] $value
    }
}

if {$::runner::collect ne ""} {
    source [file join $here collect.tcl]
    exit [::runner::collectRecords $::runner::collect $::argv]
}

namespace eval ::runner {
    variable files [lsort [glob -directory $::here *.test]]
    variable started [clock milliseconds]
    if {[llength $::argv]} {
        set chosen {}
        foreach file $files {
            foreach pattern $::argv {
                if {[string match $pattern [file tail $file]]} {
                    lappend chosen $file
                }
            }
        }
        set files $chosen
    }
    if {![llength $files]} {
        puts "no test file matched"
        puts "0 passed, 1 failed"
        exit 1
    }
    variable crashed 0
}

foreach ::runner::file $::runner::files {
    if {[catch {source $::runner::file} ::runner::message]} {
        puts "[file tail $::runner::file] did not run to its end: $::runner::message"
        incr ::runner::crashed
    }
}

namespace eval ::runner {
    set passed $::tcltest::numTests(Passed)
    set failed [expr {$::tcltest::numTests(Failed) + $crashed}]
    if {[llength $missed]} {
        puts "listed misses that failed, as signoff/pending allows: [join $missed {, }]"
    }
    if {![llength $::argv] && $record eq ""} {
        foreach name $misses {
            if {$name ni $names} {
                lappend problems "miss: row $name names no test"
            }
        }
    }
    foreach problem $problems {
        puts $problem
    }
    incr failed [llength $problems]
    set skipped $::tcltest::numTests(Skipped)
    if {$skipped} {
        puts "skipped tests are not allowed: [array get ::tcltest::skippedBecause]"
        incr failed $skipped
    }
    if {$record ne ""} {
        ember::writeFile $record [list files [lmap file $files {file tail $file}] \
            passed $passed failed $failed names $names missed $missed \
            seconds [expr {([clock milliseconds] - $started) / 1000.0}]]\n
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}
