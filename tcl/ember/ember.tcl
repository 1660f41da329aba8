package require Tcl 8.6
package provide ember 0.1

namespace eval ::ember {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# A finite number; Tcl takes nan and inf as doubles
proc ::ember::isNumber {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc ::ember::readFile {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::ember::writeFile {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    return $path
}

foreach part {kit spice netlist snm bitcell pending} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
