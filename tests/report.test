# Results report: the strict reader, the text tables and the markdown report

# The hand case: cell hand6t at tt, 1.35 V before 1.2 V, with a per-state pair
# that must stay out of the tables. Its values are test inputs, not kit results.
set handCase [file join $here cases report_hand.tsv]
set handText [ember::readFile $handCase]

# The hand case with one change, written to a scratch folder
proc garbled {name map} {
    set text [string map $map $::handText]
    if {$text eq $::handText} {
        error "the change to the hand case left it as it was"
    }
    return [writeText [file join [scratch report_$name] results.tsv] $text]
}

# Rows of a table block as lists of words, without its title and header
proc tableRows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[lindex $line 0] in [dict keys $::ember::kit::corners]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

# A full case of one cell at every corner and the kit's supplies: square
# 300.00 mV throughout, noise below it by the gap; the read gap is 0.10 mV but
# 0.40 mV at ss 1.215 V, the hold gap 0.20 mV but 0.30 mV at ff 1.32 V and
# fs 1.5 V, the WTP gap 0.25 mV everywhere
proc fullCase {name {skip ""}} {
    set lines [list [join {cell corner set sample vdd_v metric method value_mv} \t]]
    foreach corner [dict keys $::ember::kit::corners] {
        if {$corner eq $skip} {
            continue
        }
        foreach vdd [ember::kit::supplies $corner] {
            set gaps {read_snm 0.10 hold_snm 0.20 wtp 0.25}
            if {"$corner $vdd" eq "ss 1.215"} {
                dict set gaps read_snm 0.40
            }
            if {"$corner $vdd" in {{ff 1.32} {fs 1.5}}} {
                dict set gaps hold_snm 0.30
            }
            dict for {metric gap} $gaps {
                lappend lines [join [list hand6t $corner fresh 0 $vdd $metric square 300.00] \t]
                lappend lines [join [list hand6t $corner fresh 0 $vdd $metric noise \
                    [format %.2f [expr {300.00 - $gap}]]] \t]
            }
        }
    }
    return [writeText [file join [scratch report_$name] results.tsv] [join $lines \n]\n]
}

test report-read-1 {the hand case reads with values in volts} -body {
    set rows [ember::report::read $handCase]
    set first [lindex $rows 0]
    list [llength $rows] [dict get $first cell] [dict get $first vdd] [dict get $first metric] \
        [dict get $first method] [dict get $first value] [dict get $first line]
} -result {14 hand6t 1.35 wtp noise 0.4405 2}

test report-read-2 {a value that is not a number fails} -body {
    ember::report::read [garbled value {256.07 256.o7}]
} -returnCodes error -match glob -result "line 3 of */report_value/results.tsv has value_mv '256.o7', which is not a finite number"

test report-read-3 {a value of nan fails} -body {
    ember::report::read [garbled nan {256.07 nan}]
} -returnCodes error -match glob -result "line 3 of * has value_mv 'nan', which is not a finite number"

test report-read-4 {a header without a column fails} -body {
    ember::report::read [garbled missing_column [list "\tvdd_v\t" "\t"]]
} -returnCodes error -match glob -result "the header of */report_missing_column/results.tsv has no column vdd_v"

test report-read-5 {a header with a wrong column fails} -body {
    ember::report::read [garbled wrong_column {value_mv value_uv}]
} -returnCodes error -match glob -result "the header of * has an unknown column 'value_uv': the columns are cell, corner, *"

test report-read-6 {a metric with one method only fails at its line} -body {
    ember::report::read [garbled one_method [list "hand6t\ttt\tfresh\t0\t1.2\twtp\tnoise\t372.25\n" ""]]
} -returnCodes error -match glob -result "line 8 of */report_one_method/results.tsv: wtp of hand6t tt fresh sample 0 at 1.2 V has the square method only, no noise"

test report-read-7 {a missing file fails} -body {
    ember::report::read [file join [scratch report_missing] results.tsv]
} -returnCodes error -match glob -result "results table */report_missing/results.tsv cannot be read"

