# The test runner's listed misses, tried in a sandbox with its own tests and pending list

proc sandbox {name tests pending} {
    set dir [scratch runner_$name]
    file mkdir $dir/tests $dir/signoff
    file copy [file join $::here all.tcl] $dir/tests/all.tcl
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
