# Results report

# The hand case: cell hand6t at tt, 1.35 V before 1.2 V, with a per-state pair
# that must stay out of the tables. Its values are test inputs, not kit results.
set handCase [file join $here cases report_hand.tsv]
set handText [ember::readFile $handCase]

# Hand case with one change
proc garbled {name map} {
    set text [string map $map $::handText]
    if {$text eq $::handText} {
        error "the change to the hand case left it as it was"
    }
    return [writeText [file join [scratch report_$name] results.tsv] $text]
}

# Table rows as words
proc tableRows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[lindex $line 0] in [dict keys $::ember::kit::corners]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

# A full case of one cell at every corner and the kit's supplies. The
# butterfly figure is 300.00 mV throughout and the flip is below it by the
# diff, which is 0.10 mV for the read SNM (0.40 mV at ss 1.215 V), 0.20 mV for
# the hold SNM (0.30 mV at ff 1.32 V and fs 1.5 V) and 0.25 mV for the WTP.
# The table set moves the read SNM down by 10 mV and the WTP up by 10 mV.
proc fullCase {name {skip ""} {sets fresh}} {
    set lines [list [join {cell corner set sample vdd_v metric method value_mv} \t]]
    foreach setName $sets {
        set shifts {read_snm 0 hold_snm 0 wtp 0}
        if {$setName eq "table"} {
            set shifts {read_snm -10 hold_snm 0 wtp 10}
        }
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
                    set square [expr {300.00 + [dict get $shifts $metric]}]
                    lappend lines [join [list hand6t $corner $setName 0 $vdd $metric square \
                        [format %.2f $square]] \t]
                    lappend lines [join [list hand6t $corner $setName 0 $vdd $metric noise \
                        [format %.2f [expr {$square - $gap}]]] \t]
                }
            }
        }
    }
    return [writeText [file join [scratch report_$name] results.tsv] [join $lines \n]\n]
}

# A deck table beside a results table with one deck for each cell, corner and
# set. The fresh decks hold 26,577 (ss) to 30,960 (ff) DC points, given out of
# order, and the table decks 28,572 each.
proc decksFor {results} {
    set counts {tt 28572 ss 26577 ff 30960 sf 29001 fs 27455}
    set lines [list [join {cell corner set dc_points seconds} \t]]
    set keys {}
    foreach row [ember::report::read $results] {
        set key [lmap name {cell corner set} {dict get $row $name}]
        if {$key in $keys} {
            continue
        }
        lappend keys $key
        lassign $key cell corner setName
        set points [expr {$setName eq "fresh" ? [dict get $counts $corner] : 28572}]
        lappend lines [join [list {*}$key $points 7.9] \t]
    }
    return [writeText [file join [file dirname $results] decks.tsv] [join $lines \n]\n]
}

