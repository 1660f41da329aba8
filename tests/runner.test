# The test runner's listed misses, tried in a sandbox with its own tests and pending list

proc sandbox {name tests pending} {
    set dir [scratch runner_$name]
    file mkdir $dir/tests $dir/signoff
    file copy [file join $::here all.tcl] $dir/tests/all.tcl
    file copy [file join $::here collect.tcl] $dir/tests/collect.tcl
    file link -symbolic $dir/tcl [file normalize [file join $::here .. tcl]]
    writeText $dir/tests/sample.test $tests
    writeText $dir/signoff/pending $pending
    set status [catch {exec tclsh $dir/tests/all.tcl 2>@1} output]
    set ::sandboxOutput $output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list {*}[lrange $lines end-1 end] $status]
}

set wrong {test sample-1 {a wrong sum} -body {expr {1 + 1}} -result 3}
set right {test sample-2 {a right sum} -body {expr {1 + 1}} -result 2}

test runner-miss-1 {a listed miss that fails by its result does not fail the run} -body {
    sandbox failed "$wrong\n$right\n" "miss:sample-1   off by one\n"
} -result {{listed misses that failed, as signoff/pending allows: sample-1} {1 passed, 0 failed} 0}

test runner-miss-2 {a listed miss that passes fails the run} -body {
    sandbox passed "$right\n" "miss:sample-2   no longer off\n"
} -result {{listed miss sample-2 passed, so its miss: row must go} {0 passed, 1 failed} 1}

test runner-miss-3 {a listed miss that stops with an error fails the run} -body {
    sandbox crashed "test sample-3 {a crash} -body {error broken} -result 3\n" "miss:sample-3   off\n"
} -result {{listed miss sample-3 stopped with an error: broken} {0 passed, 1 failed} 1}

test runner-miss-4 {a miss row that names no test fails a full run} -body {
    sandbox stale "$right\n" "miss:sample-9   gone\n"
} -result {{miss: row sample-9 names no test} {1 passed, 1 failed} 1}

test runner-miss-5 {a test name given twice fails the run} -body {
    sandbox twice "$right\n$right\n" "unbuilt:static_profile   next release\n"
} -result {{test sample-2 is defined twice} {2 passed, 1 failed} 1}

test runner-miss-6 {an unlisted failing test fails the run} -body {
    lrange [sandbox unlisted "$wrong\n" "unbuilt:static_profile   next release\n"] end-1 end
} -result {{0 passed, 1 failed} 1}

test runner-miss-7 {a listed miss is printed as one, never as FAILED} -body {
    sandbox printed "$wrong\n$right\n" "miss:sample-1   off by one\n"
    set lines [lsearch -all -inline -glob [split $::sandboxOutput \n] ====*]
    list $lines [string match *FAILED* $::sandboxOutput]
} -result {{{==== sample-1 a wrong sum: listed miss, allowed by signoff/pending} {==== sample-1: listed miss, allowed by signoff/pending}} 0}

test runner-miss-8 {a listed miss that stops with an error is still printed as FAILED} -body {
    sandbox crashed_printed "test sample-3 {a crash} -body {error broken} -result 3\n" "miss:sample-3   off\n"
    lsearch -all -inline -glob [split $::sandboxOutput \n] ====*
} -result {{==== sample-3 a crash FAILED} {==== sample-3 FAILED}}

test runner-miss-9 {tests that set the runner's own names at the global level leave it working} -body {
    set clobber "set names {}; set problems {}; set misses {}; set missed {}; set files {}; set file x"
    sandbox clobber "$clobber\ntest sample-4 {a clobber} -body {$clobber; expr {1 + 1}} -result 3\n$right\n" \
        "miss:sample-4   off\n"
} -result {{listed misses that failed, as signoff/pending allows: sample-4} {1 passed, 0 failed} 0}

set another {test sample-5 {another right sum} -body {expr {2 + 2}} -result 4}

