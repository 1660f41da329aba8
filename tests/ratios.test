# End-of-life to fresh delay ratios of the periphery libraries

set ratiosFresh [file join $here cases ratios_fresh.lib]
set ratiosAged [file join $here cases ratios_aged.lib]

# a case library with some text replaced, in a scratch folder
proc ratiosLibrary {from name changes} {
    set text [ember::readFile $from]
    set changed [string map $changes $text]
    if {$changed eq $text} {
        error "the changes of $name replace nothing in [file tail $from]"
    }
    return [writeText [file join [scratch ratios_$name] $name.lib] $changed]
}

# one row of a table as ratios at four decimals, with the place of each extreme
proc ratiosRow {rows cell edge} {
    foreach row $rows {
        if {[dict get $row cell] ne $cell || [dict get $row edge] ne $edge} {
            continue
        }
        set figures [lmap point {fast middle slow} {format %.4f [dict get $row points $point ratio]}]
        foreach extreme {largest smallest} {
            set place [dict get $row $extreme]
            lappend figures [list [format %.4f [dict get $place ratio]] [dict get $place slew] [dict get $place load]]
        }
        return $figures
    }
    error "no row of $cell $edge"
}

proc ratiosFailure {fresh aged} {
    list [catch {ember::ratios::table $fresh $aged} message] $message
}

test ratios-points-1 {the three points of a 3 by 4 grid, whose middle is slew 1 and load 2} -body {
    ember::ratios::pointIndices 3 4
} -result {fast {0 0} middle {1 2} slow {2 3}}

test ratios-table-1 {inv_4 rise: the ratios at the three points, the largest late in the scan and the smallest last} -body {
    ratiosRow [ember::ratios::table $ratiosFresh $ratiosAged] sg13g2_inv_4 cell_rise
} -result {1.1000 1.1300 1.0500 {2.5000 1 0.001} {1.0500 1 1}}

test ratios-table-2 {inv_4 fall: the largest early in the scan and the smallest after it} -body {
    ratiosRow [ember::ratios::table $ratiosFresh $ratiosAged] sg13g2_inv_4 cell_fall
} -result {1.0600 1.0700 1.0400 {1.4000 0.01 1} {0.7000 1 0.001}}

test ratios-table-3 {buf_8 rise from template indices: the smallest first and the largest last} -body {
    ratiosRow [ember::ratios::table $ratiosFresh $ratiosAged] sg13g2_buf_8 cell_rise
} -result {0.9500 1.0300 1.6000 {1.6000 1 1} {0.9500 0.01 0.001}}

test ratios-table-4 {one row per cell, arc and edge, in cell order} -body {
    lmap row [ember::ratios::table $ratiosFresh $ratiosAged] {
        list [dict get $row cell] [dict get $row arc] [dict get $row edge]
    }
} -result {{sg13g2_buf_8 {A to X} cell_rise} {sg13g2_buf_8 {A to X} cell_fall} {sg13g2_inv_4 {A to Y} cell_rise} {sg13g2_inv_4 {A to Y} cell_fall}}

test ratios-table-5 {a tie keeps the entry found first} -body {
    set table [list {0.1 1} {0.01 0.1} {{1 2} {3 4}}]
    set figures [ember::ratios::edgeRatios $table [list {0.1 1} {0.01 0.1} {{2 4} {6 8}}] tie]
    list [dict get $figures largest] [dict get $figures smallest]
} -result {{ratio 2.0 slew 0.1 load 0.01} {ratio 2.0 slew 0.1 load 0.01}}

test ratios-table-6 {an arc with a when is labelled with its side state} -body {
    set changes [list "related_pin : \"A\";\n        timing_sense : positive" \
        "related_pin : \"A\";\n        when : \"!B\";\n        timing_sense : positive"]
    set fresh [ratiosLibrary $ratiosFresh when_fresh $changes]
    set aged [ratiosLibrary $ratiosAged when_aged $changes]
    lsort -unique [lmap row [ember::ratios::table $fresh $aged] {dict get $row arc}]
} -result {{A to X when !B} {A to Y}}

