# Independent reference: its own table reader, netlist and comparison

set table [file join $here .. data duty_table.tsv]

proc inMv {shifts} {
    dict map {name volts} $shifts {format %.6f [expr {$volts * 1000.0}]}
}

test reference-row-1 {the 50:50 row is read in volts} -body {
    inMv [ember::reference::nominalRow $table]
} -result {n 33.750000 p 68.570000}

test reference-row-2 {a missing table fails} -body {
    ember::reference::nominalRow [file join [scratch reference_missing] duty_table.tsv]
} -returnCodes error -match glob -result "reference: duty table * cannot be read"

test reference-row-3 {a table without the 50% row or its shift columns fails} -body {
    set dir [scratch reference_rows]
    list [catch {ember::reference::nominalRow [writeText $dir/no_row.tsv \
        "duty_percent\tnmos_shift_mv\tpmos_shift_mv\n60\t36.19\t73.53\n"]} message] \
        [string match "*no_row.tsv has no 50% row" $message] \
        [catch {ember::reference::nominalRow [writeText $dir/no_column.tsv \
        "duty_percent\tnmos_shift_v\tpmos_shift_mv\n50\t0.03375\t68.57\n"]} message] \
        [string match "*no_column.tsv has no column nmos_shift_mv" $message]
} -result {1 1 1 1}

test reference-row-4 {a table with the 50% row twice fails, naming the path, the duty and both lines} -body {
    set text [ember::readFile $table]
    set twice [string map [list "60\t36.19\t73.53" "50\t36.19\t73.53"] $text]
    if {$twice eq $text} {
        error "the duty table has no 60% row to change"
    }
    set path [writeText [file join [scratch reference_twice] duty_table.tsv] $twice]
    list [catch {ember::reference::nominalRow $path} message] [string map [list $path TABLE] $message]
} -result {1 {reference: duty table TABLE has the 50% row twice, in lines 3 and 4}}

test reference-shifts-1 {storage-node gates take the 50:50 row of their polarity, word-line gates none} -body {
    list [inMv [ember::reference::shifts [file join $here .. cells sram6t.sp] sram6t $table]] \
        [inMv [ember::reference::shifts [file join $here .. cells sram8t.sp] sram8t $table]]
} -result {{xpl 68.570000 xnl 33.750000 xal 0.000000 xpr 68.570000 xnr 33.750000 xar 0.000000} {xpl 68.570000 xnl 33.750000 xal 0.000000 xpr 68.570000 xnr 33.750000 xar 0.000000 xrd 33.750000 xra 0.000000}}

test reference-shifts-2 {a model that is neither polarity fails} -body {
    ember::reference::shifts [file join $here cases odd_model_cell.sp] odd_model_cell $table
} -returnCodes error -result "reference: the model sg13_lv_nfet of xmn is neither an nmos nor a pmos"

test reference-shifts-3 {a gate on a net that is neither kind fails} -body {
    ember::reference::shifts [file join $here cases gate_on_bitline.sp] gate_on_bitline $table
} -returnCodes error -result "reference: the gate of xal in gate_on_bitline is on bl, neither a storage node nor a word line"

test reference-netlist-1 {each gate source is poled so that a positive shift raises the threshold magnitude} -body {
    set text [ember::reference::agedNetlist [file join $here .. cells sram6t.sp] sram6t $table]
    list [lsearch -all -inline -glob [split $text \n] vshift*] \
        [lsearch -inline -glob [split $text \n] {xnl *}]
} -result {{{vshift gi g dc 0.06857} {vshift g gi dc 0.03375} {vshift g gi dc 0} {vshift gi g dc 0.06857} {vshift g gi dc 0.03375} {vshift g gi dc 0}} {xnl q qb vss vss ref_sram6t_xnl_nmos}}

# The wrappers keep the cell a subcircuit of transistors, so the product
# bench can measure it
test reference-netlist-2 {the product parses the reference netlist as a cell of transistors} -body {
    set dir [scratch reference_parse]
    set path [writeText $dir/sram8t.sp \
        [ember::reference::agedNetlist [file join $here .. cells sram8t.sp] sram8t $table]]
    set cell [ember::netlist::parse $path sram8t]
    lmap device [dict get $cell devices] {list [dict get $device name] [dict get $device polarity]}
} -result {{xpl p} {xnl n} {xal n} {xpr p} {xnr n} {xar n} {xrd n} {xra n}}

