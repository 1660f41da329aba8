package require Tcl 8.6
package provide ember 0.1

namespace eval ::ember {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# A finite number; Tcl takes nan and inf as doubles
proc ::ember::isNumber {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

foreach part {kit spice netlist snm bitcell pending} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