test report-read-8 {a repeated key fails, with its supply written another way} -body {
    ember::report::read [garbled duplicate [list "wtp\tnoise\t372.25\n" \
        "wtp\tnoise\t372.25\nhand6t\ttt\tfresh\t0\t1.20\tread_snm\tsquare\t256.10\n"]]
} -returnCodes error -match glob -result "line 16 of */report_duplicate/results.tsv repeats the row of line 3: hand6t tt fresh 0 1.2 read_snm square"

test report-read-9 {a short row fails} -body {
    ember::report::read [garbled short_row [list "\tread_snm\tnoise\t280.10\n" "\tread_snm\tnoise\n"]]
} -returnCodes error -match glob -result "line 4 of */report_short_row/results.tsv has 7 fields, not the header's 8: hand6t\ttt\tfresh\t0\t1.35\tread_snm\tnoise"

test report-read-10 {a header without rows fails} -body {
    ember::report::read [writeText [file join [scratch report_header_only] results.tsv] \
        [lindex [split $handText \n] 0]\n]
} -returnCodes error -match glob -result "results table */report_header_only/results.tsv has a header but no rows"

test report-read-11 {an empty file fails} -body {
    ember::report::read [writeText [file join [scratch report_empty] results.tsv] ""]
} -returnCodes error -match glob -result "results table */report_empty/results.tsv is empty: it has no header"

test report-read-12 {an unknown method, corner or metric fails} -body {
    set messages {}
    foreach {name map} [list \
        method [list "wtp\tnoise\t440.50" "wtp\tflip\t440.50"] \
        corner [list "tt\tfresh\t0\t1.35\twtp\tnoise" "tm\tfresh\t0\t1.35\twtp\tnoise"] \
        metric [list "1.35\twtp\tnoise" "1.35\twtp_q2\tnoise"]] {
        catch {ember::report::read [garbled $name $map]} message
        lappend messages [regsub {of \S+ has} $message {of FILE has}]
    }
    join $messages \n
} -result "line 2 of FILE has method 'flip', not square or noise
line 2 of FILE has corner 'tm', not one of tt, ss, ff, sf, fs
line 2 of FILE has metric 'wtp_q2', not one of read_snm, read_snm_q1, read_snm_q0, hold_snm, hold_snm_q1, hold_snm_q0, wtp, wtp_q1, wtp_q0"

# Gaps of the hand case, by hand:
#   1.2 V:  read |256.07 - 256.25| = 0.18, hold |480.00 - 470.50| = 9.50, WTP |372.50 - 372.25| = 0.25
#   1.35 V: read |290.40 - 280.10| = 10.30, hold |520.00 - 521.75| = 1.75, WTP |433.00 - 440.50| = 7.50
test report-tables-1 {the hand case gives the hand gaps, square before noise} -body {
    tableRows [ember::report::tables [ember::report::read $handCase]]
} -result {{tt 1.2 256.07 256.25 0.18 480.00 470.50 9.50 372.50 372.25 0.25} {tt 1.35 290.40 280.10 10.30 520.00 521.75 1.75 433.00 440.50 7.50}}

test report-tables-2 {a table has a title, a header and aligned columns} -body {
    set lines [split [string trimright [ember::report::tables [ember::report::read $handCase]] \n] \n]
    set lengths [lsort -unique [lmap line [lrange $lines 1 end] {string length $line}]]
    list [lindex $lines 0] [regexp -all -inline {\S+} [lindex $lines 1]] [llength $lines] \
        [llength $lengths] [string equal [lmap pair [regexp -all -inline -indices {\S+} [lindex $lines 2]] {lindex $pair 1}] \
            [lmap pair [regexp -all -inline -indices {\S+} [lindex $lines 3]] {lindex $pair 1}]]
} -result {{hand6t, fresh set, in mV} {corner VDD (V) read SNM square noise gap hold SNM square noise gap WTP square noise gap} 4 1 1}

test report-tables-3 {corners and supplies given scrambled come out in order} -body {
    set text [ember::report::tables [ember::report::read [file join $here cases report_scrambled.tsv]]]
    list [regexp -all -inline -line {^hand\S+} $text] \
        [lmap row [tableRows $text] {lrange $row 0 1}]
} -result {{hand6t, hand8t,} {{tt 1.2} {tt 1.35} {tt 1.5} {ss 1.08} {ss 1.215} {ss 1.35} {ff 1.32} {ff 1.65} {sf 1.2} {sf 1.5} {fs 1.2} {fs 1.35} {tt 1.2} {tt 1.35} {tt 1.5} {ss 1.08} {ss 1.215} {ss 1.35} {ff 1.32} {ff 1.65} {sf 1.2} {sf 1.5} {fs 1.2} {fs 1.35}}}

