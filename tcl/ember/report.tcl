# Bit-cell results report

namespace eval ::ember::report {
    variable columns {cell corner set sample vdd_v metric method value_mv}
    variable deckColumns {cell corner set dc_points seconds}
    variable metrics {
        read_snm read_snm_q1 read_snm_q0 hold_snm hold_snm_q1 hold_snm_q0 wtp wtp_q1 wtp_q0
    }
    variable methods {square noise}

    # printed names
    variable figures {read_snm {read SNM} hold_snm {hold SNM} wtp WTP}
    variable methodNames {square butterfly noise flip}

    variable agedSets {
        table {
            title {table method}
            caption {the table's end-of-life shifts, applied at the aged point}
            basis {The aged figures use the duty-cycle table of *Aging Degradation Impact on the
                Stability of 6T-SRAM Bit-cell* (Section 4.2, Table 2). That table was derived for a
                14 nm process with HSPICE's MOSRA ageing model, over a ten-year span and a 12 ns
                period, and has no time axis. We apply its shifts to SG13G2 at 1e8 s, so the results
                compare the two methods and do not qualify the kit.}
        }
    }

    # A change under any of these paths marks the run as having local changes.
    # The duty table is among them, because an edited table changes every aged figure.
    variable sourcePaths {bin tcl decks cells data Makefile}
}

proc ::ember::report::tableLines {path noun columns} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$noun $path cannot be read"
    }
    set text [::ember::readFile $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        error "$noun $path is empty: it has no header"
    }
    set lines [split $text \n]
    checkHeader $path [split [lindex $lines 0] \t] $columns
    if {[llength $lines] < 2} {
        error "$noun $path has a header but no rows"
    }
    return $lines
}

proc ::ember::report::checkHeader {path header columns} {
    foreach column $header {
        if {$column ni $columns} {
            error "the header of $path has an unknown column '$column': the columns are [join $columns {, }]"
        }
        if {[llength [lsearch -all -exact $header $column]] > 1} {
            error "the header of $path has column $column twice"
        }
    }
    foreach column $columns {
        if {$column ni $header} {
            error "the header of $path has no column $column"
        }
    }
}

# Checks every table shares
proc ::ember::report::splitLine {path number line header} {
    set values [split $line \t]
    if {[llength $values] != [llength $header]} {
        error "line $number of $path has [llength $values] fields, not the header's [llength $header]: $line"
    }
    set field {}
    foreach column $header value $values {
        dict set field $column $value
    }
    foreach column {cell set} {
        if {![regexp {^[A-Za-z0-9_]+$} [dict get $field $column]]} {
            error "line $number of $path has $column '[dict get $field $column]', which is not a name"
        }
    }
    set corners [dict keys $::ember::kit::corners]
    if {[dict get $field corner] ni $corners} {
        error "line $number of $path has corner '[dict get $field corner]', not one of [join $corners {, }]"
    }
    return $field
}

proc ::ember::report::row {path number field} {
    variable metrics
    variable methods
    dict with field {}
    if {![string is digit -strict $sample]} {
        error "line $number of $path has sample '$sample', which is not a whole number"
    }
    if {$metric ni $metrics} {
        error "line $number of $path has metric '$metric', not one of [join $metrics {, }]"
    }
    if {$method ni $methods} {
        error "line $number of $path has method '$method', not square or noise"
    }
    foreach column {vdd_v value_mv} {
        if {![::ember::isNumber [dict get $field $column]]} {
            error "line $number of $path has $column '[dict get $field $column]', which is not a finite number"
        }
    }
    set vdd [expr {double($vdd_v)}]
    if {$vdd <= 0} {
        error "line $number of $path has vdd_v $vdd_v, which is not a positive supply"
    }
    return [dict create cell $cell corner $corner set $set sample [scan $sample %d] vdd $vdd \
        metric $metric method $method value [expr {$value_mv / 1000.0}] line $number]
}

