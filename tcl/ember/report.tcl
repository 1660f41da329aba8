# Tables of the bit-cell results: text for the terminal, markdown for reports/

namespace eval ::ember::report {
    variable columns {cell corner set sample vdd_v metric method value_mv}
    variable metrics {
        read_snm read_snm_q1 read_snm_q0 hold_snm hold_snm_q1 hold_snm_q0 wtp wtp_q1 wtp_q0
    }
    variable methods {square noise}

    # the cell figures in the tables, the smaller of the two states, and their titles
    variable figures {read_snm {read SNM} hold_snm {hold SNM} wtp WTP}

    # aged sets and the caption of their tables
    variable agedSets {
        table {title {table method} caption {the table's end-of-life shifts, applied at the aged point}}
    }
}

# Rows of a results table, values in volts; every field is checked
proc ::ember::report::read {path} {
    variable columns
    variable metrics
    variable methods
    if {![file isfile $path] || ![file readable $path]} {
        error "results table $path cannot be read"
    }
    set text [::ember::readFile $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        error "results table $path is empty: it has no header"
    }
    set lines [split $text \n]
    set header [split [lindex $lines 0] \t]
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
    if {[llength $lines] < 2} {
        error "results table $path has a header but no rows"
    }
    set corners [dict keys $::ember::kit::corners]
    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "line $number of $path has [llength $fields] fields, not the header's [llength $header]: $line"
        }
        foreach column $header value $fields {
            set field($column) $value
        }
        foreach column {cell set} {
            if {![regexp {^[A-Za-z0-9_]+$} $field($column)]} {
                error "line $number of $path has $column '$field($column)', which is not a name"
            }
        }
        if {$field(corner) ni $corners} {
            error "line $number of $path has corner '$field(corner)', not one of [join $corners {, }]"
        }
        if {![string is digit -strict $field(sample)]} {
            error "line $number of $path has sample '$field(sample)', which is not a whole number"
        }
        if {$field(metric) ni $metrics} {
            error "line $number of $path has metric '$field(metric)', not one of [join $metrics {, }]"
        }
        if {$field(method) ni $methods} {
            error "line $number of $path has method '$field(method)', not square or noise"
        }
        foreach column {vdd_v value_mv} {
            if {![::ember::isNumber $field($column)]} {
                error "line $number of $path has $column '$field($column)', which is not a finite number"
            }
        }
        set vdd [expr {double($field(vdd_v))}]
        if {$vdd <= 0} {
            error "line $number of $path has vdd_v $field(vdd_v), which is not a positive supply"
        }
        set key [list $field(cell) $field(corner) $field(set) [scan $field(sample) %d] $vdd \
            $field(metric) $field(method)]
        if {[dict exists $seen $key]} {
            error "line $number of $path repeats the row of line [dict get $seen $key]: [join $key { }]"
        }
        dict set seen $key $number
        lappend rows [dict create cell $field(cell) corner $field(corner) set $field(set) \
            sample [lindex $key 3] vdd $vdd metric $field(metric) method $field(method) \
            value [expr {$field(value_mv) / 1000.0}] line $number]
    }
    # each metric by both methods
    foreach row $rows {
        set other [expr {[dict get $row method] eq "square" ? "noise" : "square"}]
        set key [list {*}[lmap name {cell corner set sample vdd metric} {dict get $row $name}] $other]
        if {![dict exists $seen $key]} {
            error "line [dict get $row line] of $path: [dict get $row metric] of [dict get $row cell]\
                [dict get $row corner] [dict get $row set] sample [dict get $row sample] at\
                [format %g [dict get $row vdd]] V has the [dict get $row method] method only, no $other"
        }
    }
    return $rows
}

# set -> cell -> corner -> supply -> metric -> method -> value, one sample a supply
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

# Table lines of one cell and set in corner order and ascending supply:
# corner, supply, then square and noise of each cell figure, in volts. A
# corner without rows gives no lines; the markdown report requires every corner.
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

# Printed fields of one table line: corner, supply, then square, noise and
# gap |square - noise| of each cell figure, in mV
proc ::ember::report::fields {line} {
    set fields [list [lindex $line 0] [format %g [lindex $line 1]]]
    foreach {square noise} [lrange $line 2 end] {
        lappend fields [::ember::mv $square] [::ember::mv $noise] [::ember::mv [expr {abs($square - $noise)}]]
    }
    return $fields
}

proc ::ember::report::titles {} {
    variable figures
    set titles {corner {VDD (V)}}
    foreach title [dict values $figures] {
        lappend titles "$title square" noise gap
    }
    return $titles
}

# The largest gap of one cell figure over the table lines, as printed: its
# value in mV and every place "corner vdd" that has it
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

# Cells of a set, by name
proc ::ember::report::cells {grid setName} {
    return [lsort [dict keys [dict get $grid $setName]]]
}

# Columns padded to their widest field: the first to the left, the rest to the right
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

# Sets of the rows: fresh must be there, and every other set must be a known aged one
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

# Text tables: the fresh figures of each cell, then each aged set by cell and figure
proc ::ember::report::tables {rows} {
    variable figures
    variable agedSets
    set grid [grid $rows]
    checkSets $grid
    set blocks {}
    foreach cell [cells $grid fresh] {
        set table [list [titles]]
        foreach line [lines $grid fresh $cell] {
            lappend table [fields $line]
        }
        lappend blocks "$cell, fresh set, in mV\n[align $table]"
    }
    foreach setName [agedSetsOf $grid] {
        foreach cell [cells $grid $setName] {
            dict for {figure title} $figures {
                set table [list [agedTitles]]
                foreach line [agedLines $grid $setName $cell $figure] {
                    lappend table [agedFields $line]
                }
                lappend blocks "$cell $title, [dict get $agedSets $setName title]\
                    ([dict get $agedSets $setName caption]), in mV\n[align $table]"
            }
        }
    }
    return [join $blocks \n\n]\n
}