test report-tables-4 {an unknown set and a table without the fresh set fail} -body {
    list [catch {ember::report::tables [ember::report::read [garbled occupancy_set {fresh occupancy}]]} message] \
        $message [catch {ember::report::tables [ember::report::read [garbled table_set {fresh table}]]} message] \
        $message
} -result {1 {set occupancy has no columns in the report: the report shows fresh and table} 1 {there are no rows of the fresh set, which every comparison needs}}

test report-tables-5 {a second sample at one supply fails} -body {
    ember::report::tables [ember::report::read [garbled two_samples \
        [list "0\t1.35\twtp\t" "1\t1.35\twtp\t"]]]
} -returnCodes error -result "the report takes one sample a supply, but hand6t tt fresh at 1.35 V has samples 1 and 0"

test report-tables-6 {a supply without a cell figure fails} -body {
    ember::report::tables [ember::report::read [garbled no_wtp [list \
        "hand6t\ttt\tfresh\t0\t1.2\twtp\tnoise\t372.25\n" "" \
        "hand6t\ttt\tfresh\t0\t1.2\twtp\tsquare\t372.50\n" ""]]]
} -returnCodes error -result "hand6t tt fresh at 1.2 V has no wtp"

# In the hand case the read gap is larger at the second line, the hold gap at the first
test report-gap-1 {the largest gap is found at the first and at the second line} -body {
    set rows [ember::report::read $handCase]
    set lines [ember::report::lines [ember::report::grid $rows] fresh hand6t]
    list [ember::report::largestGap $lines read_snm] [ember::report::largestGap $lines hold_snm] \
        [ember::report::largestGap [lreverse $lines] read_snm] \
        [ember::report::largestGap [lreverse $lines] hold_snm]
} -result {{gap 10.30 places {{tt 1.35}} count 2} {gap 9.50 places {{tt 1.2}} count 2} {gap 10.30 places {{tt 1.35}} count 2} {gap 9.50 places {{tt 1.2}} count 2}}

test report-gap-2 {gaps equal as printed are all named} -body {
    set lines {
        {tt 1.2 0.30000 0.29975 0 0 0 0}
        {tt 1.35 0.30000 0.30010 0 0 0 0}
        {ss 1.08 0.25000 0.25025 0 0 0 0}
    }
    ember::report::largestGap $lines read_snm
} -result {gap 0.25 places {{tt 1.2} {ss 1.08}} count 3}