test ratios-match-1 {a load index that differs between the libraries fails} -body {
    ratiosFailure $ratiosFresh [ratiosLibrary $ratiosAged other_load \
        [list "\n          index_2 (\"0.001, 0.01, 0.1, 1\")" "\n          index_2 (\"0.001, 0.01, 0.2, 1\")"]]
} -result {1 {cell_rise of arc A to Y of sg13g2_inv_4: the loads differ, fresh 0.001, 0.01, 0.1, 1 pF against end of life 0.001, 0.01, 0.2, 1 pF}}

test ratios-match-2 {a slew index that differs in the template fails, in either library} -body {
    set changes [list "\n    index_1 (\"0.01, 0.1, 1\")" "\n    index_1 (\"0.01, 0.2, 1\")"]
    list {*}[ratiosFailure [ratiosLibrary $ratiosFresh other_slew_fresh $changes] $ratiosAged] \
        {*}[ratiosFailure $ratiosFresh [ratiosLibrary $ratiosAged other_slew_aged $changes]]
} -result {1 {cell_rise of arc A to X of sg13g2_buf_8: the slews differ, fresh 0.01, 0.2, 1 ns against end of life 0.01, 0.1, 1 ns} 1 {cell_rise of arc A to X of sg13g2_buf_8: the slews differ, fresh 0.01, 0.1, 1 ns against end of life 0.01, 0.2, 1 ns}}

test ratios-match-3 {a missing arc fails, in either library} -body {
    set changes [list "related_pin : \"A\";\n        timing_sense : positive" \
        "related_pin : \"B\";\n        timing_sense : positive"]
    list {*}[ratiosFailure $ratiosFresh [ratiosLibrary $ratiosAged arc_aged $changes]] \
        {*}[ratiosFailure [ratiosLibrary $ratiosFresh arc_fresh $changes] $ratiosAged]
} -result {1 {arc of sg13g2_buf_8, A to X is in ratios_fresh.lib but not in arc_aged.lib} 1 {arc of sg13g2_buf_8, B to X is in arc_fresh.lib but not in ratios_aged.lib}}

test ratios-match-4 {a missing cell fails} -body {
    ratiosFailure $ratiosFresh [ratiosLibrary $ratiosAged cell_aged {{cell (sg13g2_buf_8)} {cell (sg13g2_buf_1)}}]
} -result {1 {cell sg13g2_buf_8 is in ratios_fresh.lib but not in cell_aged.lib}}

test ratios-match-5 {a missing cell_fall table or values fails} -body {
    set text [ember::readFile $ratiosAged]
    set cut [string last "        cell_fall (" $text]
    set end [string first "        \}\n" $text $cut]
    set noTable [writeText [file join [scratch ratios_no_table] no_table.lib] [string replace $text $cut [expr {$end + 9}]]]
    set noValues [ratiosLibrary $ratiosFresh no_values \
        [list "values ( \\\n            \"0.012," "other ( \\\n            \"0.012,"]]
    list {*}[ratiosFailure $ratiosFresh $noTable] {*}[ratiosFailure $noValues $ratiosAged]
} -result {1 {arc A to X of sg13g2_buf_8 has no cell_fall table in no_table.lib} 1 {cell_fall of arc A to Y of sg13g2_inv_4 in no_values.lib has no values}}

test ratios-garbled-1 {a garbled value fails, in either library} -body {
    list {*}[ratiosFailure $ratiosFresh [ratiosLibrary $ratiosAged garbled_aged {0.0444 0.04x4}]] \
        {*}[ratiosFailure [ratiosLibrary $ratiosFresh garbled_fresh {"0.320, 0.340" "0.320, 0.3 40"}] $ratiosAged]
} -result {1 {values of cell_rise of arc A to Y of sg13g2_inv_4 in garbled_aged.lib holds '0.04x4', which is not a number} 1 {values of cell_fall of arc A to X of sg13g2_buf_8 in garbled_fresh.lib holds '0.3 40', which is not a number}}