proc ::ember::report::rowKey {row {method ""}} {
    if {$method eq ""} {
        set method [dict get $row method]
    }
    return [list {*}[lmap name {cell corner set sample vdd metric} {dict get $row $name}] $method]
}

# Each metric by both methods
proc ::ember::report::checkMethods {path rows seen} {
    foreach row $rows {
        set other [expr {[dict get $row method] eq "square" ? "noise" : "square"}]
        if {![dict exists $seen [rowKey $row $other]]} {
            error "line [dict get $row line] of $path: [dict get $row metric] of [dict get $row cell]\
                [dict get $row corner] [dict get $row set] sample [dict get $row sample] at\
                [format %g [dict get $row vdd]] V has the [dict get $row method] method only, no $other"
        }
    }
}

# Results rows in volts
proc ::ember::report::read {path} {
    variable columns
    set lines [tableLines $path "results table" $columns]
    set header [split [lindex $lines 0] \t]
    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [row $path $number [splitLine $path $number $line $header]]
        set key [rowKey $row]
        if {[dict exists $seen $key]} {
            error "line $number of $path repeats the row of line [dict get $seen $key]: [join $key { }]"
        }
        dict set seen $key $number
        lappend rows $row
    }
    checkMethods $path $rows $seen
    return $rows
}

# Rows of a deck table
proc ::ember::report::readDecks {path} {
    variable deckColumns
    set lines [tableLines $path "deck table" $deckColumns]
    set header [split [lindex $lines 0] \t]
    set decks {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set field [splitLine $path $number $line $header]
        dict with field {}
        if {![string is digit -strict $dc_points]} {
            error "line $number of $path has dc_points '$dc_points', which is not a whole number"
        }
        if {![::ember::isNumber $seconds] || $seconds <= 0} {
            error "line $number of $path has seconds '$seconds', which is not a positive finite number"
        }
        set key [list $cell $corner $set]
        if {[dict exists $seen $key]} {
            error "line $number of $path repeats the deck of line [dict get $seen $key]: [join $key { }]"
        }
        dict set seen $key $number
        lappend decks [dict create cell $cell corner $corner set $set \
            points [scan $dc_points %d] seconds [expr {double($seconds)}] line $number]
    }
    return $decks
}

# Same runs in both tables
proc ::ember::report::checkDecks {decks rows} {
    set sampled {}
    foreach row $rows {
        set key [lmap name {cell corner set} {dict get $row $name}]
        if {![dict exists $sampled $key]} {
            dict set sampled $key [dict get $row line]
        }
    }
    set decked {}
    foreach deck $decks {
        dict set decked [lmap name {cell corner set} {dict get $deck $name}] [dict get $deck line]
    }
    dict for {key line} $sampled {
        if {![dict exists $decked $key]} {
            error "[join $key { }] has samples (line $line of the results table) but no row in the deck table"
        }
    }
    dict for {key line} $decked {
        if {![dict exists $sampled $key]} {
            error "line $line of the deck table, [join $key { }], has no samples in the results table"
        }
    }
}

proc ::ember::report::grid {rows} {
    if {![llength $rows]} {
        error "there are no result rows to report"
    }
    set grid {}
    set samples {}
    foreach row $rows {
        lassign [lmap name {set cell corner vdd metric method sample value} {dict get $row $name}] \
            setName cell corner vdd metric method sample value
        set place [list $setName $cell $corner $vdd]
        if {[dict exists $samples $place] && [dict get $samples $place] != $sample} {
            error "the report takes one sample a supply, but $cell $corner $setName at\
                [format %g $vdd] V has samples [dict get $samples $place] and $sample"
        }
        dict set samples $place $sample
        dict set grid $setName $cell $corner $vdd $metric $method $value
    }
    return $grid
}

