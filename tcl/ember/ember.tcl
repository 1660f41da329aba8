package require Tcl 8.6
package provide ember 0.1
package require math::statistics

namespace eval ::ember {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# A finite number. Tcl takes nan and inf as doubles, and 1e400 too, which
# it then reads as Inf.
proc ::ember::isNumber {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

# Text files are UTF-8 whatever the locale, which CI leaves unset
proc ::ember::readFile {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# A file is written under a temporary name and renamed when complete, so a
# run that stops half way never leaves a part of a table under the real name.
proc ::ember::writeFile {path text} {
    # file rename would move the file into a folder of that name
    if {[file isdirectory $path]} {
        error "cannot write $path, which is a folder"
    }
    set partial $path.partial[pid]
    set channel [open $partial w]
    try {
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
    } on error {message options} {
        catch {close $channel}
        file delete -force $partial
        return -options $options $message
    }
    file rename -force $partial $path
    return $path
}

# Millivolts of a figure in volts, as a number without the unit
proc ::ember::mv {volts {format %.2f}} {
    return [format $format [expr {$volts * 1000.0}]]
}

# Relative change from fresh to aged, in percent
proc ::ember::changePercent {fresh aged} {
    foreach value [list $fresh $aged] {
        if {![isNumber $value]} {
            error "figure '$value' is not a number"
        }
    }
    if {$fresh <= 0} {
        error "a fresh figure of [mv $fresh %.6g] mV is not positive, so it has no relative change"
    }
    return [expr {($aged - $fresh) / $fresh * 100.0}]
}

# Options of one command, each {name required default}. Every error names
# the command and the offending argument.
proc ::ember::parseOptions {command arguments spec} {
    set values {}
    set names {}
    foreach option $spec {
        lassign $option name required default
        lappend names -$name
        if {!$required} {
            dict set values $name $default
        }
    }
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] ne "-"} {
            error "$command: unexpected argument $word"
        }
        if {$word ni $names} {
            error "$command: unknown option $word (the options are [join $names {, }])"
        }
        if {$word in $given} {
            error "$command: option $word is given twice"
        }
        # A value may start with a minus (-sample -1), but not be an option name.
        if {![llength $arguments]} {
            error "$command: option $word needs a value, and none was given"
        }
        if {[lindex $arguments 0] in $names} {
            error "$command: option $word needs a value, but [lindex $arguments 0] follows it"
        }
        set arguments [lassign $arguments value]
        lappend given $word
        dict set values [string range $word 1 end] $value
    }
    foreach option $spec {
        lassign $option name required
        if {$required && ![dict exists $values $name]} {
            error "$command: option -$name is missing"
        }
    }
    return $values
}

# A limit given on a command line, in mV
proc ::ember::checkLimit {command limit} {
    if {![isNumber $limit] || $limit <= 0} {
        error "$command: limit $limit mV is not a positive number"
    }
    return $limit
}

foreach part {kit spice netlist verdicts ageing/dutytable ageing/profile ageing/occupancy ageing/shifts stats bitcell/plot bitcell/snm bitcell/bitcell pending bitcell/tables bitcell/report checks/reference checks/playback checks/delvto checks/energy char/ratios char/interp char/grid char/cells char/arcs char/nldm char/liberty char/mapping} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
