# Deck filling, ngspice runs and result reading

namespace eval ::ember::spice {
    # log lines that void a run; a failed gmin stepping is not among them,
    # because ngspice goes on to source stepping and reports that too
    variable failures {
        {^\s*error}
        {\merror:}
        {source stepping failed}
        {measure.*failed}
        {analysis failed}
        {solution failed}
        {iteration limit reached}
        {singular matrix}
        {timestep too small}
        {no such vector}
        {could not find}
        {unknown subckt}
        {redefinition of}
        {unable to find definition}
        {cannot open}
        {not found}
    }

    # The shell around one ngspice run. setsid makes the run a process group
    # of its own, and the shell's stdin is a pipe that only the runner holds.
    # When the runner dies by any signal that pipe ends and the watcher kills
    # the group, because Tcl cannot catch the signal itself.
    variable wrapper {
        cd "$1" || exit 1
        started=$(date +%s%N)

        # A background job reads /dev/null unless told otherwise, so the
        # watcher gets the pipe through fd 3. ngspice's stderr goes to its
        # own file, because its notes would otherwise break into the
        # buffered result lines on stdout.
        exec 3<&0
        ngspice -b "$2" > "$3.log" 2> "$3.err" < /dev/null 3<&- &
        spice=$!
        { read -r line <&3; kill -KILL 0; } > /dev/null 2>&1 &
        watcher=$!
        exec 3<&-

        wait $spice
        code=$?
        kill -KILL $watcher 2> /dev/null
        wait $watcher 2> /dev/null

        # status last, under the run's token
        if [ -n "$4" ]; then
            echo $code $(( ($(date +%s%N) - started) / 1000000 )) "$4" > "$3.status.$4"
            mv "$3.status.$4" "$3.status"
        fi
        exit $code
    }
    variable launched 0
}

proc ::ember::spice::fill {template values} {
    set text [string map $values $template]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "deck template left $placeholder unfilled"
    }
    return $text
}

proc ::ember::spice::deckTemplate {name} {
    set path [file join $::ember::root decks $name]
    if {![file readable $path]} {
        error "no deck template $name in decks/"
    }
    return [::ember::readFile $path]
}

# run folder with the kit's .spiceinit
proc ::ember::spice::prepare {dir} {
    file mkdir $dir
    set text [::ember::readFile [::ember::kit::spiceinit]]
    append text "\n* one thread a run\nset num_threads=1\n"
    ::ember::writeFile [file join $dir .spiceinit] $text
    return $dir
}

proc ::ember::spice::run {dir deck} {
    set dir [ready $dir]
    set channel [launch $dir $deck ""]
    try {
        read $channel
    } on error {message options} {
        catch {close $channel}
        return -options $options $message
    }
    set status [catch {close $channel} message]
    return [check $dir $deck $status $message]
}

# run folder checked before ngspice starts
proc ::ember::spice::ready {dir} {
    ::ember::kit::environment
    set dir [file normalize $dir]
    if {![file exists [file join $dir .spiceinit]]} {
        error "run folder $dir has no .spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {[auto_execok setsid] eq ""} {
        error "setsid is not installed"
    }
    return $dir
}

# One deck started in a process group of its own, as a channel that reaches
# end of file when the run is over. The old log, errors and status are
# removed first, so that an earlier run that is still going writes to
# unlinked files and never into this run's.
proc ::ember::spice::launch {dir deck token} {
    variable wrapper
    set base [file rootname $deck]
    foreach extension {log err status} {
        file delete -force [file join $dir $base.$extension]
    }
    return [open |[list setsid sh -c $wrapper sh $dir $deck $base $token] r+]
}

proc ::ember::spice::newToken {} {
    variable launched
    return [pid]-[clock microseconds]-[incr launched]
}