# Fresh lines in volts
proc ::ember::report::lines {grid setName cell} {
    variable figures
    if {![dict exists $grid $setName $cell]} {
        error "there are no rows of $cell in set $setName"
    }
    set lines {}
    foreach corner [dict keys $::ember::kit::corners] {
        if {![dict exists $grid $setName $cell $corner]} {
            continue
        }
        set supplies [dict get $grid $setName $cell $corner]
        foreach vdd [lsort -real [dict keys $supplies]] {
            set line [list $corner $vdd]
            foreach figure [dict keys $figures] {
                if {![dict exists $supplies $vdd $figure]} {
                    error "$cell $corner $setName at [format %g $vdd] V has no $figure"
                }
                lappend line [dict get $supplies $vdd $figure square] \
                    [dict get $supplies $vdd $figure noise]
            }
            lappend lines $line
        }
    }
    return $lines
}

proc ::ember::report::temperatures {} {
    set temperatures {}
    foreach corner [dict keys $::ember::kit::corners] {
        dict set temperatures $corner [format %g [::ember::kit::temperature $corner]]
    }
    return $temperatures
}

proc ::ember::report::fields {line temperatures} {
    set corner [lindex $line 0]
    set fields [list $corner [dict get $temperatures $corner] [format %g [lindex $line 1]]]
    foreach {square noise} [lrange $line 2 end] {
        lappend fields [::ember::mv $square] [::ember::mv $noise] [::ember::mv [expr {abs($square - $noise)}]]
    }
    return $fields
}

proc ::ember::report::titles {} {
    variable figures
    variable methodNames
    set titles {corner {T (C)} {VDD (V)}}
    foreach title [dict values $figures] {
        foreach method [dict values $methodNames] {
            lappend titles "$title $method"
        }
        lappend titles "$title diff"
    }
    return $titles
}

# Diffs are compared as printed, so that the places named in the text agree
# with the table where the volts differ in digits that it does not print.
proc ::ember::report::largestGap {lines figure} {
    variable figures
    set index [expr {2 + 2 * [lsearch -exact [dict keys $figures] $figure]}]
    if {$index < 2} {
        error "unknown cell figure $figure: the figures are [join [dict keys $figures] {, }]"
    }
    if {![llength $lines]} {
        error "there are no table lines to take the largest $figure gap from"
    }
    set largest ""
    set places {}
    foreach line $lines {
        set gap [::ember::mv [expr {abs([lindex $line $index] - [lindex $line $index+1])}]]
        set place "[lindex $line 0] [format %g [lindex $line 1]]"
        if {$largest eq "" || $gap > $largest} {
            set largest $gap
            set places [list $place]
        } elseif {$gap == $largest} {
            lappend places $place
        }
    }
    return [dict create gap $largest places $places count [llength $lines]]
}

proc ::ember::report::cells {grid setName} {
    return [lsort [dict keys [dict get $grid $setName]]]
}

# Terminal columns
proc ::ember::report::align {table} {
    set widths [lrepeat [llength [lindex $table 0]] 0]
    foreach row $table {
        set column 0
        foreach field $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $field])}]
            incr column
        }
    }
    set text {}
    foreach row $table {
        set out {}
        set column 0
        foreach field $row {
            set width [lindex $widths $column]
            lappend out [format [expr {$column ? "%*s" : "%-*s"}] $width $field]
            incr column
        }
        lappend text [join $out "  "]
    }
    return [join $text \n]
}

proc ::ember::report::checkSets {grid} {
    variable agedSets
    foreach setName [dict keys $grid] {
        if {$setName ne "fresh" && ![dict exists $agedSets $setName]} {
            error "set $setName has no columns in the report: the report shows fresh and [join [dict keys $agedSets] {, }]"
        }
    }
    if {![dict exists $grid fresh]} {
        error "there are no rows of the fresh set, which every comparison needs"
    }
}

proc ::ember::report::agedSetsOf {grid} {
    variable agedSets
    return [lmap setName [dict keys $agedSets] {
        if {![dict exists $grid $setName]} continue
        set setName
    }]
}

