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
test char-template-4 {inv_4 at tt through zero-volt gate sources gives every table of the plain subcircuit within 0.1%} -body {
    set fresh [ember::readFile [file join $here cases char_inv_4_tt_fresh.lib]]
    lassign [lindex [templateTables $fresh cell_rise] 0] slews loads
    set grid [dict create slews_ns $slews loads_pf $loads]
    set dir [scratch char_template_zero]
    set info [ember::char::cellInfo tt sg13g2_inv_4]
    set info [dict merge $info [ember::char::cellNetlist $dir sg13g2_inv_4 tt]]
    set result [ember::char::measureArc $dir $info [lindex [ember::char::arcs $info] 0] $grid tt]
    set worst {}
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set error [templateWorst [list $slews $loads [dict get $result $name]] [lindex [templateTables $fresh $name] 0]]
        puts [format "char-template-4: %s worst %.4f%%" $name [expr {$error * 100}]]
        lappend worst [expr {$error <= 0.001}]
    }
    set worst
} -result {1 1 1 1 1 1}

# A deck that holds the templates of inv_4 and nand2_1 beside their
# reference netlists, and the names of its subcircuits and parameters
proc templateDeck {dir extra} {
    set includes {}
    foreach cell {sg13g2_inv_4 sg13g2_nand2_1} {
        set netlist [ember::char::cellNetlist [file join $dir $cell] $cell tt_eol]
        lappend includes [dict get $netlist netlist]
        set path [file join $dir $cell.sp]
        ember::reference::netlistCommand [list -cell $cell -corner tt_eol -out $path]
        lappend includes $path
    }
    lappend includes {*}$extra
    set names {}
    foreach path $includes {
        foreach line [split [ember::readFile $path] \n] {
            if {[regexp -nocase {^\s*\.(subckt|param)\s+([^\s=]+)} $line -> kind name]} {
                lappend names "[string tolower $kind] [string tolower $name]"
            }
        }
    }
    set lines [list "* templates and reference netlists of inv_4 and nand2_1 in one deck" [ember::kit::spiceHeader tt]]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "vdd vdd 0 1.2" "vlow low 0 0" "vhigh high 0 1.2" \
        "xproduct p low vdd 0 sg13g2_inv_4_dvt" "xreference r low vdd 0 sg13g2_inv_4" \
        "xproductnand pn high high vdd 0 sg13g2_nand2_1_dvt" "xreferencenand rn high high vdd 0 sg13g2_nand2_1" \
        ".control" "set noaskquit" "op" "let product = v(p)" "let reference = v(r)" \
        {echo "EMBER product $&product"} {echo "EMBER reference $&reference"} {echo "EMBER done"} \
        "quit" ".endc" ".end"
    ember::writeFile [file join $dir deck.sp] [join $lines \n]\n
    return $names
}

test char-template-5 {templates and reference netlists of two cells share no name and run together} -body {
    set dir [ember::spice::prepare [scratch char_template_together]]
    set names [templateDeck $dir {}]
    set results [ember::spice::results [ember::spice::run $dir deck.sp]]
    list [llength $names] [llength [lsort -unique $names]] \
        [expr {[dict get $results product] > 1.199 && [dict get $results reference] > 1.199}]
} -result {16 16 1} -match glob -output "*"

test char-template-6 {a subcircuit given twice in one deck fails the run} -body {
    set dir [ember::spice::prepare [scratch char_template_twice]]
    templateDeck $dir {}
    set again [ember::writeFile [file join $dir again.sp] [ember::readFile [file join $dir sg13g2_inv_4 cell.sp]]]
    templateDeck $dir [list $again]
    ember::spice::run $dir deck.sp
} -returnCodes error -match glob -result "ngspice reported a failure in *deck.sp: *redefinition of*"
