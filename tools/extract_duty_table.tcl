#!/usr/bin/env tclsh
# Writes data/duty_table.tsv from Table 2 (Section 4.2) of Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tools/extract_duty_table.tcl ?FIXTURE? ?OUTPUT?"
set defaultFixture [file join $root tests fixtures aging-degradation-impact-on-the-stability-of-6t-sram-bit-cell.md]
set defaultOutput [file join $root data duty_table.tsv]

# stress percentages of the table's rows
set duties {50 60 70 80 90 100}
set captionPattern {^Table\s*(\d+)\.\s*BTI Impact on Threshold Voltage for various\s*input duty cycles\s*$}

proc readText {path} {
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        return [read $channel]
    } finally {
        close $channel
    }
}

# Fields of a tab-separated line without its empty trailing ones
proc fields {line} {
    set fields [split $line \t]
    while {[llength $fields] && [string trim [lindex $fields end]] eq ""} {
        set fields [lrange $fields 0 end-1]
    }
    return $fields
}

proc extract {fixture} {
    global duties captionPattern
    if {![file isfile $fixture] || ![file readable $fixture]} {
        error "fixture $fixture cannot be read"
    }
    set lines [split [readText $fixture] \n]

    # title, caption and the section that holds it
    set title ""
    set section ""
    set captions {}
    set number 0
    foreach line $lines {
        incr number
        if {$title eq "" && [regexp {^#\s+(\S.*?)\s*$} $line -> heading]} {
            set title $heading
        }
        if {![llength $captions] && [regexp {^#+\s+(\S+)} $line -> label]} {
            set section [expr {[regexp {^\d+(\.\d+)*$} $label] ? $label : ""}]
        }
        if {[regexp -nocase $captionPattern $line -> table]} {
            lappend captions $number $table
        }
    }
    if {$title eq ""} {
        error "$fixture has no title heading"
    }
    if {![llength $captions]} {
        error "$fixture has no caption 'Table 2. BTI Impact on Threshold Voltage for various input duty cycles'"
    }
    if {[llength $captions] > 2} {
        error "$fixture has the caption of the duty-cycle table on lines [join [dict keys $captions] {, }]"
    }
    lassign $captions captionLine table
    if {$section eq ""} {
        error "the caption on line $captionLine of $fixture is not under a numbered section heading"
    }

    # the block after the caption: header lines, then one row per duty
    set number $captionLine
    while {$number < [llength $lines] && [string trim [lindex $lines $number]] eq ""} {
        incr number
    }
    set header ""
    set rows {}
    for {} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        set lineNumber [expr {$number + 1}]
        if {[string trim $line] eq ""} {
            break
        }
        set row [fields $line]
        if {![llength $rows] && ![regexp {^\s*\d} [lindex $row 0]]} {
            append header $line \n
            continue
        }
        if {[llength $row] != 4} {
            error "line $lineNumber of $fixture is not a row of duty, NMOS shift, duty and PMOS shift: $line"
        }
        lassign $row nmosDuty nmosShift pmosDuty pmosShift
        foreach duty [list $nmosDuty $pmosDuty] {
            if {![regexp {^(\d+):(\d+)$} $duty -> stress rest] || $stress + $rest != 100} {
                error "line $lineNumber of $fixture has duty '$duty', which is not a stress:rest pair adding to 100: $line"
            }
        }
        if {$nmosDuty ne $pmosDuty} {
            error "line $lineNumber of $fixture gives duty $nmosDuty for the NMOS and $pmosDuty for the PMOS: $line"
        }
        foreach shift [list $nmosShift $pmosShift] {
            if {![regexp {^\d+(\.\d+)?$} $shift]} {
                error "line $lineNumber of $fixture has shift '$shift', which is not a number: $line"
            }
        }
        set percent [lindex [split $nmosDuty :] 0]
        if {$percent ni $duties} {
            error "line $lineNumber of $fixture has duty $nmosDuty, which the table does not print"
        }
        if {[dict exists $rows $percent]} {
            error "line $lineNumber of $fixture repeats duty $nmosDuty"
        }
        dict set rows $percent [list $nmosShift $pmosShift]
    }

    # the header must put the NMOS column first and give both shifts in mV
    set nmosAt [string first NMOS $header]
    set pmosAt [string first PMOS $header]
    if {$nmosAt < 0 || $pmosAt < 0 || $nmosAt > $pmosAt} {
        error "the header of the table on line $captionLine of $fixture does not name the NMOS column before the PMOS column"
    }
    if {[regexp -all {\(mV\)} $header] != 2} {
        error "the header of the table on line $captionLine of $fixture does not give both shifts in mV"
    }
    foreach percent $duties {
        if {![dict exists $rows $percent]} {
            error "the table on line $captionLine of $fixture has no row for duty $percent:[expr {100 - $percent}]"
        }
    }

    set lines [list "# generated by tools/extract_duty_table.tcl from $title, Section $section, Table $table"]
    lappend lines [join {duty_percent nmos_shift_mv pmos_shift_mv} \t]
    foreach percent $duties {
        lappend lines [join [list $percent {*}[dict get $rows $percent]] \t]
    }
    return [join $lines \n]\n
}

if {[llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
lassign $argv fixture output
if {$fixture eq ""} {
    set fixture $defaultFixture
}
if {$output eq ""} {
    set output $defaultOutput
}
if {[catch {extract $fixture} text]} {
    puts stderr "extract_duty_table: $text"
    exit 1
}
file mkdir [file dirname $output]
set channel [open $output w]
fconfigure $channel -encoding utf-8 -translation lf
puts -nonewline $channel $text
close $channel
puts "wrote $output"
