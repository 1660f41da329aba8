# Tables between grid points: the committed inv_4 sample against ngspice at the centre of a grid cell

# One table of the committed inv_4 Liberty sample as {slews loads rows}
proc centreTable {name} {
    set text [ember::readFile [file join $::here .. liberty ember_margin_tt_sg13g2_inv_4.lib]]
    set pattern [format {%s \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);} $name]
    if {![regexp $pattern $text -> slews loads values]} {
        error "the inv_4 sample has no $name table"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {regexp -all -inline {[^\s,"]+} $row}]
    return [list [regexp -all -inline {[^\s,]+} $slews] [regexp -all -inline {[^\s,]+} $loads] $rows]
}

# The largest error that signoff allows: 5% or 2 ps, whichever is larger
proc centreWithin {table simulated} {
    return [expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 0.002)}]
}

test char-centre-1 {the 5% or 2 ps bound: 5.1% off a 100 ps delay fails, 4.9% passes, 1.9 ps off 20 ps passes} -body {
    list [centreWithin 0.1051 0.1] [centreWithin 0.0949 0.1] [centreWithin 0.1049 0.1] [centreWithin 0.0219 0.02] [centreWithin 0.0221 0.02]
} -result {0 0 1 1 0}

test char-centre-2 {the sample's table is read as its 9 slews, 9 loads and 9 rows of 9, and a missing table fails} -body {
    lassign [centreTable cell_rise] slews loads rows
    list [llength $slews] [llength $loads] [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] \
        [lindex $slews end] [catch {centreTable cell_sideways}]
} -result {9 9 9 9 2.5 1}

# The centre of the grid cell from 0.3969 to 0.9961 ns and 0.02449 to 0.08963 pF,
# where the grid refinement stopped at its 9-point cap with its load midpoint
# 4.6% off (data/grids/sg13g2_inv_4.tcl). A second grid point 0.1% above the
# centre on each axis is only there because a grid needs two.
test char-centre-3 {inv_4 cell_rise at the centre 0.6965 ns, 57.06 fF is within 5% or 2 ps of ngspice} -body {
    lassign [centreTable cell_rise] slews loads rows
    set slew 0.6965
    set load 0.05706
    set table [ember::interp::bilinear $slews $loads $rows $slew $load]
    set info [ember::char::cellInfo tt sg13g2_inv_4]
    set arc [lindex [ember::char::arcs $info] 0]
    set grid [dict create slews_ns [list $slew [expr {$slew * 1.001}]] loads_pf [list $load [expr {$load * 1.001}]]]
    set result [ember::char::measureArc [scratch char_centre] $info $arc $grid tt]
    set simulated [lindex [dict get $result cell_rise] 0 0]
    puts [format "char-centre-3: inv_4 cell_rise at %.4f ns, %.2f fF: table %.2f ps, ngspice %.2f ps (%+.2f%%)" \
        $slew [expr {$load * 1000}] [expr {$table * 1000}] [expr {$simulated * 1000}] \
        [expr {($table / $simulated - 1.0) * 100}]]
    centreWithin $table $simulated
} -result 1
