# End-of-life to fresh delay ratios of the periphery libraries

namespace eval ::ember::ratios {
    variable edges {cell_rise cell_fall}
    variable points {fast middle slow}
    variable pointTitles {fast "fast, light" middle middle slow "slow, heavy"}

    # The report writes slews in ns and loads in fF, so a library in other
    # units is refused rather than mislabelled.
    variable units {time_unit 1ns capacitive_load_unit 1,pf}

    variable source "Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell"
}

# Library reading

# Values of a complex attribute such as index_1 ("0.01, 0.063") or
# values ("1, 2", "3, 4"), as one list per quoted string
proc ::ember::ratios::quotedLists {text what} {
    set inner [string trim $text]
    if {[string index $inner 0] ne "(" || [string index $inner end] ne ")"} {
        error "$what is not a list in parentheses: $text"
    }
    set inner [string range $inner 1 end-1]
    set strings [regexp -all -inline {"[^"]*"} $inner]
    set rest [string trim [regsub -all {[\s,]+} [regsub -all {"[^"]*"} $inner " "] " "]]
    if {$rest ne ""} {
        error "$what has '$rest' outside its quoted lists"
    }
    if {![llength $strings]} {
        error "$what has no quoted list"
    }
    set lists {}
    foreach string $strings {
        set values {}
        foreach field [split [string trim $string \"] ,] {
            set field [string trim $field]
            if {![::ember::isNumber $field]} {
                error "$what holds '$field', which is not a number"
            }
            lappend values $field
        }
        lappend lists $values
    }
    return $lists
}

# Attributes of a group body as a dict of name -> values, and its groups
# as {name argument body} triples
proc ::ember::ratios::body {text where} {
    set attributes {}
    set groups {}
    foreach statement [::ember::char::liberty::statements $text $where] {
        lassign $statement type head groupBody
        if {$type eq "attribute"} {
            lassign [::ember::char::liberty::attribute $head $where] name value
            dict lappend attributes $name $value
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*"?([^()"]*?)"?\s*\)$} $head -> name argument]} {
            error "$where has a group head that cannot be read: $head"
        }
        lappend groups [list $name [string trim $argument] $groupBody]
    }
    return [list $attributes $groups]
}

proc ::ember::ratios::unquote {value} {
    return [string trim [string trim $value] \"]
}

# The value of an attribute given at most once, or empty
proc ::ember::ratios::single {attributes name where} {
    if {![dict exists $attributes $name]} {
        return ""
    }
    set values [dict get $attributes $name]
    if {[llength $values] > 1} {
        error "$where gives $name [llength $values] times"
    }
    return [lindex $values 0]
}

# Axes of the timing templates by name. A template whose first variable is
# not the input slew would give the report its axes the wrong way round.
proc ::ember::ratios::templates {groups file} {
    set templates {}
    foreach group $groups {
        lassign $group name template groupBody
        if {$name ne "lu_table_template"} {
            continue
        }
        set where "template $template in $file"
        lassign [body $groupBody $where] attributes
        set axes {}
        foreach {variable wanted index} {variable_1 input_net_transition index_1 variable_2 total_output_net_capacitance index_2} {
            set given [unquote [single $attributes $variable $where]]
            if {$given ne $wanted} {
                error "$where has $variable '$given', where $wanted is read"
            }
            set values [single $attributes $index $where]
            if {$values ne ""} {
                dict set axes $index [lindex [quotedLists $values "$index of $where"] 0]
            }
        }
        dict set templates $template $axes
    }
    return $templates
}

# One delay table as {slews loads values}, its indices from the table or
# else from its template
proc ::ember::ratios::delayTable {argument groupBody templates what} {
    if {![dict exists $templates $argument]} {
        error "$what names template '$argument', which the library does not define as a lu_table_template"
    }
    lassign [body $groupBody $what] attributes
    set axes {}
    foreach index {index_1 index_2} {
        set given [single $attributes $index $what]
        if {$given ne ""} {
            set values [quotedLists $given "$index of $what"]
            if {[llength $values] != 1} {
                error "$index of $what is not one quoted list"
            }
            set axis [lindex $values 0]
        } elseif {[dict exists $templates $argument $index]} {
            set axis [dict get $templates $argument $index]
        } else {
            error "$what has no $index, in the table or in template $argument"
        }
        set previous ""
        foreach value $axis {
            if {$value <= 0 || ($previous ne "" && $value <= $previous)} {
                error "$index of $what is not rising from above zero: [join $axis {, }]"
            }
            set previous $value
        }
        lappend axes $axis
    }
    lassign $axes slews loads
    set values [single $attributes values $what]
    if {$values eq ""} {
        error "$what has no values"
    }
    set rows [quotedLists $values "values of $what"]
    if {[llength $rows] != [llength $slews]} {
        error "$what has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows slew $slews {
        if {[llength $row] != [llength $loads]} {
            error "$what has [llength $row] values at slew $slew ns for [llength $loads] loads"
        }
    }
    return [list $slews $loads $rows]
}

proc ::ember::ratios::arcLabel {arc} {
    set label "[dict get $arc pin] to [dict get $arc output]"
    if {[dict get $arc when] ne ""} {
        append label " when [dict get $arc when]"
    }
    if {[dict get $arc type] ni {"" combinational}} {
        append label " ([dict get $arc type])"
    }
    return $label
}

# Cells of a library, each a dict of arc label -> arc, where an arc holds
# pin, output, when, type and its cell_rise and cell_fall tables
proc ::ember::ratios::read {path} {
    variable units
    variable edges
    if {![file readable $path]} {
        error "Liberty file $path cannot be read"
    }
    set file [file tail $path]
    lassign [::ember::char::liberty::libraryGroup [::ember::readFile $path] $path] - libraryBody
    lassign [body $libraryBody $file] attributes groups
    dict for {name unit} $units {
        set value [single $attributes $name $file]
        if {$value eq ""} {
            error "$file has no $name"
        }
        set given [string map {" " "" \" "" ( "" ) ""} $value]
        if {![string equal -nocase $given $unit]} {
            error "$file gives $name $value, and the report reads $unit"
        }
    }
    set templates [templates $groups $file]

    set cells {}
    foreach group $groups {
        lassign $group name cell cellBody
        if {$name ne "cell"} {
            continue
        }
        if {[dict exists $cells $cell]} {
            error "$file holds cell $cell twice"
        }
        set arcs {}
        lassign [body $cellBody "cell $cell in $file"] - pins
        foreach pinGroup $pins {
            lassign $pinGroup name output pinBody
            if {$name ne "pin"} {
                continue
            }
            lassign [body $pinBody "pin $output of $cell in $file"] - timings
            foreach timing $timings {
                lassign $timing name - timingBody
                if {$name ne "timing"} {
                    continue
                }
                set where "a timing group of pin $output of $cell in $file"
                lassign [body $timingBody $where] timingAttributes tables
                set pin [unquote [single $timingAttributes related_pin $where]]
                if {$pin eq ""} {
                    error "$where has no related_pin"
                }
                set arc [dict create pin $pin output $output \
                    when [unquote [single $timingAttributes when $where]] \
                    type [unquote [single $timingAttributes timing_type $where]]]
                set label [arcLabel $arc]
                if {[dict exists $arcs $label]} {
                    error "arc $label of $cell is given twice in $file"
                }
                foreach table $tables {
                    lassign $table edge template tableBody
                    if {$edge in $edges} {
                        if {[dict exists $arc $edge]} {
                            error "arc $label of $cell has two $edge tables in $file"
                        }
                        dict set arc $edge [delayTable $template $tableBody $templates \
                            "$edge of arc $label of $cell in $file"]
                    }
                }
                foreach edge $edges {
                    if {![dict exists $arc $edge]} {
                        error "arc $label of $cell has no $edge table in $file"
                    }
                }
                dict set arcs $label $arc
            }
        }
        if {![dict size $arcs]} {
            error "cell $cell in $file has no timing arc"
        }
        dict set cells $cell $arcs
    }
    if {![dict size $cells]} {
        error "$file holds no cell"
    }
    return $cells
}

# Ratios

# The three report points of an n by m table as {slew load} index pairs
proc ::ember::ratios::pointIndices {slewCount loadCount} {
    return [dict create fast {0 0} \
        middle [list [expr {$slewCount / 2}] [expr {$loadCount / 2}]] \
        slow [list [expr {$slewCount - 1}] [expr {$loadCount - 1}]]]
}

proc ::ember::ratios::sameAxis {fresh aged} {
    if {[llength $fresh] != [llength $aged]} {
        return 0
    }
    foreach one $fresh two $aged {
        if {$one != $two} {
            return 0
        }
    }
    return 1
}

proc ::ember::ratios::ratio {fresh aged what} {
    if {$fresh <= 0} {
        error "$what: the fresh delay is $fresh ns, which gives no ratio"
    }
    if {$aged <= 0} {
        error "$what: the end-of-life delay is $aged ns, which gives no ratio"
    }
    return [expr {double($aged) / $fresh}]
}

# Ratio of every entry, the three points, and the largest and smallest with
# where they sit. A tie keeps the entry found first, slew by slew.
proc ::ember::ratios::edgeRatios {fresh aged what} {
    lassign $fresh slews loads freshRows
    lassign $aged agedSlews agedLoads agedRows
    if {![sameAxis $slews $agedSlews]} {
        error "$what: the slews differ, fresh [join $slews {, }] ns against end of life [join $agedSlews {, }] ns"
    }
    if {![sameAxis $loads $agedLoads]} {
        error "$what: the loads differ, fresh [join $loads {, }] pF against end of life [join $agedLoads {, }] pF"
    }
    set largest {}
    set smallest {}
    set ratios {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set line {}
        for {set column 0} {$column < [llength $loads]} {incr column} {
            set slew [lindex $slews $row]
            set load [lindex $loads $column]
            set value [ratio [lindex $freshRows $row $column] [lindex $agedRows $row $column] \
                "$what at $slew ns and $load pF"]
            lappend line $value
            set place [dict create ratio $value slew $slew load $load]
            if {![llength $largest] || $value > [dict get $largest ratio]} {
                set largest $place
            }
            if {![llength $smallest] || $value < [dict get $smallest ratio]} {
                set smallest $place
            }
        }
        lappend ratios $line
    }
    set points {}
    dict for {name pair} [pointIndices [llength $slews] [llength $loads]] {
        lassign $pair row column
        dict set points $name [dict create ratio [lindex $ratios $row $column] \
            slew [lindex $slews $row] load [lindex $loads $column] \
            fresh [lindex $freshRows $row $column] aged [lindex $agedRows $row $column]]
    }
    return [dict create points $points largest $largest smallest $smallest]
}

proc ::ember::ratios::compareKeys {fresh aged what freshFile agedFile} {
    foreach key [dict keys $fresh] {
        if {![dict exists $aged $key]} {
            error "$what $key is in $freshFile but not in $agedFile"
        }
    }
    foreach key [dict keys $aged] {
        if {![dict exists $fresh $key]} {
            error "$what $key is in $agedFile but not in $freshFile"
        }
    }
}

# One row per cell, arc and delay edge
proc ::ember::ratios::table {freshPath agedPath} {
    variable edges
    set fresh [read $freshPath]
    set aged [read $agedPath]
    set freshFile [file tail $freshPath]
    set agedFile [file tail $agedPath]
    compareKeys $fresh $aged cell $freshFile $agedFile
    set rows {}
    foreach cell [lsort [dict keys $fresh]] {
        set freshArcs [dict get $fresh $cell]
        set agedArcs [dict get $aged $cell]
        compareKeys $freshArcs $agedArcs "arc of $cell," $freshFile $agedFile
        foreach label [lsort [dict keys $freshArcs]] {
            set arc [dict get $freshArcs $label]
            foreach edge $edges {
                set figures [edgeRatios [dict get $arc $edge] [dict get $agedArcs $label $edge] \
                    "$edge of arc $label of $cell"]
                lappend rows [dict merge [dict create cell $cell arc $label pin [dict get $arc pin] \
                    output [dict get $arc output] when [dict get $arc when] edge $edge] $figures]
            }
        }
    }
    return $rows
}

# Stacked NMOS

# NMOS with neither channel terminal on VSS, by depth: the number of NMOS
# between a device and VSS
proc ::ember::ratios::stackedNmos {subcircuit} {
    set ground [lsearch -inline -nocase [dict get $subcircuit ports] vss]
    if {$ground eq ""} {
        error "[dict get $subcircuit name] has no VSS port"
    }
    set pending {}
    foreach device [dict get $subcircuit devices] {
        if {[dict get $device polarity] eq "n"} {
            dict set pending [dict get $device name] [list [dict get $device drain] [dict get $device source]]
        }
    }
    set reached [list $ground]
    set depths {}
    set depth 0
    while {[dict size $pending]} {
        set found {}
        dict for {name nets} $pending {
            foreach net $nets {
                if {$net in $reached} {
                    lappend found $name
                    break
                }
            }
        }
        if {![llength $found]} {
            break
        }
        foreach name $found {
            lappend reached {*}[dict get $pending $name]
            if {$depth > 0} {
                dict set depths $name $depth
            }
            dict unset pending $name
        }
        incr depth
    }

    # an NMOS that no path of NMOS joins to VSS
    if {[dict size $pending]} {
        error "NMOS [join [dict keys $pending] {, }] of [dict get $subcircuit name] reach VSS through no NMOS"
    }
    return $depths
}

# Fall delays of each arc at the three points with the stacked NMOS at
# zero shift and all other devices at their table shifts. An axis of a grid
# takes at least two distinct points, so the deck runs the three slews by
# the three loads and the diagonal is read.
proc ::ember::ratios::stackedDelays {dir cellName slews loads} {
    if {[llength $slews] != 3 || [llength $loads] != 3} {
        error "the stacked run of $cellName takes three slews and three loads"
    }
    set info [::ember::char::cellInfo tt $cellName]
    set subcircuit [::ember::netlist::parse [::ember::char::spiceLibrary] $cellName periphery]
    set depths [stackedNmos $subcircuit]
    if {![dict size $depths]} {
        error "$cellName has no stacked NMOS"
    }
    set netlist [::ember::char::cellNetlist $dir $cellName tt_eol -variant stacked_fresh -fresh [dict keys $depths]]
    set shifts [dict get $netlist shifts]
    set path [dict get $netlist netlist]
    set info [dict merge $info [dict remove $netlist shifts]]

    set grid [dict create slews_ns [lsort -real -unique $slews] loads_pf [lsort -real -unique $loads]]
    foreach axis {slews_ns loads_pf} {
        if {[llength [dict get $grid $axis]] < 2} {
            dict set grid $axis [concat [dict get $grid $axis] [expr {[lindex [dict get $grid $axis] 0] * 2}]]
        }
    }
    set arcs {}
    foreach arc [::ember::char::arcs $info] {
        set result [::ember::char::measureArc $dir $info $arc $grid tt_eol]
        set delays {}
        foreach slew $slews load $loads {
            set row [lsearch -exact -real [dict get $grid slews_ns] $slew]
            set column [lsearch -exact -real [dict get $grid loads_pf] $load]
            lappend delays [lindex [dict get $result cell_fall] $row $column]
        }
        lappend arcs [dict create pin [dict get $arc pin] output [dict get $arc output] delays $delays]
    }
    set devices [dict map {device depth} $depths {
        expr {0.5 ** ($depth + 1)}
    }]
    return [dict create cell $cellName netlist $path shifts $shifts stress $devices arcs $arcs]
}

# cell_fall ratios at the three points, locked beside stacked NMOS fresh.
# The run takes the slowest side state, so it is set against a library
# arc without a when.
proc ::ember::ratios::stackedRows {rows stacked} {
    variable points
    set cell [dict get $stacked cell]
    set result {}
    foreach arc [dict get $stacked arcs] {
        set label "[dict get $arc pin] to [dict get $arc output]"
        set found {}
        foreach row $rows {
            if {[dict get $row cell] eq $cell && [dict get $row arc] eq $label && [dict get $row edge] eq "cell_fall"} {
                set found $row
            }
        }
        if {![llength $found]} {
            error "the libraries have no cell_fall of arc $label of $cell without a when, to set the stacked run against"
        }
        set line [dict create arc $label]
        foreach point $points delay [dict get $arc delays] {
            set place [dict get $found points $point]
            dict set line $point [dict create slew [dict get $place slew] load [dict get $place load] \
                locked [dict get $place ratio] \
                stacked [ratio [dict get $place fresh] $delay "stacked cell_fall of arc $label of $cell at $point"]]
        }
        lappend result $line
    }
    return $result
}

# Report

proc ::ember::ratios::cells {rows} {
    return [lsort -unique [lmap row $rows {dict get $row cell}]]
}

proc ::ember::ratios::cellRows {rows cell} {
    set found {}
    foreach row $rows {
        if {[dict get $row cell] eq $cell} {
            lappend found $row
        }
    }
    return $found
}

proc ::ember::ratios::ratioText {value} {
    return [format %.3f $value]
}

proc ::ember::ratios::placeText {slew load} {
    return "[format %.4g $slew] ns, [format %.4g [expr {$load * 1000.0}]] fF"
}

proc ::ember::ratios::percentText {fraction} {
    return "[format %.4g [expr {$fraction * 100.0}]]%"
}

proc ::ember::ratios::shiftText {} {
    set table [::ember::dutytable::read]
    return "[::ember::mv [::ember::dutytable::shift $table n 0.5] %.2f] mV on each NMOS\
        and [::ember::mv [::ember::dutytable::shift $table p 0.5] %.2f] mV on each PMOS"
}

# rows from table, stacked as {cell rows stress} dicts per stacked cell
proc ::ember::ratios::markdown {rows stacked runName} {
    variable points
    variable pointTitles
    variable source
    if {[string trim $runName] eq "" || [string first \n $runName] >= 0} {
        error "the run name must be one line of text, not '$runName'"
    }
    if {![llength $rows]} {
        error "the report has no ratio rows"
    }
    set text "# Periphery cells at end of life\n\nThese figures come from $runName.\n\n"
    append text [::ember::report::prose "A ratio is the end-of-life delay of one table entry over
        its fresh delay, so 1.100 is a delay 10% longer at end of life. The end-of-life library
        ages all transistors with the table method and the nominal profile, which puts each of
        them at 50:50. Its threshold shifts are those of the duty-cycle table of \"$source\"
        (Section 4.2, Table 2) at the aged point $::ember::occupancy::agedTime s, [shiftText].
        Each cell's table gives the ratio at the first slew and load, at the middle of both axes
        and at the last slew and load, and the largest and smallest ratio over the grid with
        where they sit."]\n\n
    append text [::ember::report::prose "Ratios far from 1 at slow input slews and light loads
        come from the moved switching threshold."]\n

    foreach cell [cells $rows] {
        set cellRows [cellRows $rows $cell]
        set first [dict get [lindex $cellRows 0] points]
        set header [list arc edge]
        foreach point $points {
            set place [placeText [dict get $first $point slew] [dict get $first $point load]]
            lappend header "[dict get $pointTitles $point] ($place)"
        }
        lappend header largest smallest
        set lines {}
        foreach row $cellRows {
            set line [list [dict get $row arc] [dict get $row edge]]
            foreach point $points {
                lappend line [ratioText [dict get $row points $point ratio]]
            }
            foreach extreme {largest smallest} {
                set place [dict get $row $extreme]
                lappend line "[ratioText [dict get $place ratio]] at [placeText [dict get $place slew] [dict get $place load]]"
            }
            lappend lines $line
        }
        append text "\n## $cell\n\n" [::ember::report::markdownTable $header $lines {arc edge}]
    }

    if {[llength $stacked]} {
        append text "\n## Stacked NMOS\n\n"
        append text [::ember::report::prose "The upper NMOS of a stack sees only about 0.17 V
            gate-source stress while a lower input is low (sg13g2_nand2_1 at tt with A high and B
            low puts the node between its NMOS at 1.03 V, test ratios-stack-node-1), so under random inputs it is under
            full stress only while all inputs below it are high. The locked profile still gives
            it the 50:50 row. The second ratio of each point below comes from a run with the
            stacked NMOS at zero shift and all other devices at their table shifts."]\n
        foreach entry $stacked {
            set cell [dict get $entry cell]
            set stress [dict get $entry stress]
            set words [lmap {device fraction} $stress {
                string cat $device " is under full stress " [percentText $fraction] " of the time"
            }]
            set first [lindex [dict get $entry rows] 0]
            set header [list arc]
            foreach point $points {
                set place [placeText [dict get $first $point slew] [dict get $first $point load]]
                lappend header "locked ($place)" "stacked fresh ($place)"
            }
            set lines {}
            foreach row [dict get $entry rows] {
                set line [list "[dict get $row arc] cell_fall"]
                foreach point $points {
                    lappend line [ratioText [dict get $row $point locked]] [ratioText [dict get $row $point stacked]]
                }
                lappend lines $line
            }
            append text "\n### $cell\n\n"
            append text "Under random inputs [::ember::report::andList $words].\n\n"
            append text [::ember::report::markdownTable $header $lines {arc}]
        }
    }
    return $text
}

proc ::ember::ratios::command {arguments} {
    set option [::ember::parseOptions ratios $arguments {
        {fresh 0 build/lib/tt/ember_margin_tt.lib} {aged 0 build/lib/tt_eol/ember_margin_tt_eol.lib}
        {out 0 build/reports/periphery.md} {run 0 ""} {runs 0 build/check/ratios}
    }]
    set fresh [dict get $option fresh]
    set rows [table $fresh [dict get $option aged]]
    set run [dict get $option run]
    if {$run eq ""} {
        set run [::ember::report::runName $::ember::root $fresh]
    }

    # cells with a stacked NMOS get the second run
    set stacked {}
    foreach cell [cells $rows] {
        set subcircuit [::ember::netlist::parse [::ember::char::spiceLibrary] $cell periphery]
        if {![dict size [stackedNmos $subcircuit]]} {
            continue
        }
        set first [lindex [cellRows $rows $cell] 0]
        set slews [lmap point {fast middle slow} {dict get $first points $point slew}]
        set loads [lmap point {fast middle slow} {dict get $first points $point load}]
        set delays [stackedDelays [file join [dict get $option runs] $cell] $cell $slews $loads]
        lappend stacked [dict create cell $cell stress [dict get $delays stress] rows [stackedRows $rows $delays]]
    }

    set out [dict get $option out]
    file mkdir [file dirname $out]
    ::ember::writeFile $out [markdown $rows $stacked $run]
    puts "ratios of [llength [cells $rows]] cells and [llength $stacked] stacked runs written to $out"
}
