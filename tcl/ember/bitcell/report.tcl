# Bit-cell results report

namespace eval ::ember::report {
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

    # A lower figure is the worse one for every metric, the WTP included,
    # because a lower WTP is a harder write.
    variable sides {read_snm low hold_snm low wtp low}

    # Published trends of *Bias Temperature Instability analysis of FinFET
    # based SRAM cells*, compared with our sram6t and sram8t at tt
    variable trendCells {sram6t sram8t}
    variable trends {
        {kind change cell sram6t metric read_snm sign -1 label {6T read SNM change (DS1)}
            published {-16.72% (Table II)}}
        {kind change cell sram6t metric hold_snm sign -1 label {6T hold SNM change}
            published {-14.91% (Table II)}}
        {kind change cell sram6t metric wtp sign 1 label {6T WTP change}
            published {+6.81% (Table II)}}
        {kind order cell sram6t label {6T read SNM loses more than hold SNM}
            published {16.72% against 14.91% (Table II)}}
        {kind supply cell sram6t metric read_snm label {6T read SNM loss at +12.5% and +25% supply}
            published {-14.8% at 0.9 V and -13.3% at 1.0 V against -16.7% at 0.8 V (Table I, BTI rows)}}
        {kind change cell sram8t metric read_snm sign -1 label {8T read SNM change}
            published {-21.9% (Table III)}}
        {kind change cell sram8t metric hold_snm sign -1 label {8T hold SNM change}
            published {-16.1% (Table III)}}
        {kind change cell sram8t metric wtp sign 1 label {8T WTP change}
            published {5.95%, as printed (Table III)}}
        {kind ratio label {8T against 6T, read SNM loss}
            published {the 8T degrades 1.31 times faster (abstract)}}
    }

    # A change under any of these paths marks the run as having local changes.
    # The duty table is among them, because an edited table changes every aged figure.
    variable sourcePaths {bin tcl decks cells data Makefile}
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
proc ::ember::report::align {table {left 0}} {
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
            lappend out [format [expr {$column in $left ? "%-*s" : "%*s"}] $width $field]
            incr column
        }
        lappend text [join $out "  "]
    }
    return [join $text \n]
}

proc ::ember::report::checkSets {grid} {
    if {![dict exists $grid fresh]} {
        error "there are no rows of the fresh set, which every comparison needs"
    }
}