# Terminal tables
proc ::ember::report::tables {rows} {
    variable figures
    variable agedSets
    set grid [grid $rows]
    checkSets $grid
    set temperatures [temperatures]
    set blocks {}
    foreach cell [cells $grid fresh] {
        set table [list [titles]]
        foreach line [lines $grid fresh $cell] {
            lappend table [fields $line $temperatures]
        }
        lappend blocks "$cell, fresh set, in mV\n[align $table]"
    }
    foreach setName [agedSetsOf $grid] {
        set title [dict get $agedSets $setName title]
        lappend blocks "Aged by the $title, from [dict get $agedSets $setName caption]"
        foreach cell [cells $grid $setName] {
            dict for {figure figureTitle} $figures {
                set table [list [agedTitles]]
                foreach line [agedLines $grid $setName $cell $figure] {
                    lappend table [agedFields $line $temperatures]
                }
                lappend blocks "$cell $figureTitle, $title, in mV\n[align $table]"
            }
        }
    }
    return [join $blocks \n\n]\n
}

# Fresh and aged lines
proc ::ember::report::agedLines {grid setName cell figure} {
    if {![dict exists $grid $setName $cell]} {
        error "there are no rows of $cell in set $setName"
    }
    set lines {}
    foreach corner [dict keys $::ember::kit::corners] {
        if {![dict exists $grid $setName $cell $corner]} {
            continue
        }
        foreach vdd [lsort -real [dict keys [dict get $grid $setName $cell $corner]]] {
            set line [list $corner $vdd]
            foreach set [list fresh $setName] {
                if {![dict exists $grid $set $cell $corner $vdd $figure]} {
                    error "$cell $corner $set at [format %g $vdd] V has no $figure"
                }
                lappend line [dict get $grid $set $cell $corner $vdd $figure square] \
                    [dict get $grid $set $cell $corner $vdd $figure noise]
            }
            lappend lines $line
        }
    }
    return $lines
}

proc ::ember::report::agedTitles {} {
    variable methodNames
    set titles {corner {T (C)} {VDD (V)}}
    foreach state {fresh aged} {
        foreach method [dict values $methodNames] {
            lappend titles "$state $method"
        }
    }
    lappend titles {aged diff}
    foreach method [dict values $methodNames] {
        lappend titles "$method change (mV)" "$method (%)"
    }
    return $titles
}

proc ::ember::report::agedFields {line temperatures} {
    lassign $line corner vdd freshSquare freshNoise agedSquare agedNoise
    set fields [list $corner [dict get $temperatures $corner] [format %g $vdd]]
    foreach value [list $freshSquare $freshNoise $agedSquare $agedNoise [expr {abs($agedSquare - $agedNoise)}]] {
        lappend fields [::ember::mv $value]
    }
    foreach fresh [list $freshSquare $freshNoise] aged [list $agedSquare $agedNoise] {
        lappend fields [::ember::mv [expr {$aged - $fresh}] %+.2f] \
            [format %+.2f [::ember::changePercent $fresh $aged]]
    }
    return $fields
}

# Rose or fell, as printed
proc ::ember::report::direction {lines title} {
    set rose 0
    set fell 0
    set same 0
    set changes {}
    foreach line $lines {
        lassign $line corner vdd freshSquare freshNoise agedSquare agedNoise
        foreach fresh [list $freshSquare $freshNoise] aged [list $agedSquare $agedNoise] {
            set change [::ember::mv [expr {$aged - $fresh}]]
            lappend changes $change
            if {$change > 0} {
                incr rose
            } elseif {$change < 0} {
                incr fell
            } else {
                incr same
            }
        }
    }
    set count [llength $changes]
    if {!$count} {
        error "there are no lines to say whether the $title rose or fell"
    }
    set changes [lsort -real $changes]
    set range "[lindex $changes 0] to [lindex $changes end] mV"
    if {$rose == $count} {
        return "The $title rose at every corner and supply by both methods ($range)."
    }
    if {$fell == $count} {
        return "The $title fell at every corner and supply by both methods ($range)."
    }
    return "The $title rose in $rose, fell in $fell and stayed within 0.005 mV in $same of\
        the $count figures (both methods at every corner and supply, $range)."
}