# Differences by hand: 0.6 mV is past the 0.5 mV limit, 0.4 mV is inside
test reference-judge-1 {a difference just past the limit fails and one just inside passes} -body {
    set over [ember::reference::compare {{read_snm square 0.2460}} {{read_snm square 0.2466}}]
    set inside [ember::reference::compare {{read_snm square 0.2460}} {{read_snm square 0.2464}}]
    list [llength [lindex [ember::reference::judge $over 0.5] 0]] \
        [llength [lindex [ember::reference::judge $inside 0.5] 0]] \
        [format %.3f [lindex $over 0 4]] [format %.3f [lindex $inside 0 4]]
} -result {1 0 0.600 0.400}

test reference-judge-2 {the largest difference is picked in either order} -body {
    set product {{read_snm square 0.2460} {wtp noise 0.4120}}
    list [lindex [ember::reference::judge [ember::reference::compare $product \
            {{read_snm square 0.2463} {wtp noise 0.4121}}] 0.5] 1 0] \
        [lindex [ember::reference::judge [ember::reference::compare $product \
            {{read_snm square 0.2461} {wtp noise 0.4123}}] 0.5] 1 0]
} -result {read_snm wtp}

test reference-judge-3 {a figure missing on the reference side, or not a number, fails} -body {
    list [catch {ember::reference::compare {{read_snm square 0.246}} {{read_snm noise 0.246}}} message] $message \
        [catch {ember::reference::compare {{read_snm square 0.246}} {{read_snm square nan}}} message] $message
} -result {1 {reference: the reference has no figure read_snm by square} 1 {reference: read_snm by square is not a number: nan}}

test reference-verdict-1 {the verdict names every figure over the limit, and the largest inside it} -body {
    set differences {{{sram6t tt read_snm} square 0.2460 0.2466 0.6} {{sram6t tt wtp} noise 0.4120 0.4124 0.4}}
    list [catch {ember::reference::verdict $differences 0.5} message] $message \
        [ember::reference::verdict [lrange $differences 1 1] 0.5]
} -result {1 {reference check failed, over 0.5 mV: sram6t tt read_snm by square differs by 0.600 mV} {reference check passed: largest difference 0.400 mV (sram6t tt wtp by noise), limit 0.5 mV}}

test reference-judge-4 {a figure missing on the product side, or given twice, fails} -body {
    set full {{read_snm square 0.246} {wtp noise 0.412}}
    list [catch {ember::reference::compare [lrange $full 0 0] $full} message] $message \
        [catch {ember::reference::compare [concat $full [lrange $full 0 0]] $full} message] $message
} -result {1 {reference: the product has no figure wtp by noise} 1 {reference: the product has read_snm by square twice}}

# Figures one 0.5 mV step apart land a hair above or below 0.5 in doubles,
# depending on the values. Each must be judged alike.
test reference-judge-5 {differences of one exact step are judged alike, whichever the values} -body {
    set product {{read_snm noise 0.24575} {wtp noise 0.41275} {hold_snm square 0.491}}
    set reference {{read_snm noise 0.24625} {wtp noise 0.41225} {hold_snm square 0.4915}}
    set differences [ember::reference::compare $product $reference]
    list [lsort -unique [lmap difference $differences {lindex $difference 4}]] \
        [llength [lindex [ember::reference::judge $differences 0.5] 0]]
} -result {0.5 0}

test reference-line-1 {a difference prints both figures in mV} -body {
    ember::reference::line {{sram6t tt read_snm} square 0.24602 0.24625 0.23}
} -result {sram6t tt read_snm by square: product 246.02 mV, reference 246.25 mV, difference 0.230 mV}

# Periphery cells and the netlists that signoff simulates

set kitCells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# The gate-source line of every wrapper, by wrapper name
proc wrapperSources {text} {
    set sources {}
    set wrapper ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (ref_\S+) d g s b$} $line -> name]} {
            set wrapper $name
        } elseif {$wrapper ne "" && [string match "vshift *" $line]} {
            dict set sources $wrapper $line
            set wrapper ""
        }
    }
    return $sources
}

# The kit's lines of one cell, read here apart from the reader under test
proc kitLines {cell} {
    set lines [split [ember::readFile $::kitCells] \n]
    set first [lsearch -glob $lines ".subckt $cell *"]
    set last [lsearch -start $first -glob $lines .ends*]
    if {$first < 0 || $last < 0} {
        error "the kit has no $cell"
    }
    return [lrange $lines $first $last]
}

