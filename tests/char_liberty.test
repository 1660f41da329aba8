# Liberty writer, merge and the char and merge commands

set libertyGrid {slews_ns {0.01 0.1 1.0} loads_pf {0.0005 0.01 0.05 0.1}}

# a table that rises with slew and load from base
proc libertyPlane {base {grid ""}} {
    if {$grid eq ""} {
        set grid $::libertyGrid
    }
    set rows {}
    foreach slew [dict get $grid slews_ns] {
        set row {}
        foreach load [dict get $grid loads_pf] {
            lappend row [expr {$base + 0.5 * $slew + 3.0 * $load}]
        }
        lappend rows $row
    }
    return $rows
}

proc libertyResult {capacitance {base 0.02} {grid ""}} {
    return [dict create cell_rise [libertyPlane $base $grid] cell_fall [libertyPlane [expr {$base * 0.9}] $grid] \
        rise_transition [libertyPlane [expr {$base * 1.5}] $grid] fall_transition [libertyPlane [expr {$base * 1.2}] $grid] \
        rise_power [libertyPlane 0.001 $grid] fall_power [libertyPlane 0.0012 $grid] \
        capacitance $capacitance states {}]
}

# A made-up two-input NAND, as {info grid arcs results leakage}
proc libertyNand {{grid ""}} {
    if {$grid eq ""} {
        set grid $::libertyGrid
    }
    set info {name case_nand2 area 7.2576 inputs {A B} outputs Y functions {Y !(A*B)}
        max_capacitance {Y 0.3} ports {Y A B VDD VSS} three_state {}}
    set arcs [list [dict create pin A output Y sense negative_unate states {{side {B 1} sense negative_unate}}] \
        [dict create pin B output Y sense negative_unate states {{side {A 1} sense negative_unate}}]]
    set results [list [libertyResult {rise 0.0031 fall 0.0029} 0.02 $grid] \
        [libertyResult {rise 0.0034 fall 0.0030} 0.025 $grid]]
    set leakage {{!A&!B 10} {!A&B 20} {A&!B 30} {A&B 41}}
    return [list $info $grid $arcs $results $leakage]
}

proc libertyInverter {name {grid ""}} {
    if {$grid eq ""} {
        set grid $::libertyGrid
    }
    set info [dict create name $name area 5.4432 inputs A outputs Y functions {Y !(A)} \
        max_capacitance {Y 0.3} ports {Y A VDD VSS} three_state {}]
    set arcs [list [dict create pin A output Y sense negative_unate states {{side {} sense negative_unate}}]]
    return [list $info $grid $arcs [list [libertyResult {rise 0.002 fall 0.0021} 0.015 $grid]] {{!A 8} {A 12}}]
}

proc libertyCellOf {parts} {
    return [ember::char::libertyCell {*}$parts]
}

# the text of a cell with one of its parts changed
proc libertyWith {parts index key value} {
    if {$key eq ""} {
        lset parts $index $value
        return [libertyCellOf $parts]
    }
    set part [lindex $parts $index]
    dict set part {*}$key $value
    lset parts $index $part
    return [libertyCellOf $parts]
}

proc libertyResultWith {parts arc key value} {
    set results [lindex $parts 3]
    set result [lindex $results $arc]
    dict set result {*}$key $value
    lset results $arc $result
    lset parts 3 $results
    return [libertyCellOf $parts]
}

proc libertyTrimmed {text} {
    return [lmap line [split [string trim $text] \n] {string trim $line}]
}

# Problems that a tool reports when it reads a Liberty file: each line that
# warns or errs, and a non-zero exit. A tool that is missing fails.
proc libertyToolProblems {tool path} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not installed, so the library cannot be read"
    }
    if {$tool eq "sta"} {
        # the script goes under build/, never beside a committed library
        set dir [file join [file dirname $::here] build tests char_liberty_sta]
        file mkdir $dir
        set script [file join $dir [file rootname [file tail $path]].tcl]
        writeText $script "read_liberty [list $path]\nexit\n"
        set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    } else {
        set status [catch {exec yosys -p "read_liberty -lib $path" 2>@1} output]
    }
    set problems [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    if {$status} {
        lappend problems "$tool exited with an error"
    }
    return $problems
}

# A copy of the installed kit made of links, except for the files given
# as {path under the kit} and text
proc libertyFakeKit {name replaced} {
    set root [scratch $name]
    libertyMirror [file join $::env(PDK_ROOT) ihp-sg13g2] [file join $root ihp-sg13g2] "" $replaced
    return $root
}