test ratios-garbled-2 {a short row, a value outside quotes and an unclosed group fail} -body {
    set short [ratiosLibrary $ratiosAged short_row {{"0.0324, 0.0444, 0.0678, 0.2875"} {"0.0324, 0.0444, 0.0678"}}]
    set loose [ratiosLibrary $ratiosAged loose_value {{"0.75, 0.416, 0.48, 0.84"} {"0.75, 0.416, 0.48", 0.84}}]
    set text [ember::readFile $ratiosAged]
    set unclosed [writeText [file join [scratch ratios_unclosed] unclosed.lib] [string range $text 0 [string last "\}" $text]-1]]
    list {*}[ratiosFailure $ratiosFresh $short] {*}[ratiosFailure $ratiosFresh $loose] \
        [catch {ember::ratios::table $ratiosFresh $unclosed} message] [string match "*has a group that is never closed*" $message]
} -result {1 {cell_rise of arc A to Y of sg13g2_inv_4 in short_row.lib has 3 values at slew 0.1 ns for 4 loads} 1 {values of cell_rise of arc A to Y of sg13g2_inv_4 in loose_value.lib has '0.84' outside its quoted lists} 1 1}

test ratios-garbled-3 {a missing library, other units and swapped template axes fail} -body {
    set picoseconds [ratiosLibrary $ratiosAged picoseconds {{time_unit : "1ns";} {time_unit : "1ps";}}]
    set swapped [ratiosLibrary $ratiosAged swapped \
        [list "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;" \
            "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"]]
    list [catch {ember::ratios::table $ratiosFresh [file join [scratch ratios_none] none.lib]} message] [file tail $message] \
        {*}[ratiosFailure $ratiosFresh $picoseconds] {*}[ratiosFailure $ratiosFresh $swapped]
} -result {1 {none.lib cannot be read} 1 {picoseconds.lib gives time_unit "1ps", and the report reads 1ns} 1 {template delay_3x4 in swapped.lib has variable_1 'total_output_net_capacitance', where input_net_transition is read}}

test ratios-zero-1 {a zero fresh delay fails, and so does a zero end-of-life delay} -body {
    list {*}[ratiosFailure [ratiosLibrary $ratiosFresh zero_fresh {{"0.030, 0.040, 0.060, 0.250"} {"0.030, 0.040, 0, 0.250"}}] $ratiosAged] \
        {*}[ratiosFailure $ratiosFresh [ratiosLibrary $ratiosAged zero_aged {{"0.01632, 0.02678} {"0, 0.02678}}]]
} -result {1 {cell_rise of arc A to Y of sg13g2_inv_4 at 0.1 ns and 0.1 pF: the fresh delay is 0 ns, which gives no ratio} 1 {cell_fall of arc A to X of sg13g2_buf_8 at 0.01 ns and 0.001 pF: the end-of-life delay is 0 ns, which gives no ratio}}

# Stacked NMOS

test ratios-stack-1 {the kit cells: nand2_1 and nand3_1 have stacked NMOS by depth, inv_4 and buf_8 none} -body {
    lmap cell {sg13g2_nand2_1 sg13g2_nand3_1 sg13g2_inv_4 sg13g2_buf_8} {
        ember::ratios::stackedNmos [ember::netlist::parse [ember::char::spiceLibrary] $cell periphery]
    }
} -result {{xn0 1} {xn1 1 xn0 2} {} {}}

test ratios-stack-2 {an NMOS that reaches VSS through no NMOS, or a cell without VSS, fails} -body {
    set device {name xn0 drain y gate a source net1 bulk vss model sg13_lv_nmos params {} polarity n}
    set cell [dict create name hand ports {y a vdd vss} devices [list $device]]
    list [catch {ember::ratios::stackedNmos $cell} message] $message \
        [catch {ember::ratios::stackedNmos [dict set cell ports {y a vdd gnd}]} message] $message
} -result {1 {NMOS xn0 of hand reach VSS through no NMOS} 1 {hand has no VSS port}}

# stacked delays by hand: 1.05 and 1.02 times the fresh inv_4 fall at the points
test ratios-stack-3 {the stacked ratios stand beside the locked ones at the three points} -body {
    set rows [ember::ratios::table $ratiosFresh $ratiosAged]
    set stacked [dict create cell sg13g2_inv_4 arcs [list [dict create pin A output Y delays {0.0126 0.0663 0.7956}]]]
    lmap {name value} [lindex [ember::ratios::stackedRows $rows $stacked] 0] {
        if {$name eq "arc"} {
            set value
        } else {
            list [dict get $value slew] [dict get $value load] [format %.4f [dict get $value locked]] \
                [format %.4f [dict get $value stacked]]
        }
    }
} -result {{A to Y} {0.01 0.001 1.0600 1.0500} {0.1 0.1 1.0700 1.0200} {1 1 1.0400 1.0200}}