test reference-periphery-1 {every transistor of inv_4 takes the 50:50 row, its gate source poled by polarity} -body {
    set text [ember::reference::agedNetlist $kitCells sg13g2_inv_4 $table]
    list [inMv [ember::reference::shifts $kitCells sg13g2_inv_4 $table]] [wrapperSources $text] \
        [lrange [split [string trim $text] \n] end-3 end]
} -result {{xp0 68.570000 xn0 33.750000} {ref_sg13g2_inv_4_xp0_pmos {vshift gi g dc 0.06857} ref_sg13g2_inv_4_xn0_nmos {vshift g gi dc 0.03375}} {{.subckt sg13g2_inv_4 y a vdd vss} {xp0 y a vdd vdd ref_sg13g2_inv_4_xp0_pmos} {xn0 y a vss vss ref_sg13g2_inv_4_xn0_nmos} {.ends sg13g2_inv_4}}}

test reference-periphery-2 {every transistor of nand2_1 and nand3_1 is shifted, the stacked NMOS too} -body {
    list [inMv [ember::reference::shifts $kitCells sg13g2_nand2_1 $table]] \
        [inMv [ember::reference::shifts $kitCells sg13g2_nand3_1 $table]]
} -result {{xp1 68.570000 xp0 68.570000 xn1 33.750000 xn0 33.750000} {xp0 68.570000 xp1 68.570000 xp2 68.570000 xn1 33.750000 xn2 33.750000 xn0 33.750000}}

# The copy has the kit's text under the kit's name, so only the path can
# make it a periphery cell
test reference-periphery-3 {outside the kit's file a gate on an unknown net still fails, the kit's inv_4 copied too} -body {
    list [catch {ember::reference::shifts [file join $here cases reference_inv_4_copy.sp] sg13g2_inv_4 $table} message] \
        $message \
        [catch {ember::reference::agedNetlist [file join $here cases gate_on_bitline.sp] gate_on_bitline $table} message] \
        $message
} -result {1 {reference: the gate of xp0 in sg13g2_inv_4 is on a, neither a storage node nor a word line} 1 {reference: the gate of xal in gate_on_bitline is on bl, neither a storage node nor a word line}}

test reference-periphery-4 {the aged netlist names its method, aged point, table and source} -body {
    lrange [split [ember::reference::agedNetlist $kitCells sg13g2_inv_4 $table] \n] 0 3
} -result [list \
    "* sg13g2_inv_4 at end of life: the duty-cycle table's end-of-life shifts, every transistor at the 50:50 row," \
    "* applied at the aged point 1e8 s" "* table $table" "* cell from $kitCells"]

test reference-ends-1 {a .subckt card before the .ends of the cell fails, naming its line} -body {
    ember::reference::shifts [file join $here cases reference_no_ends.sp] sg13g2_inv_4 $table
} -returnCodes error -result {reference: subcircuit sg13g2_inv_4 has no .ends before line 6}

test reference-ends-2 {a file that ends inside the cell, or lacks it, fails} -body {
    set unended [file join $here cases reference_unended.sp]
    list [catch {ember::reference::cell $unended reference_unended} message] \
        [string map [list $unended PATH] $message] \
        [catch {ember::reference::cell $kitCells sg13g2_nokit_1} message] \
        [string map [list $kitCells PATH] $message]
} -result {1 {reference: subcircuit reference_unended has no .ends before the end of PATH} 1 {reference: PATH has no subcircuit sg13g2_nokit_1}}

test reference-ends-3 {an element that is not an X instance fails by name} -body {
    ember::reference::cell [file join $here cases reference_resistor.sp] reference_resistor
} -returnCodes error -result {reference: reference_resistor has an element that is not a transistor: RBL BL BLI 100}

test reference-command-1 {a fresh corner gets the kit's own lines under two comment lines} -body {
    set path [file join [scratch reference_fresh] inv_4.sp]
    ember::reference::netlistCommand [list -cell sg13g2_inv_4 -corner tt -out $path]
    set lines [split [ember::readFile $path] \n]
    list [lrange $lines 0 1] [expr {[lrange $lines 2 end] eq [concat [kitLines sg13g2_inv_4] {{}}]}] \
        [llength [lrange $lines 2 end-1]]
} -result [list [list "* generated by bin/ember netlist -cell sg13g2_inv_4 -corner tt" \
    "* the kit's subcircuit from $kitCells"] 1 4] \
    -output "sg13g2_inv_4 tt: [file join [file dirname $here] build tests reference_fresh inv_4.sp]\n"