# Markdown of a case
proc markdownOf {results run} {
    return [ember::report::markdown [ember::report::read $results] \
        [ember::report::readDecks [decksFor $results]] $run]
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

test report-read-13 {a cell that is not a name, a sample that is not whole and a supply of zero fail} -body {
    set messages {}
    foreach {name map} [list \
        cell [list "hand6t\ttt\tfresh\t0\t1.35\twtp\tnoise" "hand-6t\ttt\tfresh\t0\t1.35\twtp\tnoise"] \
        sample [list "tt\tfresh\t0\t1.35\twtp\tnoise" "tt\tfresh\t0.5\t1.35\twtp\tnoise"] \
        supply [list "tt\tfresh\t0\t1.35\twtp\tnoise" "tt\tfresh\t0\t0\twtp\tnoise"]] {
        catch {ember::report::read [garbled $name $map]} message
        lappend messages [regsub {of \S+ has} $message {of FILE has}]
    }
    join $messages \n
} -result "line 2 of FILE has cell 'hand-6t', which is not a name
line 2 of FILE has sample '0.5', which is not a whole number
line 2 of FILE has vdd_v 0, which is not a positive supply"

# Diffs of the hand case, by hand
#   1.2 V:  read |256.07 - 256.25| = 0.18, hold |480.00 - 470.50| = 9.50, WTP |372.50 - 372.25| = 0.25
#   1.35 V: read |290.40 - 280.10| = 10.30, hold |520.00 - 521.75| = 1.75, WTP |433.00 - 440.50| = 7.50
test report-tables-1 {the hand case gives the hand diffs at tt's 25 C, butterfly before flip} -body {
    tableRows [ember::report::tables [ember::report::read $handCase]]
} -result {{tt 25 1.2 256.07 256.25 0.18 480.00 470.50 9.50 372.50 372.25 0.25} {tt 25 1.35 290.40 280.10 10.30 520.00 521.75 1.75 433.00 440.50 7.50}}

test report-tables-2 {a table has a title, a header and aligned columns} -body {
    set lines [split [string trimright [ember::report::tables [ember::report::read $handCase]] \n] \n]
    set lengths [lsort -unique [lmap line [lrange $lines 1 end] {string length $line}]]
    list [lindex $lines 0] [regexp -all -inline {\S+(?: \S+)*} [lindex $lines 1]] [llength $lines] \
        [llength $lengths] [string equal [lmap pair [regexp -all -inline -indices {\S+} [lindex $lines 2]] {lindex $pair 1}] \
            [lmap pair [regexp -all -inline -indices {\S+} [lindex $lines 3]] {lindex $pair 1}]]
} -result {{hand6t, fresh set, in mV} {corner {T (C)} {VDD (V)} {read SNM butterfly} {read SNM flip} {read SNM diff} {hold SNM butterfly} {hold SNM flip} {hold SNM diff} {WTP butterfly} {WTP flip} {WTP diff}} 4 1 1}

test report-tables-3 {corners and supplies given scrambled come out in order} -body {
    set text [ember::report::tables [ember::report::read [file join $here cases report_scrambled.tsv]]]
    list [regexp -all -inline -line {^hand\S+} $text] \
        [lmap row [tableRows $text] {list [lindex $row 0] [lindex $row 2]}]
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

# In the hand case the read diff is larger at the second line, the hold diff at the first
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

test report-markdown-1 {the title, then the command and run, the tables and the largest diffs} -body {
    set text [markdownOf [fullCase full] "the make run at commit abc1234 of 2026-12-20"]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] [lsearch -all -inline -glob $lines {#*}] \
        [llength [lsearch -all -inline -glob $lines {| ?? | *}]] \
        [lsearch -inline -glob $lines {| ss | * | 1.215 |*}] [lsearch -inline -glob $lines {The methods differ*}]
} -result {{# Bit-cell margins} {Generated by `tclsh bin/ember report` from the make run at commit abc1234 of 2026-12-20.} {{# Bit-cell margins} {## hand6t}} 15 {| ss | 125 | 1.215 | 300.00 | 299.60 | 0.40 | 300.00 | 299.80 | 0.20 | 300.00 | 299.75 | 0.25 |} {The methods differ most by 0.40 mV for the read SNM at ss 1.215 V, 0.30 mV for the hold SNM at ff 1.32 V and fs 1.5 V and 0.25 mV for the WTP at every corner and supply.}}

test report-markdown-2 {the report says where its figures come from, once} -body {
    set text [markdownOf [fullCase source] "run"]
    list [lindex [split $text \n] 4] [regexp -all {Liberty header} $text]
} -result {{The fresh figures come from the decks of hand6t at every corner (tt, ss, ff, sf, fs) and the three supplies per corner (nominal from the kit's Liberty header, +12.5%, +25%). Every corner runs at the nominal temperature of its Liberty header (tt 25 C, ss 125 C and ff -40 C), shown as T in the tables. The kit ships Liberty for tt, ss and ff only, so sf and fs take the header of tt. The fresh decks, one per cell and corner, held 26,577 to 30,960 DC points.} 2}

test report-markdown-3 {a cell without a corner fails} -body {
    markdownOf [fullCase no_sf sf] "run"
} -returnCodes error -result "hand6t has no rows at corner sf, but the report covers every corner"

test report-markdown-4 {supplies other than the kit's fail} -body {
    set results [writeText [file join [scratch report_hand_supplies] results.tsv] $handText]
    markdownOf $results "run"
} -returnCodes error -result "hand6t at corner tt has supplies 1.2, 1.35 V, not the kit's 1.2, 1.35, 1.5 V"

test report-markdown-5 {a run name must be one line} -body {
    set results [writeText [file join [scratch report_run_line] results.tsv] $handText]
    list [catch {markdownOf $results ""} message] $message [catch {markdownOf $results "a\nb"}]
} -result {1 {the run name must be one line of text, not ''} 1}

test report-markdown-6 {every corner's row carries its Liberty temperature} -body {
    set text [markdownOf [fullCase temperature] "run"]
    lsort -unique [lmap line [lsearch -all -inline -glob [split $text \n] {| ?? | *}] {
        lrange [split $line |] 1 2
    }]
} -result {{{ ff } { -40 }} {{ fs } { 25 }} {{ sf } { 25 }} {{ ss } { 125 }} {{ tt } { 25 }}}

test report-markdown-7 {the legend is given once and no header names the samples' methods} -body {
    set text [markdownOf [fullCase legend] "run"]
    set headers [lsearch -all -inline -glob [split $text \n] {| corner |*}]
    list [regexp -all {\*butterfly\* is the side of the largest square in the smaller lobe} $text] \
        [regexp -all {\*flip\* is the noise voltage at which the cell flips, with two opposite DC noise sources in series with the inverter inputs\. For the WTP it is the bit-line voltage at which the cell flips\.} $text] \
        [regexp -all {\*diff\* is \|butterfly - flip\|, the difference of the two methods\.} $text] \
        [regexp -all {A higher WTP is an easier write\. The 8T read SNM equals its hold SNM because the read port leaves the storage nodes alone\.} $text] \
        [regexp -all {smaller of the cell's two states, and each WTP the lower of its two write directions} $text] \
        [llength $headers] [regexp {square|noise} [join $headers]]
} -result {1 1 1 1 1 1 0}

# The full case aged: read SNM 300.00 -> 290.00 mV by butterfly is -10.00 mV
# and -3.33%. At ss 1.215 V its flip goes 299.60 -> 289.60 mV, -10.00 mV and
# -10.00/299.60 = -3.34%, with an aged diff of 0.40 mV.
test report-markdown-8 {the table's basis comes first and the aged caption once, at the head of its section} -body {
    set text [markdownOf [fullCase aged "" {fresh table}] "run"]
    set lines [split $text \n]
    set head [lsearch -exact $lines "# Aged by the table method"]
    set read [lsearch -exact $lines "## hand6t read SNM"]
    list [lindex $lines 4] [string match "The fresh figures*" [lindex $lines 6]] \
        [lindex $lines $head+2] [lindex $lines $read+2] \
        [lsearch -inline -glob [lrange $lines $read end] {| ss | * | 1.215 |*}] [lindex $lines $read+20] \
        [regexp -all {end-of-life shifts} $text] [regexp -all {1e8 s} $text] [regexp -all {ten-year} $text] \
        [regexp -all -line {^# |^## } $text]
} -result {{The aged figures use the duty-cycle table of *Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell* (Section 4.2, Table 2). That table was derived for a 14 nm process with HSPICE's MOSRA ageing model, over a ten-year span and a 12 ns period, and has no time axis. We apply its shifts to SG13G2 at 1e8 s, so the results compare the two methods and do not qualify the kit.} 1 {The aged figures of every table below come from the table's end-of-life shifts, applied at the aged point. Each table gives them beside the fresh figures, with the aged diff and the change from fresh by each method. The table decks, one per cell and corner, held 28,572 DC points each.} {| corner | T (C) | VDD (V) | fresh butterfly | fresh flip | aged butterfly | aged flip | aged diff | butterfly change (mV) | butterfly (%) | flip change (mV) | flip (%) |} {| ss | 125 | 1.215 | 300.00 | 299.60 | 290.00 | 289.60 | 0.40 | -10.00 | -3.33 | -10.00 | -3.34 |} {The read SNM fell at every corner and supply by both methods (-10.00 to -10.00 mV).} 1 1 1 6}

test report-write-1 {the report is written to its path} -body {
    set path [file join [scratch report_write] reports bitcells.md]
    set results [fullCase write]
    ember::report::write $path [ember::report::read $results] [ember::report::readDecks [decksFor $results]] "run"
    string range [ember::readFile $path] 0 18
} -result {# Bit-cell margins
}

# The aged hand case at tt: read SNM 250.00 -> 225.00 mV by butterfly is
# -25.00 mV and -10.00%, by flip 250.20 -> 225.40 mV is -24.80 mV and
# -24.80/250.20 = -9.91%. The aged read diff is 0.40 mV.
set agedCase [file join $here cases report_aged.tsv]

test report-aged-1 {the aged line gives the hand changes, aged minus fresh} -body {
    set grid [ember::report::grid [ember::report::read $agedCase]]
    set temperatures [ember::report::temperatures]
    lmap line [ember::report::agedLines $grid table hand6t read_snm] {ember::report::agedFields $line $temperatures}
} -result {{tt 25 1.2 250.00 250.20 225.00 225.40 0.40 -25.00 -10.00 -24.80 -9.91} {tt 25 1.35 280.00 280.00 266.00 266.00 0.00 -14.00 -5.00 -14.00 -5.00}}

test report-aged-2 {a rise is signed as a rise} -body {
    set grid [ember::report::grid [ember::report::read $agedCase]]
    ember::report::agedFields [lindex [ember::report::agedLines $grid table hand6t wtp] 0] [ember::report::temperatures]
} -result {tt 25 1.2 400.00 400.25 420.00 420.25 0.25 +20.00 +5.00 +20.00 +5.00}

test report-aged-3 {the direction is said plainly: fell, rose, or mixed with counts} -body {
    set grid [ember::report::grid [ember::report::read $agedCase]]
    lmap figure {read_snm wtp hold_snm} {
        ember::report::direction [ember::report::agedLines $grid table hand6t $figure] $figure
    }
} -result {{The read_snm fell at every corner and supply by both methods (-25.00 to -14.00 mV).} {The wtp rose at every corner and supply by both methods (11.00 to 20.00 mV).} {The hold_snm rose in 1, fell in 1 and stayed within 0.005 mV in 2 of the 4 figures (both methods at every corner and supply, -0.20 to 10.00 mV).}}

test report-aged-4 {the aged text tables give the caption once, ahead of their tables} -body {
    set text [ember::report::tables [ember::report::read $agedCase]]
    list [regexp -all -inline -line {^Aged .*$} $text] [regexp -all {end-of-life} $text] \
        [regexp -all -inline -line {^hand6t .*table method.*$} $text] \
        [regexp -all -inline {\S+(?: \S+)*} [lindex [split $text \n] [lsearch [split $text \n] {hand6t WTP*}]+1]]
} -result {{{Aged by the table method, from the table's end-of-life shifts, applied at the aged point}} 1 {{hand6t read SNM, table method, in mV} {hand6t hold SNM, table method, in mV} {hand6t WTP, table method, in mV}} {corner {T (C)} {VDD (V)} {fresh butterfly} {fresh flip} {aged butterfly} {aged flip} {aged diff} {butterfly change (mV)} {butterfly (%)} {flip change (mV)} {flip (%)}}}

test report-aged-5 {an aged supply without its fresh figure fails} -body {
    set text [string map [list "hand6t\ttt\tfresh\t0\t1.35\twtp\tsquare\t440.00\n" "" \
        "hand6t\ttt\tfresh\t0\t1.35\twtp\tnoise\t440.00\n" ""] [ember::readFile $agedCase]]
    set grid [ember::report::grid [ember::report::read [writeText [file join [scratch report_aged_5] results.tsv] $text]]]
    ember::report::agedLines $grid table hand6t wtp
} -returnCodes error -result "hand6t tt fresh at 1.35 V has no wtp"

# Deck tables. The deck case holds the decks of the aged case.
set deckCase [file join $here cases report_decks.tsv]
set deckText [ember::readFile $deckCase]

proc garbledDecks {name map} {
    set text [string map $map $::deckText]
    if {$text eq $::deckText} {
        error "the change to the deck case left it as it was"
    }
    return [writeText [file join [scratch report_decks_$name] decks.tsv] $text]
}

test report-decks-1 {a deck table written by the bit-cell package reads back whole} -body {
    set path [writeText [file join [scratch report_decks_trip] deck.tsv] \
        [ember::bitcell::deckTable sram6t tt fresh {points 28572 seconds 7.9}]]
    ember::report::readDecks $path
} -result {{cell sram6t corner tt set fresh points 28572 seconds 7.9 line 2}}

test report-decks-2 {the deck case reads, and zero points and a microsecond are in range} -body {
    list [ember::report::readDecks $deckCase] \
        [ember::report::readDecks [garbledDecks inside [list "\t28572\t7.9" "\t0\t1e-6"]]]
} -result {{{cell hand6t corner tt set fresh points 28572 seconds 7.9 line 2} {cell hand6t corner tt set table points 26577 seconds 6.2 line 3}} {{cell hand6t corner tt set fresh points 0 seconds 1e-6 line 2} {cell hand6t corner tt set table points 26577 seconds 6.2 line 3}}}

test report-decks-3 {every garbled row fails, naming the file and line} -body {
    set messages {}
    foreach {name map} [list \
        corner [list "\ttt\tfresh" "\ttm\tfresh"] \
        cell [list "hand6t\ttt\ttable" "hand 6t\ttt\ttable"] \
        set [list "\ttable\t" "\tta-ble\t"] \
        negative [list "\t28572\t" "\t-1\t"] \
        fraction [list "\t28572\t" "\t28572.5\t"] \
        no_points [list "\t28572\t" "\t\t"] \
        zero_seconds [list "\t7.9\n" "\t0\n"] \
        negative_seconds [list "\t6.2\n" "\t-6.2\n"] \
        nan_seconds [list "\t7.9\n" "\tnan\n"] \
        word_seconds [list "\t7.9\n" "\tseven\n"] \
        repeated [list "\ttable\t" "\tfresh\t"] \
        short [list "\t7.9\n" "\n"] \
        long [list "\t6.2\n" "\t6.2\t1\n"]] {
        set path [garbledDecks $name $map]
        catch {ember::report::readDecks $path} message
        if {[string first $path $message] < 0} {
            lappend messages "$name does not name its file: $message"
        } else {
            lappend messages [string map [list $path FILE] $message]
        }
    }
    join $messages \n
} -result "line 2 of FILE has corner 'tm', not one of tt, ss, ff, sf, fs
line 3 of FILE has cell 'hand 6t', which is not a name
line 3 of FILE has set 'ta-ble', which is not a name
line 2 of FILE has dc_points '-1', which is not a whole number
line 2 of FILE has dc_points '28572.5', which is not a whole number
line 2 of FILE has dc_points '', which is not a whole number
line 2 of FILE has seconds '0', which is not a positive finite number
line 3 of FILE has seconds '-6.2', which is not a positive finite number
line 2 of FILE has seconds 'nan', which is not a positive finite number
line 2 of FILE has seconds 'seven', which is not a positive finite number
line 3 of FILE repeats the deck of line 2: hand6t tt fresh
line 2 of FILE has 4 fields, not the header's 5: hand6t\ttt\tfresh\t28572
line 3 of FILE has 6 fields, not the header's 5: hand6t\ttt\ttable\t26577\t6.2\t1"

test report-decks-4 {a missing, unknown or repeated column, an empty file, a header alone and a missing file fail} -body {
    set header [lindex [split $deckText \n] 0]
    set paths [list \
        [garbledDecks no_column [list "\tseconds\n" "\n"]] \
        [garbledDecks unknown_column [list dc_points dc_pts]] \
        [garbledDecks twice_column [list "\tseconds\n" "\tseconds\tseconds\n"]] \
        [writeText [file join [scratch report_decks_empty] decks.tsv] ""] \
        [writeText [file join [scratch report_decks_header] decks.tsv] $header\n] \
        [file join [scratch report_decks_missing] decks.tsv]]
    set messages {}
    foreach path $paths {
        catch {ember::report::readDecks $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result "the header of FILE has no column seconds
the header of FILE has an unknown column 'dc_pts': the columns are cell, corner, set, dc_points, seconds
the header of FILE has column seconds twice
deck table FILE is empty: it has no header
deck table FILE has a header but no rows
deck table FILE cannot be read"

test report-decks-5 {a sample set without a deck and a deck without samples fail} -body {
    set rows [ember::report::read $agedCase]
    set missing [ember::report::readDecks [garbledDecks missing [list "hand6t\ttt\ttable\t26577\t6.2\n" ""]]]
    set extra [ember::report::readDecks [garbledDecks extra [list "6.2\n" "6.2\nhand6t\tss\tfresh\t26000\t5.0\n"]]]
    list [catch {ember::report::markdown $rows $missing run} message] $message \
        [catch {ember::report::markdown $rows $extra run} message] $message
} -result {1 {hand6t tt table has samples (line 14 of the results table) but no row in the deck table} 1 {line 4 of the deck table, hand6t ss fresh, has no samples in the results table}}

test report-decks-6 {the point range is picked from unequal counts in both orders, by set} -body {
    set decks {
        {set fresh points 28572} {set fresh points 26577} {set table points 10} {set fresh points 30960}
    }
    list [ember::report::pointRange $decks fresh] [ember::report::pointRange [lreverse $decks] fresh] \
        [ember::report::pointRange $decks table] \
        [catch {ember::report::pointRange $decks aged} message] $message
} -result {{least 26577 most 30960 count 3} {least 26577 most 30960 count 3} {least 10 most 10 count 1} 1 {there are no decks of set aged}}

test report-decks-7 {the deck line gives a range, equal counts or one deck, with thousands grouped} -body {
    list [ember::report::deckWords {{set fresh points 30960} {set fresh points 26577}} fresh] \
        [ember::report::deckWords {{set table points 28572} {set table points 28572}} table] \
        [ember::report::deckWords {{set fresh points 999}} fresh] \
        [lmap count {0 999 1000 28572 1234567} {ember::report::grouped $count}]
} -result {{The fresh decks, one per cell and corner, held 26,577 to 30,960 DC points.} {The table decks, one per cell and corner, held 28,572 DC points each.} {The fresh deck held 999 DC points.} {0 999 1,000 28,572 1,234,567}}

# A scratch git repository with a tracked file under every source path and
# one under reports/, which is not a source
proc sourceRepository {name} {
    set dir [scratch $name]
    foreach file $::trackedFiles {
        file mkdir [file dirname [file join $dir $file]]
        writeText [file join $dir $file] "first\n"
    }
    exec git -c init.defaultBranch=main init -q $dir 2>@1
    exec git -C $dir add -A 2>@1
    exec git -C $dir -c user.name=tests -c user.email=tests@localhost -c commit.gpgsign=false \
        commit -q -m first 2>@1
    return $dir
}
set trackedFiles {bin/ember tcl/ember/report.tcl decks/bitcell.sp cells/sram6t.sp data/duty_table.tsv
    Makefile reports/bitcells.md}

test report-run-1 {a change under any source path, the duty table's included, marks the run} -body {
    set dir [sourceRepository report_run]
    set table [writeText [file join $dir samples.tsv] "untracked\n"]
    file mtime $table [clock scan "2026-12-20 12:00" -format "%Y-%m-%d %H:%M"]
    set commit [exec git -C $dir rev-parse --short HEAD]
    set names [list "clean: [ember::report::runName $dir $table]"]
    foreach file $trackedFiles {
        writeText [file join $dir $file] "second\n"
        lappend names "$file: [ember::report::runName $dir $table]"
        writeText [file join $dir $file] "first\n"
    }
    string map [list $commit COMMIT] [join $names \n]
} -result "clean: the make run of 2026-12-20 at commit COMMIT
bin/ember: the make run of 2026-12-20 at commit COMMIT, with local changes
tcl/ember/report.tcl: the make run of 2026-12-20 at commit COMMIT, with local changes
decks/bitcell.sp: the make run of 2026-12-20 at commit COMMIT, with local changes
cells/sram6t.sp: the make run of 2026-12-20 at commit COMMIT, with local changes
data/duty_table.tsv: the make run of 2026-12-20 at commit COMMIT, with local changes
Makefile: the make run of 2026-12-20 at commit COMMIT, with local changes
reports/bitcells.md: the make run of 2026-12-20 at commit COMMIT"

test report-run-2 {a folder outside any git repository fails and asks for -run} -body {
    set dir [scratch report_run_nogit]
    set table [writeText [file join $dir samples.tsv] "x\n"]
    set saved [array get ::env GIT_CEILING_DIRECTORIES]
    set ::env(GIT_CEILING_DIRECTORIES) [file dirname $dir]
    try {
        list [catch {ember::report::runName $dir $table} message] [string map [list $dir DIR] $message]
    } finally {
        unset ::env(GIT_CEILING_DIRECTORIES)
        array set ::env $saved
    }
} -result {1 {report: git cannot name the commit of DIR, so give the run with -run}}

proc emberReport {args} {
    set status [catch {exec tclsh [file join $::here .. bin ember] report {*}$args} message]
    return [list $status [string trim $message]]
}

test report-command-1 {the report command lists its options} -body {
    emberReport -bogus 1
} -result {1 {ember: report: unknown option -bogus (the options are -in, -decks, -out, -run)}}

test report-command-2 {the command reads the merged tables under build and writes its report there} -body {
    set dir [scratch report_command_defaults]
    set results [fullCase command_defaults]
    file mkdir [file join $dir build bitcell]
    file copy $results [file join $dir build bitcell samples.tsv]
    file copy [decksFor $results] [file join $dir build bitcell decks.tsv]
    set before [pwd]
    cd $dir
    try {
        set out [emberReport -run "the test run"]
    } finally {
        cd $before
    }
    list [lindex $out 0] [lindex [split [lindex $out 1] \n] end] \
        [lindex [split [ember::readFile [file join $dir build reports bitcells.md]] \n] 2] \
        [file exists [file join $dir reports]]
} -result {0 {report written to build/reports/bitcells.md} {Generated by `tclsh bin/ember report` from the test run.} 0}

test report-command-3 {a missing or garbled deck table given with -decks fails and writes nothing} -body {
    set results [fullCase command_decks]
    set out [file join [file dirname $results] bitcells.md]
    set garbled [writeText [file join [file dirname $results] garbled.tsv] \
        [string map {dc_points points} [ember::readFile [decksFor $results]]]]
    list [emberReport -in $results -decks [file join [file dirname $results] none.tsv] -out $out -run x] \
        [emberReport -in $results -decks $garbled -out $out -run x] [file exists $out]
} -match glob -result {{1 {ember: deck table */report_command_decks/none.tsv cannot be read}} {1 {ember: the header of */report_command_decks/garbled.tsv has an unknown column 'points': the columns are cell, corner, set, dc_points, seconds}} 0}