proc libertyMirror {real fake relative replaced} {
    file mkdir $fake
    foreach entry [glob -nocomplain -tails -directory $real * .*] {
        if {$entry in {. ..}} {
            continue
        }
        set path [expr {$relative eq "" ? $entry : "$relative/$entry"}]
        if {[dict exists $replaced $path]} {
            writeText [file join $fake $entry] [dict get $replaced $path]
        } elseif {[llength [lsearch -all -glob [dict keys $replaced] $path/*]]} {
            libertyMirror [file join $real $entry] [file join $fake $entry] $path $replaced
        } else {
            file link -symbolic [file join $fake $entry] [file join $real $entry]
        }
    }
}

proc libertyEmber {args} {
    set status [catch {exec tclsh [file join $::here .. bin ember] {*}$args} message]
    return [list $status [string trim $message]]
}

set libertyKitLib libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# cell text
test char-liberty-cell-1 {a made-up NAND gives its area, supplies, leakage and pins} -body {
    set lines [libertyTrimmed [libertyCellOf [libertyNand]]]
    # the lines ahead of the first timing group, with the pin and cell closed
    concat [lrange $lines 0 [expr {[lsearch $lines "timing () \{"] - 1}]] [list "\}" "\}"]
} -result [libertyTrimmed {
  cell (case_nand2) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A&!B";
      value : 10;
    }
    leakage_power () {
      when : "!A&B";
      value : 20;
    }
    leakage_power () {
      when : "A&!B";
      value : 30;
    }
    leakage_power () {
      when : "A&B";
      value : 41;
    }
    cell_leakage_power : 25.25;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0032;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A*B)";
      max_capacitance : 0.1;
      max_transition : 1;
    }
  }
}]

test char-liberty-cell-2 {a table carries the grid's indices and six digits, and names the grid's template} -body {
    set parts [libertyNand]
    set table {{0.123456789 1 2 3} {4 5 6 7} {8 9 10 11.0000004}}
    set text [libertyResultWith $parts 0 cell_rise $table]
    set start [string first "cell_rise (" $text]
    set template [ember::char::liberty::templateName timing $::libertyGrid]
    list [regexp {^timing_3x4_} $template] \
        [string map [list $template T] [libertyTrimmed [string range $text $start [string first "\}" $text $start]]]]
} -result [list 1 [list "cell_rise (T) \{" {index_1 ("0.01, 0.1, 1");} {index_2 ("0.0005, 0.01, 0.05, 0.1");} \
    "values ( \\" "\"0.123457, 1, 2, 3\", \\" "\"4, 5, 6, 7\", \\" "\"8, 9, 10, 11\" \\" ");" "\}"]]

test char-liberty-cell-3 {each arc gives a timing group with four tables and an internal power group with two} -body {
    set text [libertyCellOf [libertyNand]]
    set words [regexp -all -inline {(?:timing|internal_power) \(\)|related_pin : "\w+"|timing_sense : \w+|timing_type : \w+|\m(?:cell_rise|rise_transition|cell_fall|fall_transition|rise_power|fall_power) \((?:timing|power)_} $text]
    join $words \n
} -result {timing ()
related_pin : "A"
timing_sense : negative_unate
timing_type : combinational
cell_rise (timing_
rise_transition (timing_
cell_fall (timing_
fall_transition (timing_
internal_power ()
related_pin : "A"
rise_power (power_
fall_power (power_
timing ()
related_pin : "B"
timing_sense : negative_unate
timing_type : combinational
cell_rise (timing_
rise_transition (timing_
cell_fall (timing_
fall_transition (timing_
internal_power ()
related_pin : "B"
rise_power (power_
fall_power (power_}

test char-liberty-cell-4 {an input on two arcs takes the larger capacitance of each edge, in either order} -body {
    lassign [libertyInverter case_two] info grid arcs results leakage
    dict set info outputs {X Y}
    dict set info functions {X A Y !(A)}
    dict set info ports {X Y A VDD VSS}
    set arcs [list [dict create pin A output X sense positive_unate states {}] [lindex $arcs 0]]
    set small [libertyResult {rise 0.002 fall 0.0031}]
    set large [libertyResult {rise 0.0035 fall 0.003}]
    lmap pair [list [list $small $large] [list $large $small]] {
        set text [ember::char::libertyCell $info $grid $arcs $pair $leakage]
        regexp -inline {rise_capacitance : \S+\s+fall_capacitance : \S+} $text
    }
} -result {{{rise_capacitance : 0.0035;
      fall_capacitance : 0.0031;}} {{rise_capacitance : 0.0035;
      fall_capacitance : 0.0031;}}}

test char-liberty-cell-5 {a transition of zero fails and one just above zero is written} -body {
    set parts [libertyNand]
    set table [libertyPlane 0.03]
    lset table 1 2 0.0
    set status [catch {libertyResultWith $parts 1 fall_transition $table} message]
    lset table 1 2 1e-9
    list $status $message [string match {*"0.0815, 0.11, 1e-09, 0.38"*} [libertyResultWith $parts 1 fall_transition $table]]
} -result {1 {fall_transition of arc B to Y of case_nand2 holds 0.0 at slew 0.1 ns, which is not above zero} 1}

test char-liberty-cell-6 {negative delays and energies are written as measured} -body {
    set parts [libertyNand]
    set table [libertyPlane -0.2]
    lmap group {cell_fall fall_power} {
        set text [libertyResultWith $parts 0 $group $table]
        regexp -all {"-0.1935, -0.165, -0.045, 0.105"} $text
    }
} -result {1 1}

test char-liberty-cell-7 {a table that is short, long or garbled fails and names the table} -body {
    set parts [libertyNand]
    set short [libertyPlane 0.02]
    lset short 2 [lrange [lindex $short 2] 0 2]
    set long [libertyPlane 0.02]
    lappend long [lindex $long 0]
    set garbled [libertyPlane 0.02]
    lset garbled 0 1 nan
    set words [libertyPlane 0.02]
    lset words 2 0 0.1x
    lmap table [list $short $long $garbled $words] {
        catch {libertyResultWith $parts 0 rise_power $table} message
        set message
    }
} -result {{rise_power of arc A to Y of case_nand2 has 3 values at slew 1.0 ns for 4 loads} {rise_power of arc A to Y of case_nand2 has 4 rows for 3 slews} {rise_power of arc A to Y of case_nand2 holds 'nan' at slew 0.01 ns, which is not a number} {rise_power of arc A to Y of case_nand2 holds '0.1x' at slew 1.0 ns, which is not a number}}

test char-liberty-cell-8 {leakage of zero is written, and one just below zero fails} -body {
    set parts [libertyNand]
    set zero [libertyWith $parts 4 {} {{!A&!B 0} {!A&B 20} {A&!B 30} {A&B 41}}]
    set status [catch {libertyWith $parts 4 {} {{!A&!B -1e-9} {!A&B 20} {A&!B 30} {A&B 41}}} message]
    list [regexp -inline {cell_leakage_power : \S+} $zero] $status $message
} -result {{{cell_leakage_power : 22.75;}} 1 {leakage of case_nand2 in state !A&!B is '-1e-9', which is not a number from zero}}

test char-liberty-cell-9 {leakage with a state missing, given twice, naming the output or garbled fails} -body {
    set parts [libertyNand]
    lmap leakage {
        {{!A&!B 10} {!A&B 20} {A&!B 30}}
        {{!A&!B 10} {!A&B 20} {A&!B 30} {!A&B 41}}
        {{!A&!B 10} {!A&B 20} {A&!B 30} {A&Y 41}}
        {{!A&!B 10} {!A&B 20} {A&!B 30} {A&B=1 41}}
        {{!A&!B 10} {!A&B 20} {A&!B 30} {A&B 41 pW}}
        {{!A&!B 10} {!A&B 20} {A&!B 30} {A&B ten}}
    } {
        catch {libertyWith $parts 4 {} $leakage} message
        set message
    }
} -result {{case_nand2 has 3 leakage states for 2 inputs, which give 4} {leakage state !A&B of case_nand2 is given twice} {leakage state A&Y of case_nand2 names Y, which is not an input} {leakage state 'A&B=1' of case_nand2 is not a Boolean expression of its pins} {leakage state 'A&B 41 pW' of case_nand2 is not a when and a value} {leakage of case_nand2 in state A&B is 'ten', which is not a number from zero}}

test char-liberty-cell-10 {capacitances of zero, below zero or missing fail} -body {
    set parts [libertyNand]
    lmap capacitance {{rise 0 fall 0.003} {rise 0.003 fall -1e-6} {rise 0.003}} {
        catch {libertyResultWith $parts 1 capacitance $capacitance} message
        set message
    }
} -result {{rise capacitance of B in arc B to Y of case_nand2 is '0', which is not a positive number} {fall capacitance of B in arc B to Y of case_nand2 is '-1e-6', which is not a positive number} {the capacitance of arc B to Y of case_nand2 has no fall}}

test char-liberty-cell-11 {arcs and results that do not fit the cell fail} -body {
    lassign [libertyNand] info grid arcs results leakage
    set noFall [lindex $results 0]
    dict unset noFall cell_fall
    set unknown [lindex $arcs 0]
    dict set unknown sense positive
    set fromOutput [lindex $arcs 0]
    dict set fromOutput pin Y
    set cases [list \
        [list $arcs [list $noFall [lindex $results 1]]] \
        [list $arcs [lrange $results 0 0]] \
        [list [lrange $arcs 0 0] [lrange $results 0 0]] \
        [list [list $unknown [lindex $arcs 1]] $results] \
        [list [list [lindex $arcs 0] [lindex $arcs 0]] $results] \
        [list [list $fromOutput [lindex $arcs 1]] $results] \
        [list {} {}]]
    lmap case $cases {
        lassign $case caseArcs caseResults
        catch {ember::char::libertyCell $info $grid $caseArcs $caseResults $leakage} message
        set message
    }
} -result {{the result of arc A to Y of case_nand2 has no cell_fall} {case_nand2 has 2 arcs but 1 arc results} {input B of case_nand2 has no arc, so it has no capacitance} {arc A to Y of case_nand2 has timing sense 'positive'} {arc A to Y of case_nand2 is given twice} {arc Y to Y of case_nand2 starts at Y, which is not an input} {input A of case_nand2 has no arc, so it has no capacitance}}

test char-liberty-cell-12 {a port other than the pins, VDD and VSS, a missing supply or a pin off the subcircuit fails} -body {
    set parts [libertyNand]
    lmap ports {{Y A B VDD VSS VPB} {Y A B VDD} {Y A VDD VSS}} {
        catch {libertyWith $parts 0 ports $ports} message
        set message
    }
} -result {{port VPB of subcircuit case_nand2 is neither a pin of the kit's Liberty nor VDD or VSS} {subcircuit case_nand2 has no VSS port} {pin B of case_nand2 is not a port of its subcircuit (Y A VDD VSS)}}

test char-liberty-cell-13 {a three-state output and an output without a function are refused} -body {
    set parts [libertyNand]
    list [catch {libertyWith $parts 0 three_state {Y EN}} message] $message \
        [catch {libertyWith $parts 0 functions {}} message] $message
} -result {1 {output Y of case_nand2 is three-state, and the writer has no three_state arcs yet} 1 {output Y of case_nand2 has no function in the kit's Liberty}}

test char-liberty-cell-14 {a grid axis of one point, a falling axis or a zero load fails} -body {
    set parts [libertyNand]
    lmap grid {
        {slews_ns {0.01} loads_pf {0.0005 0.01 0.05 0.1}}
        {slews_ns {0.01 0.1 1.0} loads_pf {0.0005 0.05 0.01 0.1}}
        {slews_ns {0.01 0.1 1.0} loads_pf {0 0.01 0.05 0.1}}
        {slews_ns {0.01 0.1 1.0}}
    } {
        catch {libertyWith $parts 1 {} $grid} message
        set message
    }
} -result {{the grid: slews_ns has 1 points, and a grid axis takes 2 to 17} {the grid: loads_pf is not strictly rising (0.01 follows 0.05)} {the grid: loads_pf holds 0, which is not above zero} {the grid has no loads_pf}}

test char-liberty-cell-15 {grid points equal at six digits fail, and points apart in the sixth digit are written} -body {
    set parts [libertyNand]
    set close {slews_ns {0.01 0.1 1.0} loads_pf {0.0005 0.01 0.0100000001 0.1}}
    set apart {slews_ns {0.01 0.1 1.0} loads_pf {0.0005 0.01 0.0100001 0.1}}
    lset parts 3 [list [libertyResult {rise 0.0031 fall 0.0029} 0.02 $apart] [libertyResult {rise 0.0034 fall 0.003} 0.025 $apart]]
    set text [libertyWith $parts 1 {} $apart]
    list [catch {libertyWith $parts 1 {} $close} message] $message \
        [regexp -all {index_2 \("0.0005, 0.01, 0.0100001, 0.1"\)} $text]
} -result {1 {the grid's loads_pf has 0.01 and 0.0100000001, which are equal at six digits} 12}

test char-liberty-cell-16 {an output without an arc fails} -body {
    lassign [libertyInverter case_two] info grid arcs results leakage
    dict set info outputs {X Y}
    dict set info functions {X A Y !(A)}
    dict set info ports {X Y A VDD VSS}
    ember::char::libertyCell $info $grid $arcs $results $leakage
} -returnCodes error -result {output X of case_two has no arc}

test char-liberty-template-1 {a template is named from its grid, and a grid changed at one inner point gets another name} -body {
    set moved [dict replace $::libertyGrid loads_pf {0.0005 0.011 0.05 0.1}]
    set first [ember::char::liberty::templateName timing $::libertyGrid]
    list [regexp {^timing_3x4_[0-9a-f]{8}$} $first] \
        [string equal $first [ember::char::liberty::templateName timing [dict create {*}$::libertyGrid]]] \
        [string equal $first [ember::char::liberty::templateName timing $moved]] \
        [string equal [string range $first 6 end] [string range [ember::char::liberty::templateName power $::libertyGrid] 5 end]]
} -result {1 1 0 1}

test char-liberty-statements-1 {top-level statements keep braces and semicolons in quotes, and garbled text fails} -body {
    set good [ember::char::liberty::statements "a : \"x; \{\";\n g (1) \{ b : 2; \}\n c (1, 2);" good]
    list [llength $good] [lmap statement $good {lindex $statement 0}] [string equal [lindex $good 0 1] "a : \"x; \{\""] \
        [catch {ember::char::liberty::statements "a : \"open;" quote} message] $message \
        [catch {ember::char::liberty::statements "a : 1; \}" brace} message] $message \
        [catch {ember::char::liberty::statements "a : 1; b : 2" tail} message] $message \
        [catch {ember::char::liberty::statements "a : 1;; b : 2;" empty} message] $message
} -result {3 {attribute group attribute} 1 1 {quote has a quote that is never closed} 1 {brace has a closing brace with no group open} 1 {tail ends in a statement with no semicolon: b : 2} 1 {empty has an empty statement}}

# library header
test char-liberty-header-1 {the header of a shipped-style file is copied, with the supplies mapped} -body {
    dict get [ember::char::liberty::header [file join $here cases liberty_kit_header.lib]] lines
} -result [split [string trimright {  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
}] \n]

test char-liberty-header-2 {the kit's tt header gives 1.2 V and its own operating conditions} -body {
    set header [ember::char::liberty::header [ember::kit::libertyFile tt]]
    set lines [dict get $header lines]
    list [dict get $header nom_voltage] [lsearch -exact $lines "  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) \{"] \
        [lsearch -exact $lines "  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;"] \
        [lsearch -inline $lines *VDD*]
} -result {1.2 19 24 {  voltage_map (VDD, 1.2);}}

# Variants of the good case, each with one line changed
proc libertyHeaderVariant {name from to} {
    set text [ember::readFile [file join $::here cases liberty_kit_header.lib]]
    if {[string first $from $text] < 0} {
        error "the header case has no '$from'"
    }
    set path [file join [scratch char_liberty_header_$name] header.lib]
    writeText $path [string map [list $from $to] $text]
    return [ember::char::liberty::header $path]
}

test char-liberty-header-3 {units other than ns, pF, V and pW fail} -body {
    lmap {from to} {
        {time_unit : "1ns";} {time_unit : "1ps";}
        {capacitive_load_unit (1,pf);} {capacitive_load_unit (1,ff);}
        {leakage_power_unit : "1pW";} {leakage_power_unit : "1nW";}
        {current_unit : "1uA";} {current_unit : "micro";}
    } {
        catch {libertyHeaderVariant units $from $to} message
        set message
    }
} -result {{the Liberty header of header.lib gives time_unit "1ps", but our tables are written in 1ns} {the Liberty header of header.lib gives capacitive_load_unit (1,ff), but our tables are written in 1,pf} {the Liberty header of header.lib gives leakage_power_unit "1nW", but our tables are written in 1pW} {the Liberty header of header.lib gives current_unit "micro", which is not a unit}}

test char-liberty-header-4 {a garbled line fails and is named, even one that is not copied} -body {
    lmap {from to} {
        {pulling_resistance_unit : "1kohm";} {pulling_resistance_unit "1kohm";}
        {default_max_transition : 2.5;} {default_max_transition = 2.5;}
        {nom_voltage : 1.2;} {nom_voltage : 1.2}
        {capacitive_load_unit (1,pf);} {capacitive_load_unit (1,pf;}
    } {
        catch {libertyHeaderVariant garbled $from $to} message
        set message
    }
} -result {{the Liberty header of header.lib has an unparsed line: pulling_resistance_unit "1kohm"} {the Liberty header of header.lib has an unparsed line: default_max_transition = 2.5} {the Liberty header of header.lib has no output_threshold_pct_fall} {the Liberty header of header.lib has an unparsed line: capacitive_load_unit (1,pf}}

test char-liberty-header-5 {a missing or repeated attribute fails} -body {
    list [catch {libertyHeaderVariant missing "  slew_derate_from_library : 1;\n" ""} message] $message \
        [catch {libertyHeaderVariant twice "  nom_process : 1;\n" "  nom_process : 1;\n  nom_process : 1;\n"} message] $message
} -result {1 {the Liberty header of header.lib has no slew_derate_from_library} 1 {the Liberty header of header.lib gives nom_process 2 times}}

test char-liberty-header-6 {operating conditions unlike the nominal ones, or not defined, fail} -body {
    lmap {from to} {
        {default_operating_conditions : case_typ;} {default_operating_conditions : case_slow;}
        {default_operating_conditions : case_typ;} {default_operating_conditions : case_fast;}
        {    voltage : 1.2;} {    voltage : 1.2006;}
        {    temperature : 25;} {    temperature : warm;}
    } {
        catch {libertyHeaderVariant conditions $from $to} message
        set message
    }
} -result {{operating conditions case_slow in the Liberty header of header.lib give temperature 125, but nom_temperature is 25} {the Liberty header of header.lib names default_operating_conditions case_fast, which it does not define} {operating conditions case_typ in the Liberty header of header.lib give voltage 1.2006, but nom_voltage is 1.2} {operating conditions case_typ in the Liberty header of header.lib give temperature warm, which is not a number}}

test char-liberty-header-7 {a threshold of 100% fails and one of 99% is copied} -body {
    set status [catch {libertyHeaderVariant percent {slew_upper_threshold_pct_rise : 80;} {slew_upper_threshold_pct_rise : 100;}} message]
    set header [libertyHeaderVariant percent {slew_upper_threshold_pct_rise : 80;} {slew_upper_threshold_pct_rise : 99;}]
    list $status $message [lsearch -inline [dict get $header lines] *slew_upper_threshold_pct_rise*]
} -result {1 {the Liberty header of header.lib gives slew_upper_threshold_pct_rise 100, which is not a percentage between 0 and 100} {  slew_upper_threshold_pct_rise : 99;}}

test char-liberty-header-8 {another delay model, a missing file or an unclosed library fails} -body {
    set unclosed [file join [scratch char_liberty_unclosed] header.lib]
    writeText $unclosed "library (open) \{\n  delay_model : table_lookup;\n"
    list [catch {libertyHeaderVariant model {delay_model : table_lookup;} {delay_model : polynomial;}} message] $message \
        [catch {ember::char::liberty::header [file join $here cases no_such_file.lib]} message] [string match "*cannot be read" $message] \
        [catch {ember::char::liberty::header $unclosed} message] $message
} -result {1 {the Liberty header of header.lib gives delay_model polynomial, and we write table_lookup tables} 1 1 1 {the Liberty header of header.lib has a group that is never closed: library (open)}}

# library
test char-liberty-library-1 {a library names its command, corner and method, and holds the header, templates and cell once} -body {
    set text [ember::char::libertyLibrary tt ember_margin_tt [list [libertyCellOf [libertyNand]]] "bin/ember char -cell case_nand2 -corner tt"]
    set lines [split $text \n]
    list [lindex $lines 0] [regexp {Corner tt with fresh devices} $text] \
        [string equal [lindex $lines 3] "library (ember_margin_tt) \{"] \
        [regexp -all {library \(} $text] [regexp -all {nom_voltage :} $text] \
        [regexp -all -inline {(?:lu_table_template|power_lut_template) \(\w+\)} $text] \
        [regexp -all {cell \(case_nand2\)} $text] [string equal [lindex $lines end-1] "\}"] \
        [expr {[string first "voltage_map (VSS, 0);" $text] < [string first "_template (" $text]}]
} -match glob -result {{/\* generated by bin/ember char -cell case_nand2 -corner tt \*/} 1 1 1 1 {{power_lut_template (power_3x4_*)} {lu_table_template (timing_3x4_*)}} 1 1 1}

test char-liberty-library-2 {a template gives the variables and indices of its tables} -body {
    set text [ember::char::libertyLibrary tt ember_margin_tt [list [libertyCellOf [libertyNand]]]]
    set start [string first "  lu_table_template" $text]
    string range $text $start [string first "\}" $text $start]
} -match glob -result {  lu_table_template (timing_3x4_*) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.0005, 0.01, 0.05, 0.1");
  }}

test char-liberty-library-3 {cells on one grid share their templates, and cells on two grids get two of each} -body {
    set other {slews_ns {0.01 0.2 1.0} loads_pf {0.0005 0.01 0.05 0.1}}
    set same [ember::char::libertyLibrary tt ember_margin_tt [list [libertyCellOf [libertyNand]] [libertyCellOf [libertyInverter case_inv]]]]
    set two [ember::char::libertyLibrary tt ember_margin_tt [list [libertyCellOf [libertyNand]] [libertyCellOf [libertyInverter case_inv $other]]]]
    list [regexp -all {_template \(} $same] [regexp -all {_template \(} $two]
} -result {2 4}

test char-liberty-library-4 {no cells, a table with no indices or one template name on two grids fail} -body {
    set cell [libertyCellOf [libertyNand]]
    set template [ember::char::liberty::templateName timing $::libertyGrid]
    set bare [regsub {cell_fall \(\w+\) \{\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);} $cell "cell_fall (elsewhere) \{"]
    set moved [string map [list "index_2 (\"0.0005, 0.01, 0.05, 0.1\")" "index_2 (\"0.0005, 0.02, 0.05, 0.1\")"] [libertyCellOf [libertyInverter case_inv]]]
    list [catch {ember::char::libertyLibrary tt ember_margin_tt {}} message] $message \
        [catch {ember::char::libertyLibrary tt ember_margin_tt [list $bare]} message] [string map [list $template T] $message] \
        [catch {ember::char::libertyLibrary tt ember_margin_tt [list $cell $moved]} message] [string map [list $template T] $message]
} -result {1 {library ember_margin_tt would hold no cell} 1 {table cell_fall of case_nand2 names template elsewhere but gives no index_1 and index_2} 1 {template T has two different grids, in case_nand2 and in case_inv}}

# reading by OpenSTA and Yosys
test char-liberty-read-1 {OpenSTA and Yosys read a written library with no warning or error} -body {
    set path [file join [scratch char_liberty_read] ember_margin_tt.lib]
    writeText $path [ember::char::libertyLibrary tt ember_margin_tt \
        [list [libertyCellOf [libertyNand]] [libertyCellOf [libertyInverter case_inv]]]]
    list [libertyToolProblems sta $path] [libertyToolProblems yosys $path]
} -result {{} {}}

test char-liberty-read-2 {the reading check sees OpenSTA's warning on a missing template and Yosys' error on a cut file} -body {
    set dir [scratch char_liberty_read_faults]
    set text [ember::char::libertyLibrary tt ember_margin_tt [list [libertyCellOf [libertyNand]]]]
    set template [ember::char::liberty::templateName power $::libertyGrid]
    set missing [file join $dir missing.lib]
    writeText $missing [string map [list "power_lut_template ($template)" "power_lut_template (other)"] $text]
    set cut [file join $dir cut.lib]
    writeText $cut [string range $text 0 [expr {[string length $text] / 2}]]
    list [llength [libertyToolProblems sta $missing]] [expr {[llength [libertyToolProblems yosys $cut]] > 0}] \
        [libertyToolProblems sta [file join $dir none.lib]]
} -match glob -result {4 1 {{Error: cannot read file */none.lib.} {sta exited with an error}}}

test char-liberty-read-3 {the committed sample names its command and reads cleanly in OpenSTA and Yosys} -body {
    set path [file join [file dirname $here] liberty ember_margin_tt_sg13g2_inv_4.lib]
    if {![file readable $path]} {
        error "the sample $path is missing"
    }
    list [lindex [split [ember::readFile $path] \n] 0] [libertyToolProblems sta $path] [libertyToolProblems yosys $path]
} -result {{/* generated by bin/ember char -cell sg13g2_inv_4 -corner tt */} {} {}}

# merge
proc libertyPerCell {dir parts} {
    set cell [dict get [lindex $parts 0] name]
    set path [file join $dir $cell.lib]
    writeText $path [ember::char::libertyLibrary tt ember_margin_tt [list [libertyCellOf $parts]] "test"]
    return $path
}

test char-liberty-merge-1 {two per-cell libraries merge with the header and templates once, and OpenSTA reads the result} -body {
    set dir [scratch char_liberty_merge]
    set files [list [libertyPerCell $dir [libertyInverter case_inv]] [libertyPerCell $dir [libertyNand]]]
    set text [ember::char::mergeLibraries tt $files "bin/ember merge"]
    set path [file join $dir merged.lib]
    writeText $path $text
    list [regexp -all {library \(ember_margin_tt\)} $text] [regexp -all {nom_voltage :} $text] \
        [regexp -all {voltage_map \(VDD} $text] [regexp -all {_template \(} $text] \
        [regexp -all -inline {cell \(\w+\)} $text] [libertyToolProblems sta $path]
} -result {1 1 1 2 {{cell (case_inv)} {cell (case_nand2)}} {}}

test char-liberty-merge-2 {a cell in two files fails and names both} -body {
    set dir [scratch char_liberty_merge_twice]
    set first [libertyPerCell $dir [libertyNand]]
    set second [file join $dir copy.lib]
    file copy $first $second
    ember::char::mergeLibraries tt [list $first $second]
} -returnCodes error -match glob -result {cell case_nand2 is in both */case_nand2.lib and */copy.lib}

test char-liberty-merge-3 {two templates of one name with different grids fail, in either order} -body {
    set dir [scratch char_liberty_merge_conflict]
    set good [libertyPerCell $dir [libertyNand]]
    set path [libertyPerCell $dir [libertyInverter case_inv]]
    writeText $path [string map {"0.0005, 0.01, 0.05, 0.1" "0.0005, 0.02, 0.05, 0.1"} [ember::readFile $path]]
    lmap files [list [list $good $path] [list $path $good]] {
        catch {ember::char::mergeLibraries tt $files} message
        regsub -all {\S+/} $message ""
    }
} -match glob -result {{template *_3x4_* differs between case_nand2.lib and case_inv.lib} {template *_3x4_* differs between case_inv.lib and case_nand2.lib}}

test char-liberty-merge-4 {another corner's library, another header, a garbled file, a file with no cell or a missing file fails} -body {
    set dir [scratch char_liberty_merge_faults]
    set good [libertyPerCell $dir [libertyNand]]
    set text [ember::readFile [libertyPerCell $dir [libertyInverter case_inv]]]
    set cases {}
    foreach {name from to} {
        corner "library (ember_margin_tt)" "library (ember_margin_ss)"
        header "nom_temperature : 25;" "nom_temperature : 26;"
        garbled "  cell (case_inv) \{" "  cell (case_inv) \{\{"
        empty "  cell (case_inv) \{" "  group (case_inv) \{"
    } {
        set path [file join $dir $name.lib]
        writeText $path [string map [list $from $to] $text]
        lappend cases $path
    }
    lappend cases [file join $dir none.lib]
    lmap path $cases {
        catch {ember::char::mergeLibraries tt [list $good $path]} message
        regsub -all {/\S+/} $message ""
    }
} -result {{corner.lib holds library ember_margin_ss, not ember_margin_tt} {the header of header.lib is not that of corner tt: it has 'nom_temperature : 26' where 'nom_temperature : 25' is expected} {garbled.lib has a group that is never closed: library (ember_margin_tt)} {empty.lib holds no cell} {per-cell library none.lib cannot be read}}

# commands
test char-liberty-command-1 {merge writes one library, and a failed merge removes the old one and writes none} -body {
    set dir [scratch char_liberty_command_merge]
    set first [libertyPerCell $dir [libertyInverter case_inv]]
    set second [libertyPerCell $dir [libertyNand]]
    set out [file join $dir merged.lib]
    set good [libertyEmber merge -corner tt -out $out $first $second]
    set lines [split [ember::readFile $out] \n]
    set twice [libertyEmber merge -corner tt -out $out $first $first]
    list $good [string match "/\\* generated by bin/ember merge -corner tt -out $out *" [lindex $lines 0]] \
        [regsub -all {/\S+/} $twice ""] [file exists $out] [libertyEmber merge -corner tt -out $out]
} -match glob -result {{0 {2 per-cell libraries of tt merged into */merged.lib}} 1 {1 {ember: merge: no library written to merged.lib: cell case_inv is in both case_inv.lib and case_inv.lib}} 0 {1 {ember: merge: give at least one per-cell library after the options}}}

test char-liberty-command-2 {char on a missing cell names it, removes the old Liberty and writes none} -body {
    set dir [scratch char_liberty_command_missing]
    set old [file join $dir sg13g2_nocell_1.lib]
    writeText $old "old\n"
    list [libertyEmber char -cell sg13g2_nocell_1 -corner tt -out $dir -runs [file join $dir runs]] \
        [glob -nocomplain -tails -directory $dir *]
} -result {{1 {ember: char: no Liberty written for sg13g2_nocell_1 at tt: cell sg13g2_nocell_1 is not in sg13g2_stdcell_typ_1p20V_25C.lib}} {}}

test char-liberty-command-3 {char on an unknown corner or with a folder in the way writes nothing} -body {
    set dir [scratch char_liberty_command_options]
    file mkdir [file join $dir sg13g2_inv_4.lib]
    list [libertyEmber char -cell sg13g2_inv_4 -corner xx -out $dir] \
        [regsub -all {/\S+/} [libertyEmber char -cell sg13g2_inv_4 -corner tt -out $dir] ""] \
        [file isdirectory [file join $dir sg13g2_inv_4.lib]]
} -result {{1 {ember: unknown library corner 'xx': the library corners are tt, ss, ff, tt_eol, ss_eol, ff_eol}} {1 {ember: char: cannot write sg13g2_inv_4.lib, which is a folder}} 1}

test char-liberty-command-4 {a garbled line in the kit's Liberty header stops char before any run} -setup {
    set saved $::env(PDK_ROOT)
    set text [ember::readFile [file join $saved ihp-sg13g2 $libertyKitLib]]
    set garbled [string map {{pulling_resistance_unit : "1kohm";} {pulling_resistance_unit "1kohm";}} $text]
    set ::env(PDK_ROOT) [libertyFakeKit char_liberty_kit_header [list $libertyKitLib $garbled]]
} -body {
    set dir [scratch char_liberty_command_header]
    writeText [file join $dir sg13g2_inv_4.lib] "old\n"
    set runs [file join $dir runs]
    list [libertyEmber char -cell sg13g2_inv_4 -corner tt -out $dir -runs $runs] \
        [glob -nocomplain -tails -directory $dir *]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{1 {ember: char: no Liberty written for sg13g2_inv_4 at tt: the Liberty header of sg13g2_stdcell_typ_1p20V_25C.lib has an unparsed line: pulling_resistance_unit "1kohm"}} {}}

test char-liberty-command-5 {a failed transient writes no Liberty and names the run} -setup {
    set saved $::env(PDK_ROOT)
    set models libs.tech/ngspice/models/cornerMOSlv.lib
    set text [ember::readFile [file join $saved ihp-sg13g2 $models]]
    set broken [regsub -line {^\.LIB mos_tt\s*$} $text ".LIB mos_tt\n.include no_such_models.lib"]
    set ::env(PDK_ROOT) [libertyFakeKit char_liberty_kit_models [list $models $broken]]
} -body {
    set dir [scratch char_liberty_command_transient]
    writeText [file join $dir sg13g2_inv_4.lib] "old\n"
    lassign [libertyEmber char -cell sg13g2_inv_4 -corner tt -out $dir -runs [file join $dir runs]] status message
    list $status [lindex [split $message \n] 0] [glob -nocomplain -tails -directory $dir *.lib]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {1 {ember: char: no Liberty written for sg13g2_inv_4 at tt: *arc A to Y*} {}}