# Test files run side by side: each records its counts, then one
# collection prints the summary. Files are given as name -> text, and a
# file named in skipRecord runs without leaving a record.
proc sandboxCollect {name files pending {skipRecord {}}} {
    set dir [scratch runner_collect_$name]
    file mkdir $dir/tests $dir/signoff $dir/results
    file copy [file join $::here all.tcl] $dir/tests/all.tcl
    file copy [file join $::here collect.tcl] $dir/tests/collect.tcl
    file link -symbolic $dir/tcl [file normalize [file join $::here .. tcl]]
    writeText $dir/signoff/pending $pending
    dict for {file text} $files {
        writeText $dir/tests/$file.test $text
    }
    dict for {file text} $files {
        set record [expr {$file in $skipRecord ? "$dir/elsewhere.record" : "$dir/results/$file.record"}]
        catch {exec tclsh $dir/tests/all.tcl -record $record $file.test > $dir/results/$file.out 2>@1}
    }
    set status [catch {exec tclsh $dir/tests/all.tcl -collect $dir/results \
        {*}[lmap file [dict keys $files] {string cat $file .test}] 2>@1} output]
    set ::sandboxOutput $output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list {*}[lrange $lines end-1 end] $status]
}

test runner-collect-1 {counts of files run apart are added, and the summary is the last line} -body {
    set result [sandboxCollect added [dict create first "$another\n" second "$wrong\n$right\n"] \
        "unbuilt:static_profile   next release\n"]
    list [lrange $result end-1 end] [regexp -all -line {^\d+ passed, \d+ failed$} $::sandboxOutput] \
        [regexp -all -line {^== (first|second)\.test: } $::sandboxOutput]
} -result {{{2 passed, 1 failed} 1} 1 2}

test runner-collect-2 {a file that left no record fails the collection} -body {
    sandboxCollect unrecorded [dict create first "$right\n" second "$another\n"] \
        "unbuilt:static_profile   next release\n" second
} -result {{second.test left no record, so it did not run to its end} {1 passed, 1 failed} 1}

test runner-collect-3 {a test name in two files fails the collection} -body {
    sandboxCollect twice [dict create first "$right\n" second "$right\n"] "unbuilt:static_profile   next release\n"
} -result {{test sample-2 is defined in first.test and in second.test} {2 passed, 1 failed} 1}

test runner-collect-4 {a listed miss in one file passes the collection, and a miss row that names no test fails it} -body {
    list [sandboxCollect listed [dict create first "$right\n" second "$wrong\n"] "miss:sample-1   off by one\n"] \
        [sandboxCollect stale [dict create first "$right\n" second "$wrong\n"] \
            "miss:sample-1   off by one\nmiss:sample-9   gone\n"]
} -result {{{listed misses that failed, as signoff/pending allows: sample-1} {1 passed, 0 failed} 0} {{miss: row sample-9 names no test} {1 passed, 1 failed} 1}}

test runner-collect-5 {a garbled record, one with a count that is not a number, and an unknown option fail} -body {
    set dir [scratch runner_collect_garbled]
    file mkdir $dir/tests $dir/signoff $dir/results
    file copy [file join $::here all.tcl] $dir/tests/all.tcl
    file copy [file join $::here collect.tcl] $dir/tests/collect.tcl
    file link -symbolic $dir/tcl [file normalize [file join $::here .. tcl]]
    writeText $dir/signoff/pending "unbuilt:static_profile   next release\n"
    writeText $dir/tests/first.test "$right\n"
    writeText $dir/tests/second.test "$another\n"
    writeText $dir/results/first.record "files first.test passed \{1 failed 0\n"
    writeText $dir/results/second.record "files second.test passed one failed 0 names {} missed {} seconds 0.1\n"
    catch {exec tclsh $dir/tests/all.tcl -collect $dir/results first.test second.test 2>@1} output
    set lines [lrange [split [string trim $output] \n] end-3 end-1]
    catch {exec tclsh $dir/tests/all.tcl -parallel 2 2>@1} option
    list $lines [lindex [split $option \n] 0]
} -result {{{first.test left a record that is not a list of names and values} {second.test left a record whose passed count is 'one'} {0 passed, 2 failed}} {usage: tclsh tests/all.tcl ?-record PATH | -collect DIR? ?FILE.test ...?}}
