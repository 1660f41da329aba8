# Runs that end with their runner, and statuses and logs of other runs

set slowText [ember::readFile [file join $here cases deck_slow.sp]]

# the slow deck with its lower resistor and stop time changed
proc slowDeck {resistor stop} {
    return [string map [list "r2 mid 0 1k" "r2 mid 0 $resistor" "tran 1n 3000n" "tran 1n $stop"] $::slowText]
}

# Processes of a run folder: the wrapper names the folder, and ngspice runs
# in it. Processes of other users cannot be read and are passed over.
proc folderProcesses {dir} {
    set found {}
    foreach entry [glob -nocomplain -tails -directory /proc {[0-9]*}] {
        if {[catch {
            set cwd [file readlink /proc/$entry/cwd]
            set arguments [split [ember::readFile /proc/$entry/cmdline] \0]
        }]} {
            continue
        }
        if {$cwd eq $dir || $dir in $arguments} {
            lappend found $entry
        }
    }
    return $found
}

proc spiceRunning {dir} {
    foreach entry [folderProcesses $dir] {
        if {![catch {ember::readFile /proc/$entry/comm} name] && [string trim $name] eq "ngspice"} {
            return 1
        }
    }
    return 0
}

# true once the condition holds, tried every 100 ms at most tries times
proc waitFor {tries condition} {
    for {set try 1} {$try < $tries} {incr try} {
        if {[uplevel 1 [list expr $condition]]} {
            return 1
        }
        after 100
    }
    return [uplevel 1 [list expr $condition]]
}

# One call of the runner on slow decks in a child tclsh, killed by signal
# once every ngspice runs. The result is whether they all started, the
# processes of the folders left after 2 s and the rerun's results with the
# changed decks.
proc killedRuns {name command signal} {
    set top [scratch kill_$name]
    set folders {}
    foreach index [expr {$command eq "run" ? {1} : {1 2}}] {
        set dir [ember::spice::prepare [file join $top folder$index]]
        writeText [file join $dir deck.sp] [slowDeck 1k 3000n]
        lappend folders $dir
    }
    if {$command eq "run"} {
        set call [list ember::spice::run [lindex $folders 0] deck.sp]
    } else {
        set call [list ember::spice::runMany [lmap dir $folders {list $dir deck.sp}] 2]
    }
    set script [writeText [file join $top start.tcl] [join [list \
        [list lappend auto_path [file join [file dirname $::here] tcl]] {package require ember} $call] \n]]
    set child [exec [info nameofexecutable] $script >& [file join $top child.out] &]

    set started [waitFor 50 {[llength [lsearch -all [lmap dir $folders {spiceRunning $dir}] 1]] == [llength $folders]}]
    exec kill -$signal $child
    waitFor 20 {![llength [concat {*}[lmap dir $folders {folderProcesses $dir}]]]}
    set left [concat {*}[lmap dir $folders {folderProcesses $dir}]]
    # the test ends what its child left, so that a failed case does not hold the cores
    foreach entry $left {
        catch {exec kill -KILL $entry}
    }

    foreach dir $folders resistor [lrange {3k 2k} 0 [llength $folders]-1] {
        writeText [file join $dir deck.sp] [slowDeck $resistor 20n]
    }
    if {$command eq "run"} {
        set results [list [ember::spice::results [ember::spice::run [lindex $folders 0] deck.sp]]]
    } else {
        set results [lmap run [ember::spice::runMany [lmap dir $folders {list $dir deck.sp}] 2] {
            ember::spice::results [lindex $run 0]
        }]
    }
    return [list $started $left $results]
}

test kill-run-1 {run: SIGTERM to the runner ends ngspice and its wrapper, and the rerun gives the changed deck's result} -body {
    killedRuns run_term run TERM
} -result {1 {} {{middle_v 0.9}}}

test kill-run-2 {run: SIGKILL to the runner ends ngspice and its wrapper, and the rerun gives the changed deck's result} -body {
    killedRuns run_kill run KILL
} -result {1 {} {{middle_v 0.9}}}

test kill-batch-1 {runMany: SIGTERM to the runner ends both runs, and the rerun gives the changed decks' results} -body {
    killedRuns batch_term runMany TERM
} -result {1 {} {{middle_v 0.9} {middle_v 0.8}}}

test kill-batch-2 {runMany: SIGKILL to the runner ends both runs, and the rerun gives the changed decks' results} -body {
    killedRuns batch_kill runMany KILL
} -result {1 {} {{middle_v 0.9} {middle_v 0.8}}}

# Statuses and logs of other runs