# Lines {corner vdd freshSquare freshNoise agedSquare agedNoise} of one
# figure, in volts, for every corner and supply of the aged set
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
    return {corner {VDD (V)} {fresh square} noise {aged square} noise gap
        {change square} % {change noise} %}
}

# Printed fields of one aged line: fresh and aged by both methods, the aged
# gap, and the change of each method from fresh in mV and %
proc ::ember::report::agedFields {line} {
    lassign $line corner vdd freshSquare freshNoise agedSquare agedNoise
    return [list $corner [format %g $vdd] [::ember::mv $freshSquare] [::ember::mv $freshNoise] \
        [::ember::mv $agedSquare] [::ember::mv $agedNoise] [::ember::mv [expr {abs($agedSquare - $agedNoise)}]] \
        [format %+.2f [expr {($agedSquare - $freshSquare) * 1000.0}]] [format %+.2f [::ember::changePercent $freshSquare $agedSquare]] \
        [format %+.2f [expr {($agedNoise - $freshNoise) * 1000.0}]] [format %+.2f [::ember::changePercent $freshNoise $agedNoise]]]
}

# Whether a figure rose or fell from fresh, in one plain sentence over
# every line and both methods, as printed
proc ::ember::report::direction {lines title} {
    set rose 0
    set fell 0
    set same 0
    set changes {}
    foreach line $lines {
        lassign $line corner vdd freshSquare freshNoise agedSquare agedNoise
        foreach fresh [list $freshSquare $freshNoise] aged [list $agedSquare $agedNoise] {
            set change [format %.2f [expr {($aged - $fresh) * 1000.0}]]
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

# The supplies of a cell's rows must be the kit's at every corner, so that
# the report can say where they come from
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

proc ::ember::report::placeWords {largest} {
    set places [dict get $largest places]
    if {[llength $places] == [dict get $largest count] && [llength $places] > 1} {
        return "at every corner and supply"
    }
    set places [lmap place $places {string cat $place " V"}]
    if {[llength $places] == 1} {
        return "at [lindex $places 0]"
    }
    return "at [join [lrange $places 0 end-1] {, }] and [lindex $places end]"
}

# The markdown report; runName names the build it reads
proc ::ember::report::markdown {rows runName} {
    variable figures
    if {[string trim $runName] eq "" || [string first \n $runName] >= 0} {
        error "the run name must be one line of text, not '$runName'"
    }
    set grid [grid $rows]
    checkSets $grid
    set cells [cells $grid fresh]
    set corners [dict keys $::ember::kit::corners]
    set supplyCount [lindex {none one two three four five} [llength $::ember::kit::supplyFactors]]
    set text "Generated by `tclsh bin/ember report` (run by `make report`) from $runName.\n\n"
    append text "# Bit-cell margins\n\n"
    append text "The figures come from the fresh decks of [join $cells { and }] at every corner\
        ([join $corners {, }]) and the $supplyCount supplies per corner ([supplyWords]).\
        Each figure is the smaller of the cell's two states, or the lower of its two write\
        directions, in mV. The gap is |square - noise|.\n"
    set header [titles]
    set rule [lmap title $header {expr {$title eq "corner" ? "---" : "---:"}}]
    foreach cell $cells {
        set lines [lines $grid fresh $cell]
        checkSupplies $lines $cell
        append text "\n## $cell\n\n"
        append text "| [join $header { | }] |\n| [join $rule { | }] |\n"
        foreach line $lines {
            append text "| [join [fields $line] { | }] |\n"
        }
        set words {}
        dict for {figure title} $figures {
            set largest [largestGap $lines $figure]
            lappend words "[dict get $largest gap] mV for the $title [placeWords $largest]"
        }
        append text "\nThe largest gaps are [join [lrange $words 0 end-1] {, }] and [lindex $words end].\n"
    }
    foreach setName [agedSetsOf $grid] {
        append text [agedMarkdown $grid $setName $runName]
    }
    return $text
}

# Aged tables of one set, a cell and figure each, with the caption and run
proc ::ember::report::agedMarkdown {grid setName runName} {
    variable figures
    variable agedSets
    set title [dict get $agedSets $setName title]
    set caption [dict get $agedSets $setName caption]
    set text "\n# [string toupper [string index $title 0]][string range $title 1 end]\n\n"
    append text "Each table gives the fresh figures beside those of the $title, the aged gap\
        |square - noise| and the change from fresh by each method. The table has no time axis.\
        Its source gives the shifts for ten years, and they are applied at the aged point that\
        the specification names (1e8 s).\n"
    set header [agedTitles]
    set rule [lmap column $header {expr {$column eq "corner" ? "---" : "---:"}}]
    foreach cell [cells $grid $setName] {
        dict for {figure figureTitle} $figures {
            set lines [agedLines $grid $setName $cell $figure]
            checkSupplies $lines $cell
            append text "\n## $cell $figureTitle\n\n"
            append text "| [join $header { | }] |\n| [join $rule { | }] |\n"
            foreach line $lines {
                append text "| [join [agedFields $line] { | }] |\n"
            }
            append text "\n$cell $figureTitle, $title: $caption. From $runName.\n\n"
            append text "[direction $lines $figureTitle]\n"
        }
    }
    return $text
}

# Writes the markdown report to path and returns the path
proc ::ember::report::write {path rows runName} {
    set text [markdown $rows $runName]
    file mkdir [file dirname $path]
    return [::ember::writeFile $path $text]
}