# Several decks at once, at most jobs running, each {dir deck}. Each run's
# shell writes its exit status, milliseconds and token last. The results
# come back in the order given as {log seconds}, and every failed run is
# named. A failure carries {EMBER RUNS outcomes} as its error code, one
# {failed log} a run, with the log only where the status is the run's own.
proc ::ember::spice::runMany {runs jobs {poll 100}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "the job count must be a whole number from 1, not '$jobs'"
    }
    set waiting {}
    set tokens {}
    foreach run $runs {
        lassign $run dir deck
        lappend waiting [list [ready $dir] $deck]
        lappend tokens [newToken]
    }

    set next 0
    set running {}
    try {
        while {$next < [llength $waiting] || [dict size $running]} {
            while {[dict size $running] < $jobs && $next < [llength $waiting]} {
                lassign [lindex $waiting $next] dir deck
                set channel [launch $dir $deck [lindex $tokens $next]]
                chan configure $channel -blocking 0
                dict set running $next $channel
                incr next
            }
            after $poll
            dict for {index channel} $running {
                read $channel
                if {[eof $channel]} {
                    chan configure $channel -blocking 1
                    catch {close $channel}
                    dict unset running $index
                }
            }
        }
    } finally {
        # closing the pipe ends a run that is still going
        dict for {index channel} $running {
            catch {close $channel}
        }
    }

    set logs {}
    set failed {}
    set outcomes {}
    foreach run $waiting token $tokens {
        lassign $run dir deck
        set base [file rootname $deck]
        if {[catch {readStatus [file join $dir $base.status] $token} status]} {
            lappend failed $status
            lappend outcomes [list 1 ""]
            continue
        }
        lassign $status code seconds
        if {[catch {check $dir $deck [expr {$code != 0}] "exit status $code"} text]} {
            set path [file join $dir $base.log]
            lappend failed $text
            lappend outcomes [list 1 [expr {[file exists $path] ? [::ember::readFile $path] : ""}]]
        } else {
            lappend logs [list $text $seconds]
            lappend outcomes [list 0 $text]
        }
    }
    if {[llength $failed]} {
        error "[llength $failed] of [llength $runs] runs failed:\n[join $failed \n]" "" [list EMBER RUNS $outcomes]
    }
    return $logs
}

# Exit code and seconds of a finished run. A status without the run's own
# token was written by another run, maybe an orphan in the same folder.
proc ::ember::spice::readStatus {path token} {
    if {![file readable $path]} {
        error "status file $path cannot be read"
    }
    set words [regexp -all -inline {\S+} [::ember::readFile $path]]
    lassign $words code milliseconds owner
    if {![string is integer -strict $code] || ![string is integer -strict $milliseconds]} {
        error "status file $path is garbled: [join $words]"
    }
    if {[llength $words] == 2} {
        error "status file $path has no run token"
    }
    if {[llength $words] != 3} {
        error "status file $path is garbled: [join $words]"
    }
    if {$owner ne $token} {
        error "status file $path belongs to another run: token $owner, not $token"
    }
    return [list $code [expr {$milliseconds / 1000.0}]]
}

# The log of a finished run, or an error naming what voids it
proc ::ember::spice::check {dir deck status message} {
    variable failures
    set log [file join $dir [file rootname $deck].log]
    set errors [file join $dir [file rootname $deck].err]
    set text [expr {[file exists $log] ? [::ember::readFile $log] : ""}]
    set errorText [expr {[file exists $errors] ? [::ember::readFile $errors] : ""}]
    if {$status} {
        error "ngspice failed on [file join $dir $deck]: $message\n[tail $text\n$errorText]"
    }
    foreach line [split $text\n$errorText \n] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported a failure in [file join $dir $deck]: [string trim $line]"
            }
        }
    }
    if {![regexp -line {^EMBER done} $text]} {
        error "ngspice did not finish [file join $dir $deck]\n[tail $text\n$errorText]"
    }
    return $text
}

proc ::ember::spice::tail {text} {
    return [join [lrange [split [string trim $text] \n] end-9 end] \n]
}

# every "EMBER name value" line a deck echoes
proc ::ember::spice::results {text} {
    set results {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "EMBER *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 1] eq "done"} {
            continue
        }
        if {[llength $words] != 3 || ![::ember::isNumber [lindex $words 2]]} {
            error "unparsed result line: $line"
        }
        lassign $words - name value
        if {[dict exists $results $name]} {
            error "result $name is reported twice"
        }
        dict set results $name $value
    }
    return $results
}

proc ::ember::spice::value {results name} {
    if {![dict exists $results $name]} {
        error "the deck reported no $name"
    }
    return [dict get $results $name]
}