test ratios-stack-4 {a stacked run with no plain library arc, or a zero delay, fails} -body {
    set rows [ember::ratios::table $ratiosFresh $ratiosAged]
    list [catch {ember::ratios::stackedRows $rows [dict create cell sg13g2_inv_4 arcs \
            [list [dict create pin B output Y delays {0.1 0.1 0.1}]]]} message] $message \
        [catch {ember::ratios::stackedRows $rows [dict create cell sg13g2_inv_4 arcs \
            [list [dict create pin A output Y delays {0.1 0 0.1}]]]} message] $message
} -result {1 {the libraries have no cell_fall of arc B to Y of sg13g2_inv_4 without a when, to set the stacked run against} 1 {stacked cell_fall of arc A to Y of sg13g2_inv_4 at middle: the end-of-life delay is 0 ns, which gives no ratio}}

test ratios-stack-5 {a stacked run takes exactly three slews and three loads} -body {
    ember::ratios::stackedDelays [scratch ratios_points] sg13g2_nand2_1 {0.01 2.5} {0.0005 0.03557 0.3}
} -returnCodes error -result {the stacked run of sg13g2_nand2_1 takes three slews and three loads}

# One real run: nand2_1 with xn0 unshifted. The design review of issue 21
# (E4) measured the A fall at 63 ps and 35.57 fF as 193.92 ps this way,
# against 188.96 ps fresh and 204.97 ps with all devices at 50:50.
test ratios-run-1 {nand2_1 with its stacked NMOS fresh: shifts, and the A fall within 0.5% of 193.92 ps} -body {
    set result [ember::ratios::stackedDelays [scratch ratios_run] sg13g2_nand2_1 {0.01 0.063 2.5} {0.0005 0.03557 0.3}]
    set shifts [dict map {name value} [dict get $result shifts] {format %.5f $value}]
    set arcs [lmap arc [dict get $result arcs] {list [dict get $arc pin] [llength [dict get $arc delays]]}]
    set middle [lindex [dict get [lindex [dict get $result arcs] 0] delays] 1]
    set error [expr {abs($middle * 1000.0 - 193.92) / 193.92 * 100.0}]
    list [lsort -stride 2 $shifts] [dict get $result stress] $arcs [expr {$error < 0.5 ? "within" : "off by [format %.3f $error]% at [format %.2f [expr {$middle * 1000}]] ps"}]
} -result {{xn0 0.00000 xn1 0.03375 xp0 0.06857 xp1 0.06857} {xn0 0.25} {{A 3} {B 3}} within}

test ratios-run-2 {the stacked template of nand2_1 shares no parameter or subcircuit name with the product template} -body {
    set names {}
    foreach path [list [file join [file dirname $here] build tests ratios_run cell.sp] \
            [dict get [ember::char::cellNetlist [scratch ratios_product] sg13g2_nand2_1 tt_eol] netlist]] {
        foreach line [split [ember::readFile $path] \n] {
            if {[regexp -nocase {^\s*\.(subckt|param)\s+([^\s=]+)} $line -> kind name]} {
                lappend names [string tolower $name]
            }
        }
    }
    list [llength $names] [llength [lsort -unique $names]]
} -result {10 10}

test ratios-stack-node-1 {nand2_1 at tt with A high and B low: the stack node at 1.03 V, so the upper NMOS sees 0.17 V} -body {
    set dir [ember::spice::prepare [scratch ratios_stack]]
    writeText [file join $dir stack.sp] [join [list "* stack node of sg13g2_nand2_1" \
        [string trimright [ember::kit::spiceHeader tt]] ".include \"[ember::char::spiceLibrary]\"" \
        "vsupply vdd 0 1.2" "va a 0 1.2" "vb b 0 0" "xcell y a b vdd 0 sg13g2_nand2_1" \
        .control op {echo "EMBER stack $&v(xcell.net1)"} {echo "EMBER output $&v(y)"} \
        {echo "EMBER done"} quit .endc .end] \n]\n
    set results [ember::spice::results [ember::spice::run $dir stack.sp]]
    set stack [ember::spice::value $results stack]
    list [format %.2f $stack] [format %.2f [expr {1.2 - $stack}]] [format %.2f [ember::spice::value $results output]]
} -result {1.03 0.17 1.20}

