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
} -result {{{vshift gi g dc 0.06857} {vshift g gi dc 0.03375} {vshift g gi dc 0} {vshift gi g dc 0.06857} {vshift g gi dc 0.03375} {vshift g gi dc 0}} {xnl q qb vss vss ref_xnl_nmos}}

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