test reference-command-2 {an end-of-life corner gets the aged netlist, by default under build/netlist in the current folder} -body {
    set dir [scratch reference_default]
    set previous [pwd]
    cd $dir
    try {
        ember::reference::netlistCommand [list -cell sg13g2_nand2_1 -corner ss_eol -table $table]
    } finally {
        cd $previous
    }
    set text [ember::readFile [file join $dir build netlist ss_eol sg13g2_nand2_1.sp]]
    list [lindex [split $text \n] 0] \
        [expr {[string range $text [string first \n $text]+1 end] eq [ember::reference::agedNetlist $kitCells sg13g2_nand2_1 $table]}]
} -result {{* generated by bin/ember netlist -cell sg13g2_nand2_1 -corner ss_eol} 1} \
    -output "sg13g2_nand2_1 ss_eol: build/netlist/ss_eol/sg13g2_nand2_1.sp\n"

test reference-command-3 {an unknown corner, an unknown cell and a garbled table each fail by name, and nothing is written} -body {
    set dir [scratch reference_refused]
    set garbled [writeText $dir/garbled.tsv "duty_percent\tnmos_shift_mv\tpmos_shift_mv\n50\t33.75\t68.57mV\n"]
    set results {}
    foreach arguments [list \
            [list -cell sg13g2_inv_4 -corner nokit_eol] \
            [list -cell sg13g2_nokit_1 -corner tt] \
            [list -cell sg13g2_nokit_1 -corner tt_eol -table $table] \
            [list -cell sg13g2_inv_4 -corner tt_eol -table $garbled] \
            [list -cell sg13g2_inv_4 -corner ff_eol -table $dir/missing.tsv]] {
        lappend results [catch {ember::reference::netlistCommand [concat $arguments -out $dir/out.sp]} message] \
            [string map [list $kitCells KIT $dir DIR] $message]
    }
    lappend results [file exists $dir/out.sp]
} -result {1 {netlist: unknown corner 'nokit_eol': the corners are tt, ss, ff, tt_eol, ss_eol, ff_eol} 1 {reference: KIT has no subcircuit sg13g2_nokit_1} 1 {reference: KIT has no subcircuit sg13g2_nokit_1} 1 {reference: line 2 of DIR/garbled.tsv has pmos_shift_mv '68.57mV', which is not a number} 1 {reference: duty table DIR/missing.tsv cannot be read} 0}

# ngspice keeps the first of two subcircuits of one name, so every name in
# the two files must differ for the deck to hold both cells as written
test reference-spice-1 {the aged inv_4 and nand2_1 run together in one deck with distinct subcircuit names} -body {
    set dir [ember::spice::prepare [scratch reference_together]]
    set names {}
    foreach cell {sg13g2_inv_4 sg13g2_nand2_1} {
        set path [file join $dir $cell.sp]
        ember::reference::netlistCommand [list -cell $cell -corner tt_eol -table $table -out $path]
        foreach line [split [ember::readFile $path] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                lappend names [string tolower $name]
            }
        }
    }
    set lines [list "* aged inv_4 and nand2_1 in one deck" [ember::kit::spiceHeader tt] \
        ".include sg13g2_inv_4.sp" ".include sg13g2_nand2_1.sp" \
        "vdd vdd 0 1.2" "vlow low 0 0" "vhigh high 0 1.2" \
        "xinverter inverted low vdd 0 sg13g2_inv_4" "xnand nanded high high vdd 0 sg13g2_nand2_1" \
        ".control" "set noaskquit" "op" \
        "let inverted = v(inverted)" "let nanded = v(nanded)" "let supply = -i(vdd)" \
        {echo "EMBER inverted $&inverted"} {echo "EMBER nanded $&nanded"} {echo "EMBER supply $&supply"} \
        {echo "EMBER done"} "quit" ".endc" ".end"]
    ember::writeFile [file join $dir deck.sp] [join $lines \n]\n
    set results [ember::spice::results [ember::spice::run $dir deck.sp]]
    list [llength $names] [llength [lsort -unique $names]] \
        [expr {[dict get $results inverted] > 1.199}] [expr {[dict get $results nanded] < 0.001}] \
        [expr {abs([dict get $results supply]) < 1e-6}]
} -result {8 8 1 1 1} -match glob -output "*"
