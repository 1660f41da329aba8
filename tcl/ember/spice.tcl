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
    # stderr goes to its own file, because its notes would otherwise break
    # into the buffered result lines on stdout
    set log [file join $dir [file rootname $deck].log]
    set errors [file join $dir [file rootname $deck].err]
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b $deck >$log 2>$errors} message]
    } finally {
        cd $here
    }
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
    return $dir
}

# Several decks at once, at most jobs running, each {dir deck}. Each run's
# shell writes its exit status and milliseconds last, so a status file marks
# a finished run. The results come back in the order given as {log seconds},
# and every failed run is named.
proc ::ember::spice::runMany {runs jobs {poll 100}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "the job count must be a whole number from 1, not '$jobs'"
    }
    set waiting {}
    foreach run $runs {
        lassign $run dir deck
        set dir [ready $dir]
        file delete -force [file join $dir [file rootname $deck].status]
        lappend waiting [list $dir $deck]
    }
    set running {}
    set finished {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting run]
            lassign $run dir deck
            set base [file rootname $deck]
            exec sh -c {cd "$1" && { started=$(date +%s%N); ngspice -b "$2" > "$3.log" 2> "$3.err"; \
                echo $? $(( ($(date +%s%N) - started) / 1000000 )) > "$3.status.partial"; \
                mv "$3.status.partial" "$3.status"; }} sh $dir $deck $base &
            lappend running $run
        }
        after $poll
        set still {}
        foreach run $running {
            lassign $run dir deck
            if {[file exists [file join $dir [file rootname $deck].status]]} {
                lappend finished $run
            } else {
                lappend still $run
            }
        }
        set running $still
    }

    set logs {}
    set failed {}
    foreach run $runs {
        lassign $run dir deck
        set dir [file normalize $dir]
        if {[catch {readStatus [file join $dir [file rootname $deck].status]} status]} {
            lappend failed $status
            lappend logs {}
            continue
        }
        lassign $status code seconds
        if {[catch {check $dir $deck [expr {$code != 0}] "exit status $code"} text]} {
            lappend failed $text
            lappend logs {}
        } else {
            lappend logs [list $text $seconds]
        }
    }
    if {[llength $failed]} {
        error "[llength $failed] of [llength $runs] runs failed:\n[join $failed \n]"
    }
    return $logs
}

# exit code and seconds of a finished run
proc ::ember::spice::readStatus {path} {
    if {![file readable $path]} {
        error "status file $path cannot be read"
    }
    set words [regexp -all -inline {\S+} [::ember::readFile $path]]
    lassign $words code milliseconds
    if {[llength $words] != 2 || ![string is integer -strict $code] || ![string is integer -strict $milliseconds]} {
        error "status file $path is garbled: [join $words]"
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