test report-markdown-1 {the report names its command and run, and the largest gaps} -body {
    set text [ember::report::markdown [ember::report::read [fullCase full]] "the make run at commit abc1234 of 2026-12-20"]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] [lsearch -all -inline -glob $lines {## *}] \
        [llength [lsearch -all -inline -glob $lines {| ?? | *}]] \
        [lsearch -inline -glob $lines {| ss | 1.215 |*}] [lsearch -inline -glob $lines {The largest gaps*}]
} -result {{Generated by `tclsh bin/ember report` (run by `make report`) from the make run at commit abc1234 of 2026-12-20.} {# Bit-cell margins} {{## hand6t}} 15 {| ss | 1.215 | 300.00 | 299.60 | 0.40 | 300.00 | 299.80 | 0.20 | 300.00 | 299.75 | 0.25 |} {The largest gaps are 0.40 mV for the read SNM at ss 1.215 V, 0.30 mV for the hold SNM at ff 1.32 V and fs 1.5 V and 0.25 mV for the WTP at every corner and supply.}}

test report-markdown-2 {the report says where its figures come from} -body {
    set text [ember::report::markdown [ember::report::read [fullCase source]] "run"]
    lindex [split $text \n] 4
} -result {The figures come from the fresh decks of hand6t at every corner (tt, ss, ff, sf, fs) and the three supplies per corner (nominal from the kit's Liberty header, +12.5%, +25%). Each figure is the smaller of the cell's two states, or the lower of its two write directions, in mV. The gap is |square - noise|.}

test report-markdown-3 {a cell without a corner fails} -body {
    ember::report::markdown [ember::report::read [fullCase no_sf sf]] "run"
} -returnCodes error -result "hand6t has no rows at corner sf, but the report covers every corner"

test report-markdown-4 {supplies other than the kit's fail} -body {
    ember::report::markdown [ember::report::read $handCase] "run"
} -returnCodes error -result "hand6t at corner tt has supplies 1.2, 1.35 V, not the kit's 1.2, 1.35, 1.5 V"

test report-markdown-5 {a run name must be one line} -body {
    list [catch {ember::report::markdown [ember::report::read $handCase] ""} message] $message \
        [catch {ember::report::markdown [ember::report::read $handCase] "a\nb"}]
} -result {1 {the run name must be one line of text, not ''} 1}

test report-write-1 {the report is written to its path} -body {
    set path [file join [scratch report_write] reports bitcells.md]
    ember::report::write $path [ember::report::read [fullCase write]] "run"
    string range [ember::readFile $path] 0 12
} -result {Generated by }

# The aged hand case at tt: read SNM 250.00 -> 225.00 mV by square is
# -25.00 mV and -10.00%, by noise 250.20 -> 225.40 mV is -24.80 mV and
# -24.80/250.20 = -9.91%. The aged read gap is 0.40 mV.
set agedCase [file join $here cases report_aged.tsv]

test report-aged-1 {the aged line gives the hand changes, aged minus fresh} -body {
    set grid [ember::report::grid [ember::report::read $agedCase]]
    lmap line [ember::report::agedLines $grid table hand6t read_snm] {ember::report::agedFields $line}
} -result {{tt 1.2 250.00 250.20 225.00 225.40 0.40 -25.00 -10.00 -24.80 -9.91} {tt 1.35 280.00 280.00 266.00 266.00 0.00 -14.00 -5.00 -14.00 -5.00}}

test report-aged-2 {a rise is signed as a rise} -body {
    set grid [ember::report::grid [ember::report::read $agedCase]]
    ember::report::agedFields [lindex [ember::report::agedLines $grid table hand6t wtp] 0]
} -result {tt 1.2 400.00 400.25 420.00 420.25 0.25 +20.00 +5.00 +20.00 +5.00}

test report-aged-3 {the direction is said plainly: fell, rose, or mixed with counts} -body {
    set grid [ember::report::grid [ember::report::read $agedCase]]
    lmap figure {read_snm wtp hold_snm} {
        ember::report::direction [ember::report::agedLines $grid table hand6t $figure] $figure
    }
} -result {{The read_snm fell at every corner and supply by both methods (-25.00 to -14.00 mV).} {The wtp rose at every corner and supply by both methods (11.00 to 20.00 mV).} {The hold_snm rose in 1, fell in 1 and stayed within 0.005 mV in 2 of the 4 figures (both methods at every corner and supply, -0.20 to 10.00 mV).}}

test report-aged-4 {the aged text tables carry the caption} -body {
    set text [ember::report::tables [ember::report::read $agedCase]]
    regexp -all -inline -line {^hand6t .*table method.*$} $text
} -result {{hand6t read SNM, table method (the table's end-of-life shifts, applied at the aged point), in mV} {hand6t hold SNM, table method (the table's end-of-life shifts, applied at the aged point), in mV} {hand6t WTP, table method (the table's end-of-life shifts, applied at the aged point), in mV}}

test report-aged-5 {an aged supply without its fresh figure fails} -body {
    set text [string map [list "hand6t\ttt\tfresh\t0\t1.35\twtp\tsquare\t440.00\n" "" \
        "hand6t\ttt\tfresh\t0\t1.35\twtp\tnoise\t440.00\n" ""] [ember::readFile $agedCase]]
    set grid [ember::report::grid [ember::report::read [writeText [file join [scratch report_aged_5] results.tsv] $text]]]
    ember::report::agedLines $grid table hand6t wtp
} -returnCodes error -result "hand6t tt fresh at 1.35 V has no wtp"