# The opening text names the kit's supplies for every cell. Other supplies
# fail here rather than print under that description.
proc ::ember::report::checkSupplies {lines cell} {
    foreach corner [dict keys $::ember::kit::corners] {
        set found [lmap line $lines {
            if {[lindex $line 0] ne $corner} continue
            lindex $line 1
        }]
        if {![llength $found]} {
            error "$cell has no rows at corner $corner, but the report covers every corner"
        }
        set kit [::ember::kit::supplies $corner]
        set match [expr {[llength $found] == [llength $kit]}]
        foreach vdd $found expected $kit {
            if {$match && abs($vdd - $expected) > 5e-4} {
                set match 0
            }
        }
        if {!$match} {
            error "$cell at corner $corner has supplies [join [lmap vdd $found {format %g $vdd}] {, }] V,\
                not the kit's [join $kit {, }] V"
        }
    }
}

proc ::ember::report::supplyWords {} {
    set words {}
    foreach factor $::ember::kit::supplyFactors {
        if {$factor == 1.0} {
            lappend words "nominal from the kit's Liberty header"
        } else {
            lappend words [format "+%g%%" [expr {($factor - 1.0) * 100.0}]]
        }
    }
    return [join $words ", "]
}

proc ::ember::report::andList {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Corners that share a Liberty file take its first corner's temperature
proc ::ember::report::temperatureWords {temperatures} {
    set owners {}
    set sharers {}
    dict for {corner description} $::ember::kit::corners {
        set liberty [dict get $description liberty]
        if {[dict exists $owners $liberty]} {
            dict lappend sharers [dict get $owners $liberty] $corner
        } else {
            dict set owners $liberty $corner
        }
    }
    set owned [lmap corner [dict values $owners] {
        string cat $corner " " [dict get $temperatures $corner] " C"
    }]
    set text "Every corner runs at the nominal temperature of its Liberty header\
        ([andList $owned]), shown as T in the tables."
    if {[dict size $sharers]} {
        set taken [lmap {owner corners} $sharers {
            string cat [andList $corners] " take the header of " $owner
        }]
        append text " The kit ships Liberty for [andList [dict values $owners]] only, so\
            [andList $taken]."
    }
    return $text
}

proc ::ember::report::grouped {count} {
    while {[regsub {^(\d+)(\d{3})} $count {\1,\2} count]} {}
    return $count
}

# Point range of a set
proc ::ember::report::pointRange {decks setName} {
    set counts [lsort -integer [lmap deck $decks {
        if {[dict get $deck set] ne $setName} continue
        dict get $deck points
    }]]
    if {![llength $counts]} {
        error "there are no decks of set $setName"
    }
    return [dict create least [lindex $counts 0] most [lindex $counts end] count [llength $counts]]
}

proc ::ember::report::deckWords {decks setName} {
    set range [pointRange $decks $setName]
    dict with range {}
    if {$count == 1} {
        return "The $setName deck held [grouped $least] DC points."
    }
    if {$least == $most} {
        return "The $setName decks, one per cell and corner, held [grouped $least] DC points each."
    }
    return "The $setName decks, one per cell and corner, held [grouped $least] to [grouped $most] DC points."
}

proc ::ember::report::placeWords {largest} {
    set places [dict get $largest places]
    if {[llength $places] == [dict get $largest count] && [llength $places] > 1} {
        return "at every corner and supply"
    }
    return "at [andList [lmap place $places {string cat $place " V"}]]"
}

proc ::ember::report::markdownTable {header lines} {
    set rule [lmap title $header {expr {$title eq "corner" ? "---" : "---:"}}]
    set text "| [join $header { | }] |\n| [join $rule { | }] |\n"
    foreach line $lines {
        append text "| [join $line { | }] |\n"
    }
    return $text
}

# Braced paragraph as one line
proc ::ember::report::prose {text} {
    return [string trim [regsub -all {\s+} $text { }]]
}

proc ::ember::report::legend {} {
    set items {
        {*butterfly* is the side of the largest square in the smaller lobe of the butterfly
            curves. For the WTP it is the bit-line voltage at which the lobe of the old state
            vanishes.}
        {*flip* is the noise voltage at which the cell flips, with two opposite DC noise sources
            in series with the inverter inputs. For the WTP it is the bit-line voltage at which
            the cell flips.}
        {*diff* is |butterfly - flip|, the difference of the two methods.}
    }
    set rules {Each figure is the smaller of the cell's two states, and each WTP the lower of its
        two write directions. A higher WTP is an easier write. The 8T read SNM equals its hold SNM
        because the read port leaves the storage nodes alone.}
    set text "All figures are in mV, and the columns name the method.\n\n"
    foreach item $items {
        append text "- [prose $item]\n"
    }
    return "$text\n[prose $rules]\n"
}

# Markdown report
proc ::ember::report::markdown {rows decks runName} {
    variable figures
    variable agedSets
    if {[string trim $runName] eq "" || [string first \n $runName] >= 0} {
        error "the run name must be one line of text, not '$runName'"
    }
    set grid [grid $rows]
    checkSets $grid
    checkDecks $decks $rows
    set temperatures [temperatures]
    set cells [cells $grid fresh]
    set corners [dict keys $::ember::kit::corners]
    set supplyCount [lindex {none one two three four five} [llength $::ember::kit::supplyFactors]]

    # opening text
    set text "# Bit-cell margins\n\n"
    append text "Generated by `tclsh bin/ember report` from $runName.\n"
    foreach setName [agedSetsOf $grid] {
        append text "\n[prose [dict get $agedSets $setName basis]]\n"
    }
    append text "\nThe fresh figures come from the decks of [andList $cells] at every corner\
        ([join $corners {, }]) and the $supplyCount supplies per corner ([supplyWords]).\
        [temperatureWords $temperatures] [deckWords $decks fresh]\n\n"
    append text [legend]

    foreach cell $cells {
        set lines [lines $grid fresh $cell]
        checkSupplies $lines $cell
        append text "\n## $cell\n\n"
        append text [markdownTable [titles] [lmap line $lines {fields $line $temperatures}]]
        set words {}
        dict for {figure title} $figures {
            set largest [largestGap $lines $figure]
            lappend words "[dict get $largest gap] mV for the $title [placeWords $largest]"
        }
        append text "\nThe methods differ most by [andList $words].\n"
    }
    foreach setName [agedSetsOf $grid] {
        append text [agedMarkdown $grid $decks $setName $temperatures]
    }
    return $text
}

proc ::ember::report::agedMarkdown {grid decks setName temperatures} {
    variable figures
    variable agedSets
    set title [dict get $agedSets $setName title]
    set text "\n# Aged by the $title\n\n"
    append text "The aged figures of every table below come from\
        [dict get $agedSets $setName caption]. Each table gives them beside the fresh figures,\
        with the aged diff and the change from fresh by each method. [deckWords $decks $setName]\n"
    foreach cell [cells $grid $setName] {
        dict for {figure figureTitle} $figures {
            set lines [agedLines $grid $setName $cell $figure]
            checkSupplies $lines $cell
            append text "\n## $cell $figureTitle\n\n"
            append text [markdownTable [agedTitles] [lmap line $lines {agedFields $line $temperatures}]]
            append text "\n[direction $lines $figureTitle]\n"
        }
    }
    return $text
}

proc ::ember::report::write {path rows decks runName} {
    set text [markdown $rows $decks $runName]
    file mkdir [file dirname $path]
    return [::ember::writeFile $path $text]
}

# Run name
proc ::ember::report::runName {root table} {
    variable sourcePaths
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "report: git cannot name the commit of $root, so give the run with -run"
    }
    set date [clock format [file mtime $table] -format %Y-%m-%d]
    set name "the make run of $date at commit $commit"
    if {[exec git -C $root status --porcelain --untracked-files=no -- {*}$sourcePaths] ne ""} {
        append name ", with local changes"
    }
    return $name
}