test kill-status-1 {a stale status and log at the start and another run's status during the run are not taken} -body {
    set dir [ember::spice::prepare [scratch kill_stale]]
    writeText [file join $dir deck.sp] [slowDeck 3k 300n]
    writeText [file join $dir deck.status] "0 5 stale-1\n"
    writeText [file join $dir deck.log] "EMBER middle_v 9.9\nEMBER done\n"
    # written once ngspice has opened its error file, about a second before the run ends
    exec sh -c {cd "$1" && for try in $(seq 100); do [ -e deck.err ] && break; sleep 0.05; done; echo 0 5 stale-2 > deck.status} \
        sh $dir &
    set run [lindex [ember::spice::runMany [list [list $dir deck.sp]] 1] 0]
    list [ember::spice::results [lindex $run 0]] [string match stale-* [lindex [ember::readFile [file join $dir deck.status]] 2]]
} -result {{middle_v 0.9} 0}

# A stand-in for ngspice that does what fake.sh in its run folder says. Most
# cases kill the wrapper, so that the status it leaves is the one read.
proc fakeFolders {name cases} {
    set top [scratch kill_$name]
    file mkdir [file join $top bin]
    set fake [writeText [file join $top bin ngspice] "#!/bin/sh\n. ./fake.sh\n"]
    file attributes $fake -permissions 0755
    set folders {}
    foreach {case script} $cases {
        set dir [ember::spice::prepare [file join $top $case]]
        writeText [file join $dir deck.sp] $::slowText
        writeText [file join $dir fake.sh] $script
        lappend folders $dir
    }
    return $folders
}

set fakeLog {printf 'EMBER middle_v 0.6\nEMBER done\n'}

test kill-status-2 {a status of another run, without a token, garbled or missing fails and names its file, though the log is good} -setup {
    set path $::env(PATH)
    set folders [fakeFolders status [list good $fakeLog \
        other "$fakeLog\necho 0 5 other-run > deck.status\nkill -KILL \$PPID" \
        bare "$fakeLog\necho 0 5 > deck.status\nkill -KILL \$PPID" \
        garbled "$fakeLog\necho 0 five other-run > deck.status\nkill -KILL \$PPID" \
        missing "$fakeLog\nkill -KILL \$PPID"]]
    set ::env(PATH) [file join [file dirname [lindex $folders 0]] bin]:$path
} -body {
    set code [catch {ember::spice::runMany [lmap dir $folders {list $dir deck.sp}] 5} message options]
    lassign $folders good other bare garbled missing
    list $code [lindex [split $message \n] 0] \
        [regexp "\nstatus file [file join $other deck.status] belongs to another run: token other-run, not \\S+" $message] \
        [string match "*\nstatus file [file join $bare deck.status] has no run token*" $message] \
        [string match "*\nstatus file [file join $garbled deck.status] is garbled: 0 five other-run*" $message] \
        [string match "*\nstatus file [file join $missing deck.status] cannot be read*" $message] \
        [lmap outcome [lindex [dict get $options -errorcode] 2] {lindex $outcome 0}]
} -cleanup {
    set ::env(PATH) $path
} -result {1 {4 of 5 runs failed:} 1 1 1 1 {0 1 1 1 1}}

test kill-status-3 {an arc whose status is another run's fails before its first point, though its log names a later one} -setup {
    set path $::env(PATH)
    set top [scratch kill_arc]
    file mkdir [file join $top bin]
    file attributes [writeText [file join $top bin ngspice] "#!/bin/sh\n. ./fake.sh\n"] -permissions 0755
    set runDir [file join $top arc A-Y [ember::char::stateLabel {}]]
    file mkdir $runDir
    writeText [file join $runDir fake.sh] "printf 'POINT 2 2\\nEMBER delay_first_2_2 \\nEMBER done\\n'\necho 0 5 other-run > arc.status\nkill -KILL \$PPID"
    set ::env(PATH) [file join $top bin]:$path
} -body {
    set info [dict create name nldm_switch_inverter area 1 inputs A outputs Y functions {Y !A} \
        max_capacitance {Y 0.1} ports {Y A VDD VSS} netlist [file join $here cases nldm_cells.sp]]
    set arc [dict create pin A output Y sense negative_unate states [list [dict create side {} sense negative_unate]]]
    ember::char::measureArc [file join $top arc] $info $arc {slews_ns {0.01 0.1} loads_pf {0.01 0.02}} tt
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result "cell nldm_switch_inverter, arc A to Y, side inputs none: before the first point\n1 of 1 runs failed:\nstatus file */arc.status belongs to another run: token other-run, not *"
