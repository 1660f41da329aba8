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
    variable failures
    ::ember::kit::environment
    set dir [file normalize $dir]
    if {![file exists [file join $dir .spiceinit]]} {
        error "run folder $dir has no .spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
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