proc ::ember::report::checkTableSet {grid} {
    if {![dict exists $grid table]} {
        error "the occupancy tables give the table method beside the samples, but there are no rows of set table"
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

    # occupancy and trends
    set occupancy [occupancy $rows]
    if {[dict size $occupancy]} {
        checkTableSet $grid
        lappend blocks "Aged by the occupancy method, [countWords [sampleCounts $rows]]"
        foreach cell [lsort [dict keys $occupancy]] {
            lappend blocks "$cell, occupancy set, in mV and % change from fresh\n[align [occupancyGrid $grid $occupancy $cell $temperatures] {0 3 4}]"
        }
        set table [list [trendTitles] {*}[trendRows $grid $occupancy]]
        lappend blocks "Published trends at tt, [lindex [::ember::kit::supplies tt] 0] V, butterfly method\n[align $table {0 1 2 3 4 5}]"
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

proc ::ember::report::deckWords {decks setName {each "one per cell and corner"}} {
    set range [pointRange $decks $setName]
    dict with range {}
    if {$count == 1} {
        return "The $setName deck held [grouped $least] DC points."
    }
    if {$least == $most} {
        return "The $setName decks, $each, held [grouped $least] DC points each."
    }
    return "The $setName decks, $each, held [grouped $least] to [grouped $most] DC points."
}

proc ::ember::report::placeWords {largest} {
    set places [dict get $largest places]
    if {[llength $places] == [dict get $largest count] && [llength $places] > 1} {
        return "at every corner and supply"
    }
    return "at [andList [lmap place $places {string cat $place " V"}]]"
}

proc ::ember::report::markdownTable {header lines {left corner}} {
    set rule [lmap title $header {expr {$title in $left ? "---" : "---:"}}]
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

# Markdown report. The plot folder is given relative to the report's own folder.
proc ::ember::report::markdown {rows decks runName {plots plots}} {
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

    # occupancy, trends and plots
    set occupancy [occupancy $rows]
    if {[dict size $occupancy]} {
        append text [occupancyMarkdown $grid $occupancy [sampleCounts $rows] $decks $temperatures]
        append text [trendMarkdown $grid $occupancy $temperatures]
        append text [plotMarkdown [lsort [dict keys $occupancy]] $plots]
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

# The plot folder is a path from the current folder, the one that ember plot
# writes to unless told otherwise, and the report links it relative to its
# own folder.
proc ::ember::report::write {path rows decks runName {plots build/plots}} {
    set text [markdown $rows $decks $runName [relativePath [file dirname $path] $plots]]
    file mkdir [file dirname $path]
    return [::ember::writeFile $path $text]
}

# Occupancy statistics

proc ::ember::report::ageTitle {age} {
    return [expr {$age == $::ember::occupancy::tenYears ? "10 y" : "$age s"}]
}

# Supply key of the tables nearest a kit supply
proc ::ember::report::supplyKey {supplies vdd place} {
    foreach key $supplies {
        if {abs($key - $vdd) <= 5e-4} {
            return $key
        }
    }
    error "$place has no rows at [format %g $vdd] V"
}

# Fresh, table and the statistics of each age for one cell figure, in volts
proc ::ember::report::occupancyFigures {grid occupancy cell corner vdd metric method} {
    variable sides
    set result {}
    foreach setName {fresh table} {
        if {![dict exists $grid $setName $cell $corner $vdd $metric $method]} {
            error "$cell $corner $setName at [format %g $vdd] V has no $metric, which the occupancy tables need"
        }
        dict set result $setName [dict get $grid $setName $cell $corner $vdd $metric $method]
    }
    foreach age [occupancyAges] {
        if {![dict exists $occupancy $cell $corner $vdd $metric $method $age]} {
            error "$cell $corner occupancy at [format %g $vdd] V has no $metric $method at $age s"
        }
        dict set result $age [::ember::stats::describe \
            [dict get $occupancy $cell $corner $vdd $metric $method $age] \
            "$cell $corner occupancy, $metric $method at [format %g $vdd] V and $age s" \
            [dict get $sides $metric]]
    }
    return $result
}

proc ::ember::report::occupancyTitles {} {
    set titles {fresh table {table (%)}}
    foreach age [occupancyAges] {
        set when [ageTitle $age]
        lappend titles "mean $when" "sd $when" "3-sigma $when" "mean $when (%)" "3-sigma $when (%)"
    }
    return $titles
}

# Figures in mV and changes from fresh in %
proc ::ember::report::occupancyFields {figures} {
    set fresh [dict get $figures fresh]
    set table [dict get $figures table]
    set fields [list [::ember::mv $fresh] [::ember::mv $table] \
        [format %+.2f [::ember::changePercent $fresh $table]]]
    foreach age [occupancyAges] {
        dict with figures $age {}
        lappend fields [::ember::mv $mean] [::ember::mv $sd] [::ember::mv $sigma3] \
            [format %+.2f [::ember::changePercent $fresh $mean]] \
            [format %+.2f [::ember::changePercent $fresh $sigma3]]
    }
    return $fields
}

# Supplies of a cell's occupancy samples at each corner, in kit order
proc ::ember::report::occupancyPlaces {occupancy cell} {
    if {![dict exists $occupancy $cell]} {
        error "there are no occupancy samples of $cell"
    }
    set places {}
    foreach corner [dict keys $::ember::kit::corners] {
        if {![dict exists $occupancy $cell $corner]} {
            continue
        }
        foreach vdd [lsort -real [dict keys [dict get $occupancy $cell $corner]]] {
            lappend places [list $corner $vdd]
        }
    }
    return $places
}

# Rows of one supply, metric by metric and butterfly before flip
proc ::ember::report::occupancyRows {grid occupancy cell corner vdd} {
    variable figures
    variable methodNames
    set rows {}
    dict for {metric title} $figures {
        dict for {method name} $methodNames {
            lappend rows [list $title $name {*}[occupancyFields \
                [occupancyFigures $grid $occupancy $cell $corner $vdd $metric $method]]]
        }
    }
    return $rows
}

# Every corner and supply of a cell
proc ::ember::report::occupancyGrid {grid occupancy cell temperatures} {
    set table [list [list corner {T (C)} {VDD (V)} metric method {*}[occupancyTitles]]]
    foreach place [occupancyPlaces $occupancy $cell] {
        lassign $place corner vdd
        foreach row [occupancyRows $grid $occupancy $cell $corner $vdd] {
            lappend table [list $corner [dict get $temperatures $corner] [format %g $vdd] {*}$row]
        }
    }
    return $table
}

proc ::ember::report::countWords {counts} {
    set byCount {}
    foreach corner [dict keys $::ember::kit::corners] {
        if {[dict exists $counts $corner]} {
            dict lappend byCount [dict get $counts $corner] $corner
        }
    }
    if {[dict size $byCount] == 1 && [llength [dict keys $counts]] == [dict size $::ember::kit::corners]} {
        return "samples 1 to [lindex [dict keys $byCount] 0] at every corner"
    }
    return "samples [andList [lmap {count corners} $byCount {string cat "1 to " $count " at " [andList $corners]}]]"
}

# Calibration and growth, from the CET map that drew the shifts
proc ::ember::report::calibrationWords {} {
    set map [::ember::occupancy::readMap]
    set duty [dict get $map calibration_duty]
    set exponent [dict get $map growth_exponent]
    set inverse [expr {1.0 / $exponent}]
    if {abs($inverse - round($inverse)) < 1e-6} {
        set law "t^(1/[expr {round($inverse)}])"
    } else {
        set law "t^[format %.4g $exponent]"
    }
    set growth [expr {($::ember::occupancy::agedTime / [dict get $map ten_years_s]) ** $exponent}]
    set stress [expr {round($duty * 100)}]
    return "We calibrate the method at DF [format %g $duty] and ten years, where its mean shift equals\
        the table's $stress:[expr {100 - $stress}] row ([dict get $map nmos row_mv] mV for the NMOS and\
        [dict get $map pmos row_mv] mV for the PMOS). The figures at $::ember::occupancy::agedTime s\
        follow from the assumed $law growth, which puts the mean shift at [format %.3f $growth] of its\
        ten-year value. The table method applies its end-of-life shifts at\
        $::ember::occupancy::agedTime s unchanged, which is why the two methods differ at\
        $::ember::occupancy::agedTime s."
}

proc ::ember::report::occupancyMarkdown {grid occupancy counts decks temperatures} {
    checkTableSet $grid
    set aged $::ember::occupancy::agedTime
    set nominal [lindex [::ember::kit::supplies tt] 0]
    set least [tcl::mathfunc::min {*}[dict values $counts]]
    set most [tcl::mathfunc::max {*}[dict values $counts]]

    set text "\n# Aged by the occupancy method\n\n"
    append text [prose "The occupancy method follows *Bias Temperature Instability analysis of FinFET
        based SRAM cells* (Section II). Every device of a sample carries its own draw of oxide traps,
        and Eq. 1 of that paper gives the occupancy of each trap under the duty factor of the
        device's gate. One deck measures a sample at $aged s and at ten years
        ($::ember::occupancy::tenYears s). The set holds [countWords $counts] for each cell.
        [deckWords $decks occupancy "one per cell, corner and sample with both ages"]"]\n\n
    append text [calibrationWords]\n\n
    append text [prose {The amplitude of every trap is the charge-sheet value q / (C_ox W L).
        Published amplitudes in small devices are often a few times that, so the spread shown here
        is a lower bound. Neither method makes a shift depend on the supply or the temperature, so
        one shift set serves every corner and supply.}]\n\n
    append text [prose "The 3-sigma point is the mean less three standard deviations, on the low side
        for every metric because the lower figure is the worse one. With
        [expr {$least == $most ? $least : "$least to $most"}] samples the 0.135% point cannot be read
        from the samples themselves, so it comes from the moments and assumes a normal spread. The
        standard deviation is that of a sample (N - 1). Every change is taken from the fresh figure of
        the same method, in %, and a negative change is a loss."]\n

    foreach cell [lsort [dict keys $occupancy]] {
        set places [occupancyPlaces $occupancy $cell]
        checkSupplies $places $cell
        set nominalKey [supplyKey [dict keys [dict get $occupancy $cell tt]] $nominal "$cell tt occupancy"]
        append text "\n## $cell at tt, [format %g $nominal] V and [dict get $temperatures tt] C\n\n"
        append text [markdownTable [list metric method {*}[occupancyTitles]] \
            [occupancyRows $grid $occupancy $cell tt $nominalKey] {metric method}]
        append text "\n## $cell at every corner and supply\n\n"
        set table [occupancyGrid $grid $occupancy $cell $temperatures]
        append text [markdownTable [lindex $table 0] [lrange $table 1 end] {corner metric method}]
    }
    return $text
}

# Published trends

# Change from fresh in % at tt by the butterfly method, for the table set or
# the occupancy mean at the aged point
proc ::ember::report::trendChange {grid occupancy how cell vdd metric} {
    if {![dict exists $grid fresh $cell tt]} {
        error "the published trends need $cell at tt, which has no fresh rows"
    }
    set key [supplyKey [dict keys [dict get $grid fresh $cell tt]] $vdd "$cell tt fresh"]
    set figures [occupancyFigures $grid $occupancy $cell tt $key $metric square]
    set fresh [dict get $figures fresh]
    if {$how eq "table"} {
        return [::ember::changePercent $fresh [dict get $figures table]]
    }
    return [::ember::changePercent $fresh [dict get $figures $::ember::occupancy::agedTime mean]]
}

# Our side of a trend as text and whether it has the published sign. Every
# comparison is made on the figures as printed. The supplies are those of tt.
proc ::ember::report::trendResult {trend changes supplies} {
    set nominal [lindex $supplies 0]
    switch -- [dict get $trend kind] {
        change {
            set value [format %.2f [dict get $changes [dict get $trend cell] $nominal [dict get $trend metric]]]
            set agrees [expr {$value * [dict get $trend sign] > 0}]
            return [list [format %+.2f%% $value] $agrees]
        }
        order {
            set cell [dict get $trend cell]
            set read [format %.2f [dict get $changes $cell $nominal read_snm]]
            set hold [format %.2f [dict get $changes $cell $nominal hold_snm]]
            return [list [format "read %+.2f%%, hold %+.2f%%" $read $hold] [expr {$read < $hold}]]
        }
        supply {
            set values [lmap vdd $supplies {
                format %.2f [dict get $changes [dict get $trend cell] $vdd [dict get $trend metric]]
            }]
            lassign $values low middle high
            set text [format "%+.2f%% at %s V and %+.2f%% at %s V against %+.2f%% at %s V" \
                $middle [lindex $supplies 1] $high [lindex $supplies 2] $low $nominal]
            return [list $text [expr {$high < 0 && $low < $middle && $middle < $high}]]
        }
        ratio {
            variable trendCells
            lassign [lmap cell $trendCells {
                format %.2f [dict get $changes $cell $nominal read_snm]
            }] six eight
            set text [format "8T %+.2f%%, 6T %+.2f%%" $eight $six]
            if {$six < 0 && $eight < 0} {
                set text "[format %.2f [expr {$eight / $six}]] times ($text)"
            }
            return [list $text [expr {$six < 0 && $eight < $six}]]
        }
    }
    error "unknown kind of trend '[dict get $trend kind]'"
}

# Trend rows: label, published figure, then our figure and sign for the
# table method and for the occupancy mean
proc ::ember::report::trendRows {grid occupancy} {
    variable trends
    variable trendCells
    set supplies [::ember::kit::supplies tt]
    set rows {}
    set results {}
    foreach how {table occupancy} {
        set changes {}
        foreach cell $trendCells {
            foreach vdd $supplies {
                foreach metric {read_snm hold_snm wtp} {
                    dict set changes $cell $vdd $metric [trendChange $grid $occupancy $how $cell $vdd $metric]
                }
            }
        }
        dict set results $how $changes
    }
    foreach trend $trends {
        set row [list [dict get $trend label] [dict get $trend published]]
        foreach how {table occupancy} {
            lassign [trendResult $trend [dict get $results $how] $supplies] text agrees
            lappend row $text [expr {$agrees ? "yes" : "no"}]
        }
        lappend rows $row
    }
    return $rows
}

proc ::ember::report::trendTitles {} {
    return [list trend {published (FinFET, 0.8 V nominal, 1e8 s)} {table method} {same sign} \
        "occupancy mean at $::ember::occupancy::agedTime s" {same sign}]
}

proc ::ember::report::trendMarkdown {grid occupancy temperatures} {
    set supplies [::ember::kit::supplies tt]
    set steps [lmap factor [lrange $::ember::kit::supplyFactors 1 end] {
        format %g%% [expr {($factor - 1.0) * 100.0}]
    }]
    set text "\n# Published trends\n\n"
    append text [prose "We compare the direction of our changes with the published figures of *Bias
        Temperature Instability analysis of FinFET based SRAM cells* (Khan et al.), which ages FinFET
        cells at a 0.8 V nominal supply for 1e8 s. Our figures are taken at tt,
        [dict get $temperatures tt] C and [lindex $supplies 0] V by the butterfly method, aged by the
        table method and by the mean of the occupancy samples at $::ember::occupancy::agedTime s. Our
        [lindex $supplies 1] V and [lindex $supplies 2] V lie [andList $steps] above nominal, the same
        steps as their 0.9 V and 1.0 V. The trends are compared and not gated, and each row says
        whether our figure has the published sign. The sizes are not expected to match, because the
        process, the ageing models and the cells differ."]\n\n
    append text [markdownTable [trendTitles] [trendRows $grid $occupancy] [lrange [trendTitles] 0 1]]
    append text \n[prose {The read-over-hold row holds when our read SNM change lies below our hold
        SNM change. The supply row holds when the read SNM falls at all three supplies and the loss
        shrinks as the supply rises. The 8T against 6T row compares the read SNM losses, because
        21.9% over 16.72% gives the 1.31 of the abstract, and it holds when both cells lose read SNM
        and the 8T loses more.}]\n
    append text \n[prose {Their 8T is a write-assist cell, while ours is read-decoupled with its own
        read port, so the 8T rows compare different cells. Note that Table III prints the 8T WTP
        change as 5.95%, while its own initial and degraded values (0.458 and 0.431 V) give -5.9%. We
        quote it as printed and compare our sign with the printed one.}]\n
    return $text
}

# Plots

# A folder relative to another, with forward slashes for markdown
proc ::ember::report::relativePath {from to} {
    set base [file split [file normalize $from]]
    set target [file split [file normalize $to]]
    set common 0
    while {$common < [llength $base] && $common < [llength $target]
            && [lindex $base $common] eq [lindex $target $common]} {
        incr common
    }
    set parts [concat [lrepeat [expr {[llength $base] - $common}] ..] [lrange $target $common end]]
    if {![llength $parts]} {
        return .
    }
    return [join $parts /]
}

proc ::ember::report::plotMarkdown {cells folder} {
    variable figures
    if {$folder eq "" || [regexp {[\s()<>\[\]]} $folder]} {
        error "the plot folder '$folder' cannot go into a markdown image link"
    }
    set nominal [format %g [lindex [::ember::kit::supplies tt] 0]]
    set text "\n# Plots\n\n"
    append text [prose "Each plot shows the occupancy samples of one cell and metric at tt and
        $nominal V beside its fresh and table figures."]\n
    foreach cell $cells {
        dict for {metric title} $figures {
            set name ${cell}_tt_$metric.png
            if {$folder ne "."} {
                set name $folder/$name
            }
            append text "\n!\[$cell $title at tt and $nominal V\]($name)\n"
        }
    }
    return $text
}

# Run name
proc ::ember::report::runName {root table {paths ""}} {
    variable sourcePaths
    if {$paths eq ""} {
        set paths $sourcePaths
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "report: git cannot name the commit of $root, so give the run with -run"
    }
    set date [clock format [file mtime $table] -format %Y-%m-%d]
    set name "the make run of $date at commit $commit"
    if {[exec git -C $root status --porcelain --untracked-files=no -- {*}$paths] ne ""} {
        append name ", with local changes"
    }
    return $name
}
