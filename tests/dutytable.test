# Duty table: the source copies, the extractor, the strict reader and the interpolation

set committedFixture [file join [file dirname $here] tests fixtures \
    aging-degradation-impact-on-the-stability-of-6t-sram-bit-cell.md]
set committedTable [file join [file dirname $here] data duty_table.tsv]

proc readBytes {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc writeBytes {path bytes} {
    set channel [open $path wb]
    try {
        puts -nonewline $channel $bytes
    } finally {
        close $channel
    }
    return $path
}

# Exit code and output of a script in tools/, stderr included
proc runTool {name args} {
    set tool [file join [file dirname $::here] tools $name]
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$name did not run: $output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# A copy of some text with one change, so a test cannot pass on an unchanged input
proc changed {text map} {
    set result [string map $map $text]
    if {$result eq $text} {
        error "the change left the text as it was"
    }
    return $result
}

proc brokenFixture {name map} {
    set path [file join [scratch dutytable_$name] fixture.md]
    return [writeBytes $path [changed [readBytes $::committedFixture] $map]]
}

proc brokenTable {name map} {
    set path [file join [scratch dutytable_$name] duty_table.tsv]
    return [writeBytes $path [changed [readBytes $::committedTable] $map]]
}

# Error of reading a table, with its path shown as TABLE
proc refusal {path} {
    if {![catch {ember::dutytable::read $path} message]} {
        return "read without an error"
    }
    return [string map [list $path TABLE] $message]
}

# Shifts of a list of duties for one polarity, in millivolts
proc shiftsMv {table polarity duties} {
    set shifts {}
    foreach duty $duties {
        lappend shifts [expr {[ember::dutytable::shift $table $polarity $duty xtest] * 1000}]
    }
    return $shifts
}

# Lists of numbers that agree within 1e-6
proc nearMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![ember::isNumber $got] || abs($want - $got) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch near nearMatch

# copy tool

test dutytable-copy-1 {a made-up source folder is copied under a name from its title} -body {
    set out [scratch dutytable_copy]
    lassign [runTool copy_sources.tcl [file join $here cases duty_seeds] $out] code output
    list $code [lsort [glob -tails -directory $out *]]
} -result {0 a-tiny-note-on-8t-sram-read-ports.md}

test dutytable-copy-2 {the copy names its maker, title and authors, and keeps every byte} -body {
    set out [scratch dutytable_copy]
    runTool copy_sources.tcl [file join $here cases duty_seeds] $out
    set copy [readBytes [file join $out a-tiny-note-on-8t-sram-read-ports.md]]
    set split [string first \n $copy]
    set body [readBytes [file join $here cases duty_seeds tiny-note.md]]
    list [string range $copy 0 $split-1] [expr {[string range $copy $split+1 end] eq $body}]
} -result {{<!-- a copy, made by tools/copy_sources.tcl, of "A Tiny Note on 8T-SRAM Read Ports" by ember-margin tests -->} 1}

test dutytable-copy-3 {an index row that names a missing file stops the copy} -body {
    set seeds [scratch dutytable_copy_missing]
    writeText [file join $seeds README.md] \
        "| title | authors | file |\n|---|---|---|\n| Missing Note | ember-margin tests | missing.md |\n"
    set out [file join $seeds out]
    lassign [runTool copy_sources.tcl $seeds $out] code output
    list $code [string match "*line 3 of*names missing.md, which cannot be read*" $output] [file exists $out]
} -result {1 1 0}

test dutytable-copy-4 {a folder without the index table stops the copy} -body {
    set seeds [scratch dutytable_copy_no_table]
    writeText [file join $seeds README.md] "# Source documents\n"
    lassign [runTool copy_sources.tcl $seeds [file join $seeds out]] code output
    list $code [string match "*has no table with the columns title, authors and file*" $output]
} -result {1 1}

test dutytable-copy-5 {the copy tool needs the source folder} -body {
    lindex [runTool copy_sources.tcl] 0
} -result 2

# extractor

test dutytable-extract-1 {the committed table is what the extractor makes of the committed fixture} -body {
    set out [file join [scratch dutytable_extract] duty_table.tsv]
    lassign [runTool extract_duty_table.tcl $committedFixture $out] code output
    list $code [expr {[readBytes $out] eq [readBytes $committedTable]}]
} -result {0 1}

test dutytable-extract-2 {a fixture without the caption is refused} -body {
    set out [file join [scratch dutytable_no_caption] duty_table.tsv]
    lassign [runTool extract_duty_table.tcl [file join $here cases duty_no_caption.md] $out] code output
    list $code [string match "*has no caption 'Table 2. BTI Impact on Threshold Voltage*" $output] [file exists $out]
} -result {1 1 0}

test dutytable-extract-3 {a fixture with a row short of its PMOS shift is refused} -body {
    set out [file join [scratch dutytable_garbled] duty_table.tsv]
    lassign [runTool extract_duty_table.tcl [file join $here cases duty_garbled_row.md] $out] code output
    list $code [string match "*line 15 of*is not a row of duty, NMOS shift, duty and PMOS shift*" $output] \
        [file exists $out]
} -result {1 1 0}

test dutytable-extract-4 {a row whose two duty columns differ is refused} -body {
    set fixture [brokenFixture extract_disagree [list "70:30\t38.61\t70:30" "70:30\t38.61\t75:25"]]
    lassign [runTool extract_duty_table.tcl $fixture [file join [file dirname $fixture] out.tsv]] code output
    list $code [string match "*gives duty 70:30 for the NMOS and 75:25 for the PMOS*" $output]
} -result {1 1}

test dutytable-extract-5 {a missing duty is refused} -body {
    set fixture [brokenFixture extract_missing [list "80:20\t41.05\t80:20\t83.39\t\t\t\t\n" ""]]
    lassign [runTool extract_duty_table.tcl $fixture [file join [file dirname $fixture] out.tsv]] code output
    list $code [string match "*has no row for duty 80:20*" $output]
} -result {1 1}

test dutytable-extract-6 {a repeated duty is refused} -body {
    set fixture [brokenFixture extract_repeated [list "60:40\t36.19\t60:40\t73.53" "50:50\t36.19\t50:50\t73.53"]]
    lassign [runTool extract_duty_table.tcl $fixture [file join [file dirname $fixture] out.tsv]] code output
    list $code [string match "*repeats duty 50:50*" $output]
} -result {1 1}

test dutytable-extract-7 {a shift that is not a number is refused} -body {
    set fixture [brokenFixture extract_letter [list "\t38.61\t" "\t38.6l\t"]]
    lassign [runTool extract_duty_table.tcl $fixture [file join [file dirname $fixture] out.tsv]] code output
    list $code [string match "*has shift '38.6l', which is not a number*" $output]
} -result {1 1}

test dutytable-extract-8 {a missing fixture is refused} -body {
    set dir [scratch dutytable_extract_none]
    lassign [runTool extract_duty_table.tcl [file join $dir none.md] [file join $dir out.tsv]] code output
    list $code [string match "*none.md cannot be read*" $output]
} -result {1 1}

# reader

test dutytable-read-1 {the committed table reads as fractions and volts} -body {
    set table [ember::dutytable::read]
    list [dict get $table duty] [llength [dict get $table n]] [llength [dict get $table p]]
} -result {{0.5 0.6 0.7 0.8 0.9 1.0} 6 6}

test dutytable-read-2 {the 50:50 shifts are 33.75 mV and 68.57 mV, held in volts} -body {
    set table [ember::dutytable::read $committedTable]
    list [lindex [dict get $table n] 0] [lindex [dict get $table p] 0]
} -match near -result {0.03375 0.06857}

test dutytable-read-3 {a missing table is refused} -body {
    ember::dutytable::read [file join [scratch dutytable_read_none] duty_table.tsv]
} -returnCodes error -match glob -result {duty table */duty_table.tsv cannot be read}

test dutytable-read-4 {a shift that is not a number is refused} -body {
    ember::dutytable::read [brokenTable read_letter [list "\t38.61\t" "\t38.6l\t"]]
} -returnCodes error -match glob -result {line 5 of */duty_table.tsv has nmos_shift_mv '38.6l', which is not a number}

test dutytable-read-5 {a row short of a field is refused} -body {
    ember::dutytable::read [brokenTable read_short [list "\t78.45" ""]]
} -returnCodes error -match glob -result {line 5 of */duty_table.tsv has 2 fields, not the header's 3: 70	38.61}

test dutytable-read-6 {a shift column in volts is refused} -body {
    ember::dutytable::read [brokenTable read_volts [list nmos_shift_mv nmos_shift_v]]
} -returnCodes error -match glob -result {line 2 of */duty_table.tsv has column nmos_shift_v, which is not in millivolts*}

test dutytable-read-7 {a shift column without a unit is refused} -body {
    ember::dutytable::read [brokenTable read_no_unit [list pmos_shift_mv pmos_shift]]
} -returnCodes error -match glob -result {line 2 of */duty_table.tsv has column pmos_shift, which is not in millivolts*}

test dutytable-read-8 {a missing column is refused} -body {
    ember::dutytable::read [brokenTable read_no_column [list "\tpmos_shift_mv" ""]]
} -returnCodes error -match glob -result {line 2 of */duty_table.tsv has column pmos_shift_mv not at all}

test dutytable-read-9 {a table without its generator line is refused} -body {
    set text [readBytes $committedTable]
    set path [file join [scratch dutytable_read_no_generator] duty_table.tsv]
    ember::dutytable::read [writeBytes $path [string range $text [string first \n $text]+1 end]]
} -returnCodes error -match glob -result {line 1 of */duty_table.tsv is not the line '# generated by tools/extract_duty_table.tcl ...'*}

test dutytable-read-10 {duties out of order are refused} -body {
    ember::dutytable::read [brokenTable read_order [list "60\t36.19\t73.53\n70\t38.61\t78.45" \
        "70\t38.61\t78.45\n60\t36.19\t73.53"]]
} -returnCodes error -match glob -result {line 5 of */duty_table.tsv has duty 60%, which does not follow 70%: the duties must rise}

test dutytable-read-11 {a table that does not start at 50% is refused} -body {
    ember::dutytable::read [brokenTable read_start [list "50\t33.75\t68.57\n" ""]]
} -returnCodes error -match glob -result {line 3 of */duty_table.tsv starts the table at duty 60%, not 50%}

test dutytable-read-12 {a table that does not end at 100% is refused} -body {
    ember::dutytable::read [brokenTable read_end [list "100\t62.99\t93.53\n" ""]]
} -returnCodes error -match glob -result {line 7 of */duty_table.tsv ends the table at duty 90%, not 100%}

test dutytable-read-13 {a shift of 1 mV is read and one of 0.999 mV is refused} -body {
    set table [ember::dutytable::read [brokenTable read_low_inside [list "50\t33.75\t" "50\t1.000\t"]]]
    list [lindex [dict get $table n] 0] \
        [refusal [brokenTable read_low_past [list "50\t33.75\t" "50\t0.999\t"]]]
} -result {0.001 {line 3 of TABLE has nmos_shift_mv 0.999, outside 1 to 1000: the column is in millivolts}}

test dutytable-read-14 {a shift of 1000 mV is read and one of 1000.001 mV is refused} -body {
    set table [ember::dutytable::read [brokenTable read_high_inside [list "100\t62.99\t93.53" "100\t62.99\t1000"]]]
    list [lindex [dict get $table p] end] \
        [refusal [brokenTable read_high_past [list "100\t62.99\t93.53" "100\t62.99\t1000.001"]]]
} -result {1.0 {line 8 of TABLE has pmos_shift_mv 1000.001, outside 1 to 1000: the column is in millivolts}}

test dutytable-read-15 {a table written in volts is refused at its first row} -body {
    refusal [brokenTable read_in_volts [list \
        "50\t33.75\t68.57" "50\t0.03375\t0.06857" "60\t36.19\t73.53" "60\t0.03619\t0.07353" \
        "70\t38.61\t78.45" "70\t0.03861\t0.07845" "80\t41.05\t83.39" "80\t0.04105\t0.08339" \
        "90\t43.52\t88.41" "90\t0.04352\t0.08841" "100\t62.99\t93.53" "100\t0.06299\t0.09353"]]
} -result {line 3 of TABLE has nmos_shift_mv 0.03375, outside 1 to 1000: the column is in millivolts}

test dutytable-read-16 {a shift that has lost its decimal point is refused} -body {
    refusal [brokenTable read_no_point [list "50\t33.75\t68.57" "50\t33.75\t6857"]]
} -result {line 3 of TABLE has pmos_shift_mv 6857, outside 1 to 1000: the column is in millivolts}

test dutytable-read-17 {a negative shift is refused} -body {
    refusal [brokenTable read_negative [list "50\t33.75\t" "50\t-33.75\t"]]
} -result {line 3 of TABLE has nmos_shift_mv -33.75, outside 1 to 1000: the column is in millivolts}

test dutytable-read-18 {an NMOS shift that falls as the duty rises is refused} -body {
    refusal [brokenTable read_nmos_falls [list "70\t38.61\t" "70\t36.18\t"]]
} -result {line 5 of TABLE has nmos_shift_mv 36.18, below 36.19 in line 4: the shifts must not fall as the duty rises}

test dutytable-read-19 {a PMOS shift that falls as the duty rises is refused} -body {
    refusal [brokenTable read_pmos_falls [list "80\t41.05\t83.39" "80\t41.05\t78.44"]]
} -result {line 6 of TABLE has pmos_shift_mv 78.44, below 78.45 in line 5: the shifts must not fall as the duty rises}

test dutytable-read-20 {shifts equal to the row above are read} -body {
    set table [ember::dutytable::read [brokenTable read_equal [list "70\t38.61\t78.45" "70\t36.19\t73.53"]]]
    concat [dict get $table n] [dict get $table p]
} -match near -result {0.03375 0.03619 0.03619 0.04105 0.04352 0.06299 0.06857 0.07353 0.07353 0.08339 0.08841 0.09353}

test dutytable-read-21 {a header separated by spaces is refused and the tabs are named} -body {
    refusal [brokenTable read_header_spaces [list \
        "duty_percent\tnmos_shift_mv\tpmos_shift_mv" "duty_percent nmos_shift_mv pmos_shift_mv"]]
} -result {line 2 of TABLE separates its fields with spaces: the fields must be separated by tabs}

test dutytable-read-22 {a row separated by spaces is refused and the tabs are named} -body {
    refusal [brokenTable read_row_spaces [list "60\t36.19\t73.53" "60 36.19 73.53"]]
} -result {line 4 of TABLE separates its fields with spaces: the fields must be separated by tabs}

# interpolation

test dutytable-shift-1 {no stress, the first row and the last row} -body {
    set table [ember::dutytable::read]
    concat [shiftsMv $table n {0 0.5 1}] [shiftsMv $table p {0 0.5 1}]
} -match near -result {0 33.75 62.99 0 68.57 93.53}

# NMOS, one point in every interval:
#   0.55 = (33.75 + 36.19) / 2 = 34.97
#   0.63 = 36.19 + 0.3 * (38.61 - 36.19) = 36.19 + 0.726 = 36.916
#   0.75 = (38.61 + 41.05) / 2 = 39.83
#   0.88 = 41.05 + 0.8 * (43.52 - 41.05) = 41.05 + 1.976 = 43.026
#   0.95 = (43.52 + 62.99) / 2 = 53.255
#   0.99 = 43.52 + 0.9 * (62.99 - 43.52) = 43.52 + 17.523 = 61.043
test dutytable-shift-2 {NMOS shifts between the rows} -body {
    shiftsMv [ember::dutytable::read] n {0.55 0.63 0.75 0.88 0.95 0.99}
} -match near -result {34.97 36.916 39.83 43.026 53.255 61.043}

# PMOS, the same points:
#   0.55 = (68.57 + 73.53) / 2 = 71.05
#   0.63 = 73.53 + 0.3 * (78.45 - 73.53) = 73.53 + 1.476 = 75.006
#   0.75 = (78.45 + 83.39) / 2 = 80.92
#   0.88 = 83.39 + 0.8 * (88.41 - 83.39) = 83.39 + 4.016 = 87.406
#   0.95 = (88.41 + 93.53) / 2 = 90.97
#   0.99 = 88.41 + 0.9 * (93.53 - 88.41) = 88.41 + 4.608 = 93.018
test dutytable-shift-3 {PMOS shifts between the rows} -body {
    shiftsMv [ember::dutytable::read] p {0.55 0.63 0.75 0.88 0.95 0.99}
} -match near -result {71.05 75.006 80.92 87.406 90.97 93.018}

test dutytable-shift-4 {a duty just below zero is refused and names the device} -body {
    ember::dutytable::shift [ember::dutytable::read] n -0.0001 xnl
} -returnCodes error -result {device xnl has duty -0.0001, outside 0 to 1}

test dutytable-shift-5 {a duty just below the table is refused and names the device} -body {
    ember::dutytable::shift [ember::dutytable::read] p 0.4999 xpl
} -returnCodes error -result {device xpl has duty 0.4999, below the table's 50%: the table covers 50% to 100% and no stress}

test dutytable-shift-6 {a duty just above one is refused and names the device} -body {
    ember::dutytable::shift [ember::dutytable::read] n 1.0001 xnr
} -returnCodes error -result {device xnr has duty 1.0001, outside 0 to 1}

test dutytable-shift-7 {a duty that is not a number is refused} -body {
    ember::dutytable::shift [ember::dutytable::read] n half xnl
} -returnCodes error -result {device xnl has duty 'half', which is not a number}

test dutytable-shift-8 {an unknown polarity is refused} -body {
    ember::dutytable::shift [ember::dutytable::read] x 0.5 xnl
} -returnCodes error -result {device xnl has polarity 'x', not n or p}

# The dip case falls from 60% to 70% for the NMOS and from 50% to 60% for the
# PMOS. The PMOS fall comes first in the file.
test dutytable-shift-9 {a table whose shifts fall is refused at its first fall} -body {
    set out [file join [scratch dutytable_dip] duty_table.tsv]
    lassign [runTool extract_duty_table.tcl [file join $here cases duty_dip.md] $out] code output
    if {$code} {
        error "the extractor refused the dip case: $output"
    }
    refusal $out
} -result {line 4 of TABLE has pmos_shift_mv 60.00, below 70.00 in line 3: the shifts must not fall as the duty rises}

test dutytable-read-23 {a duty column not in percent is refused on line 2, with the column named} -body {
    refusal [brokenTable read_duty_fraction [list duty_percent duty_fraction]]
} -result {line 2 of TABLE has column duty_fraction, which is not in percent: the duty column is duty_percent}