# Report

proc ratiosStacked {} {
    set rows [ember::ratios::table $::ratiosFresh $::ratiosAged]
    set stacked [dict create cell sg13g2_inv_4 arcs [list [dict create pin A output Y delays {0.0126 0.0663 0.7956}]]]
    return [list [dict create cell sg13g2_inv_4 stress {xn0 0.25 xn1 0.125} rows [ember::ratios::stackedRows $rows $stacked]]]
}

test ratios-markdown-1 {the report names its run and has the switching-threshold sentence exactly once} -body {
    set text [ember::ratios::markdown [ember::ratios::table $ratiosFresh $ratiosAged] [ratiosStacked] \
        "the make run of 2025-01-02 at commit 0123abc"]
    list [string match "# Periphery cells at end of life\n\nThese figures come from the make run of 2025-01-02 at commit 0123abc.\n*" $text] \
        [regexp -all {Ratios far from 1 at slow input slews and light loads come from the moved switching threshold\.} $text] \
        [regexp -all {switching threshold} $text]
} -result {1 1 1}

test ratios-markdown-2 {a cell table gives the points in its header, three decimals, and ns and fF} -body {
    set text [ember::ratios::markdown [ember::ratios::table $ratiosFresh $ratiosAged] {} "a run"]
    list [string match "*\n| arc | edge | fast, light (0.01 ns, 1 fF) | middle (0.1 ns, 100 fF) | slow, heavy (1 ns, 1000 fF) | largest | smallest |\n*" $text] \
        [string match "*\n| A to Y | cell_fall | 1.060 | 1.070 | 1.040 | 1.400 at 0.01 ns, 1000 fF | 0.700 at 1 ns, 1 fF |\n*" $text] \
        [string match "*Stacked NMOS*" $text]
} -result {1 1 0}

test ratios-markdown-3 {the stacked table has the locked and the stacked ratio of each point and the stress of each device} -body {
    set text [ember::ratios::markdown [ember::ratios::table $ratiosFresh $ratiosAged] [ratiosStacked] "a run"]
    list [string match "*\n| A to Y cell_fall | 1.060 | 1.050 | 1.070 | 1.020 | 1.040 | 1.020 |\n*" $text] \
        [string match "*Under random inputs xn0 is under full stress 25% of the time and xn1 is under full stress 12.5% of the time.\n*" $text]
} -result {1 1}

test ratios-markdown-4 {an empty run name, a run name of two lines or no rows fail} -body {
    set rows [ember::ratios::table $ratiosFresh $ratiosAged]
    list [catch {ember::ratios::markdown $rows {} " "}] [catch {ember::ratios::markdown $rows {} "one\ntwo"}] \
        [catch {ember::ratios::markdown {} {} "a run"} message] $message
} -result {1 1 1 {the report has no ratio rows}}

# The case cells carry kit names without stacked NMOS, so the command runs
# no simulation.
test ratios-command-1 {the command writes the report from two libraries} -body {
    set dir [scratch ratios_command]
    set out [file join $dir reports periphery.md]
    ember::ratios::command [list -fresh $ratiosFresh -aged $ratiosAged -out $out -run "the test run" -runs [file join $dir runs]]
    set text [ember::readFile $out]
    list [string match "*These figures come from the test run.*" $text] [regexp -all {\n## } $text]
} -output "ratios of 2 cells and 0 stacked runs written to */periphery.md\n" -match glob -result {1 2}

test ratios-command-2 {a missing library or an unknown option fails} -body {
    set dir [scratch ratios_command_missing]
    list [catch {ember::ratios::command [list -fresh [file join $dir none.lib] -aged $ratiosAged -run x]} message] \
        [file tail $message] [catch {ember::ratios::command {-limit 1}} message] $message
} -result {1 {none.lib cannot be read} 1 {ratios: unknown option -limit (the options are -fresh, -aged, -out, -run, -runs)}}
