# The characteriser's gate-source template: fresh tables through zero-volt sources, and the aged netlist

# Tables of a Liberty text by name, each {slews loads rows}, in file order
proc templateTables {text name} {
    set pattern [format {%s \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);} $name]
    set found {}
    foreach {- slews loads values} [regexp -all -inline $pattern $text] {
        set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {regexp -all -inline {[^\s,"]+} $row}]
        lappend found [list [regexp -all -inline {[^\s,]+} $slews] [regexp -all -inline {[^\s,]+} $loads] $rows]
    }
    if {![llength $found]} {
        error "no $name table"
    }
    return $found
}

# Largest relative difference of two tables on one grid
proc templateWorst {first second} {
    lassign $first slews loads rows
    lassign $second otherSlews otherLoads otherRows
    if {$slews ne $otherSlews || $loads ne $otherLoads} {
        error "the tables are on different grids"
    }
    set worst 0.0
    foreach row $rows otherRow $otherRows {
        foreach value $row other $otherRow {
            set worst [expr {max($worst, abs($value - $other) / abs($other))}]
        }
    }
    return $worst
}

test char-template-1 {the worst difference is found in either order of two tables, and two grids fail} -body {
    set first {{1 2} {1 2} {{1.0 2.0} {3.0 4.0}}}
    set second {{1 2} {1 2} {{1.0 2.2} {3.0 4.0}}}
    list [format %.4f [templateWorst $first $second]] [format %.4f [templateWorst $second $first]] \
        [catch {templateWorst $first {{1 3} {1 2} {{1.0 2.2} {3.0 4.0}}}}]
} -result {0.0909 0.1000 1}

test char-template-2 {the template of inv_4 carries one source per gate, poled by polarity and named by cell} -body {
    set dir [scratch char_template_text]
    set netlist [ember::char::cellNetlist $dir sg13g2_inv_4 tt_eol]
    set lines [split [ember::readFile [dict get $netlist netlist]] \n]
    list [dict get $netlist subckt] [lsearch -all -inline -glob $lines v*] [lsearch -all -inline -glob $lines .param*]
} -result {sg13g2_inv_4_dvt {{vxp0 g_xp0 a dc {dvt_sg13g2_inv_4_xp0}} {vxn0 a g_xn0 dc {dvt_sg13g2_inv_4_xn0}}} {{.param dvt_sg13g2_inv_4_xp0=0.06857} {.param dvt_sg13g2_inv_4_xn0=0.03375}}}

test char-template-3 {a fresh corner writes zero on every source, and an unknown corner fails} -body {
    set dir [scratch char_template_fresh]
    set netlist [ember::char::cellNetlist $dir sg13g2_nand2_1 tt]
    list [lsearch -all -inline -glob [split [ember::readFile [dict get $netlist netlist]] \n] .param*] \
        [catch {ember::char::cellNetlist $dir sg13g2_nand2_1 nokit} message] $message
} -result {{{.param dvt_sg13g2_nand2_1_xp1=0} {.param dvt_sg13g2_nand2_1_xp0=0} {.param dvt_sg13g2_nand2_1_xn1=0} {.param dvt_sg13g2_nand2_1_xn0=0}} 1 {unknown library corner 'nokit': the library corners are tt, ss, ff, tt_eol, ss_eol, ff_eol}}

# The committed case is the tt Liberty of inv_4 as issue 16 wrote it from the
# kit's plain subcircuit, before the template existed.
test char-template-4 {inv_4 at tt through zero-volt gate sources gives the tables of the plain subcircuit within 0.1%} -body {
    set fresh [ember::readFile [file join $here cases char_inv_4_tt_fresh.lib]]
    lassign [lindex [templateTables $fresh cell_rise] 0] slews loads
    set grid [dict create slews_ns $slews loads_pf $loads]
    set dir [scratch char_template_zero]
    set info [ember::char::cellInfo tt sg13g2_inv_4]
    set info [dict merge $info [ember::char::cellNetlist $dir sg13g2_inv_4 tt]]
    set result [ember::char::measureArc $dir $info [lindex [ember::char::arcs $info] 0] $grid tt]
    set worst {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set error [templateWorst [list $slews $loads [dict get $result $name]] [lindex [templateTables $fresh $name] 0]]
        puts [format "char-template-4: %s worst %.4f%%" $name [expr {$error * 100}]]
        lappend worst [expr {$error <= 0.001}]
    }
    set worst
} -result {1 1 1 1}
