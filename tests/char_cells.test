# Cell descriptions and Liberty functions

proc smallCell {cell {liberty char_small.lib}} {
    return [ember::char::readCell [file join $::here cases $liberty] \
        [file join $::here cases char_small.sp] $cell]
}

# kit cells
test char-cells-kit-1 {nand2_1 is read whole from the kit} -body {
    ember::char::cellInfo tt sg13g2_nand2_1
} -result {name sg13g2_nand2_1 area 7.2576 inputs {A B} outputs Y functions {Y !(A*B)} max_capacitance {Y 0.3} ports {Y A B VDD VSS} three_state {}}

test char-cells-kit-2 {inv_4, buf_8 and nand3_1 have their pins, limits and port order} -body {
    lmap cell {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand3_1} {
        set info [ember::char::cellInfo tt $cell]
        dict remove $info name area three_state
    }
} -result {{inputs A outputs Y functions {Y !(A)} max_capacitance {Y 1.2} ports {Y A VDD VSS}} {inputs A outputs X functions {X A} max_capacitance {X 2.4} ports {X A VDD VSS}} {inputs {A B C} outputs Y functions {Y !(A*B*C)} max_capacitance {Y 0.3} ports {Y A B C VDD VSS}}}

test char-cells-kit-3 {ebufn_2 keeps its three-state enable} -body {
    dict get [ember::char::cellInfo tt sg13g2_ebufn_2] three_state
} -result {Z TE_B}

test char-cells-kit-4 {the kit Liberty is read once for many cells} -body {
    ember::char::cellInfo tt sg13g2_inv_4
    set before $ember::char::libraryReads
    foreach cell {sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1 sg13g2_mux2_1} {
        ember::char::cellInfo tt $cell
    }
    expr {$ember::char::libraryReads - $before}
} -result 0

test char-cells-kit-5 {a cell that the kit lacks fails} -body {
    ember::char::cellInfo tt sg13g2_nand9_1
} -returnCodes error -result {cell sg13g2_nand9_1 is not in sg13g2_stdcell_typ_1p20V_25C.lib}

test char-cells-kit-6 {a sequential cell is refused with the line of its ff group} -body {
    ember::char::cellInfo tt sg13g2_dfrbp_1
} -returnCodes error -match glob -result {cell sg13g2_dfrbp_1 in sg13g2_stdcell_typ_1p20V_25C.lib line * is sequential (a ff group at line *)*}

test char-cells-kit-7 {an unknown corner fails} -body {
    ember::char::cellInfo nokit sg13g2_inv_4
} -returnCodes error -match glob -result {unknown library corner 'nokit'*}

# small cases
test char-cells-small-1 {comments, braces in quotes, continued values and a two-pin group} -body {
    smallCell small_nand2
} -result {name small_nand2 area 7.2576 inputs {A B} outputs Y functions {Y {!(A B)}} max_capacitance {Y 0.3} ports {Y A B VDD VSS} three_state {}}

test char-cells-small-2 {a quoted cell name and a three-state output} -body {
    set info [smallCell small_tristate]
    list [dict get $info functions] [dict get $info three_state] [dict get $info area]
} -result {{Z A} {Z !EN} 18.144}

test char-cells-small-3 {a cell missing from the SPICE file fails} -body {
    smallCell no_subcircuit char_faults.lib
} -returnCodes error -result {cell no_subcircuit has no subcircuit in char_small.sp}

test char-cells-small-4 {a missing Liberty file fails} -body {
    smallCell small_nand2 char_no_such.lib
} -returnCodes error -match glob -result {Liberty file *char_no_such.lib cannot be read}

test char-cells-small-5 {a missing SPICE file fails} -body {
    ember::char::readCell [file join $here cases char_small.lib] [file join $here cases char_no_such.sp] small_nand2
} -returnCodes error -match glob -result {SPICE file *char_no_such.sp cannot be read}

# port lists of spaced parameters
test char-cells-ports-1 {w = 1u, w= 1u, w =1u, params: and a continued card all end the port list} -body {
    lmap cell {cellx cell_tight cell_loose cell_params cell_params_upper cell_continued} {
        lindex [ember::char::subcircuit [file join $here cases spaced_params.sp] $cell] 0
    }
} -result {{A Y} {A Y} {A Y} {A Y} {A Y} {A Y}}

test char-cells-ports-2 {a card with a parameter straight after the cell name has no ports and fails} -body {
    ember::char::subcircuit [file join $here cases spaced_params.sp] cell_nameless
} -returnCodes error -result {the subcircuit of cell cell_nameless in spaced_params.sp line 29 has no ports}

# faults
test char-cells-fault-1 {a pin without direction fails with its cell and line} -body {
    smallCell no_direction char_faults.lib
} -returnCodes error -result {pin B of cell no_direction in char_faults.lib line 12 has no direction}

test char-cells-fault-2 {an output without function fails with its cell and line} -body {
    smallCell no_function char_faults.lib
} -returnCodes error -result {output Y of cell no_function in char_faults.lib line 18 has no function}

test char-cells-fault-3 {a garbled function fails with its cell and line} -body {
    smallCell garbled_function char_faults.lib
} -returnCodes error -result {output Y of cell garbled_function in char_faults.lib line 28: function '!(A*B' ends inside a parenthesis}

test char-cells-fault-4 {a function of a pin that is no input fails} -body {
    smallCell foreign_pin char_faults.lib
} -returnCodes error -result {output Y of cell foreign_pin in char_faults.lib line 42 uses C in '!(A*C)', which is not an input of the cell}

test char-cells-fault-5 {a Liberty pin that the subcircuit lacks fails} -body {
    smallCell not_a_port char_faults.lib
} -returnCodes error -result {pin Y of cell not_a_port in char_faults.lib line 56 is not a port of the subcircuit in char_small.sp line 27 (ports Z A VDD VSS)}

test char-cells-fault-6 {a cell with an unclosed brace fails at the next cell} -body {
    smallCell second_cell char_unclosed.lib
} -returnCodes error -result {cell first_cell in char_unclosed.lib line 2 is not closed: cell second_cell opens inside it at line 12}

test char-cells-fault-7 {an unclosed group in the last cell fails at the end of the file, naming that cell} -body {
    smallCell first_cell char_unclosed_end.lib
} -returnCodes error -result {group library (char_unclosed_end) in char_unclosed_end.lib line 1 is not closed at the end of the file (the last cell is last_cell at line 13)}

test char-cells-fault-8 {an unclosed quote fails with its line} -body {
    smallCell first_cell char_open_quote.lib
} -returnCodes error -result {char_open_quote.lib line 6: a quoted string is not closed on its line}

test char-cells-fault-9 {a file cut short inside a cell fails naming that cell} -body {
    smallCell first_cell char_truncated.lib
} -returnCodes error -result {cell cut_cell in char_truncated.lib line 13 is not closed at the end of the file}

test char-cells-fault-10 {an extra closing brace fails with its line and the last cell} -body {
    smallCell first_cell char_extra_brace.lib
} -returnCodes error -result {char_extra_brace.lib line 14: a closing brace has no group to close (the last cell is first_cell at line 2)}

# evaluator
proc truthTable {function pins} {
    lmap state [ember::char::states $pins] {ember::char::evaluate $function $state}
}

test char-cells-evaluate-1 {! and ' invert} -body {
    list [truthTable !A A] [truthTable A' A] [truthTable !!A A] [truthTable (A)'' A] [truthTable !A' A]
} -result {{1 0} {1 0} {0 1} {0 1} {0 1}}

test char-cells-evaluate-2 {*, & and a space are AND} -body {
    list [truthTable A*B {A B}] [truthTable A&B {A B}] [truthTable {A B} {A B}] [truthTable {A  !B} {A B}]
} -result {{0 0 0 1} {0 0 0 1} {0 0 0 1} {0 0 1 0}}

test char-cells-evaluate-3 {+ and | are OR, ^ is XOR} -body {
    list [truthTable A+B {A B}] [truthTable A|B {A B}] [truthTable A^B {A B}]
} -result {{0 1 1 1} {0 1 1 1} {0 1 1 0}}

test char-cells-evaluate-4 {constants} -body {
    list [truthTable 0 A] [truthTable 1 A] [truthTable A*1 A] [truthTable A+0 A] [truthTable !0 A]
} -result {{0 0} {1 1} {0 1} {0 1} {1 1}}

test char-cells-evaluate-5 {AND binds before OR, and parentheses override} -body {
    list [truthTable A+B*C {A B C}] [truthTable (A+B)*C {A B C}]
} -result {{0 0 0 1 1 1 1 1} {0 0 0 1 0 1 0 1}}

test char-cells-evaluate-6 {XOR binds before AND and OR} -body {
    list [truthTable A*B^C {A B C}] [truthTable A+B^C {A B C}] [truthTable A^B*C {A B C}]
} -result {{0 0 0 0 0 1 1 0} {0 1 1 0 1 1 1 1} {0 0 0 1 0 1 0 0}}

test char-cells-evaluate-7 {the kit functions of mux2_1 and a21oi_1} -body {
    list [truthTable {(!S*A0)+(S*A1)} {A0 A1 S}] [truthTable {!((A1*A2)+B1)} {A1 A2 B1}]
} -result {{0 0 0 1 1 0 1 1} {1 0 1 0 1 0 0 0}}

test char-cells-evaluate-8 {pins that the function does not use may have values} -body {
    ember::char::evaluate !(A*B) {A 1 B 1 C 0}
} -result 0

test char-cells-evaluate-9 {a pin without a value fails} -body {
    ember::char::evaluate !(A*B*C) {A 1 B 1}
} -returnCodes error -result {function '!(A*B*C)' uses pin C, which is given no value}

test char-cells-evaluate-10 {a value other than 0 or 1 fails} -body {
    ember::char::evaluate A*B {A 1 B 2}
} -returnCodes error -result {pin B has value '2', which is neither 0 nor 1}

test char-cells-evaluate-11 {garbled functions fail} -body {
    lmap function {{} A* (A A) A**B A+ ! A%B 2 10 1A A=B {A+'B}} {
        catch {ember::char::evaluate $function {A 1 B 0}} message
        set message
    }
} -result {{function '' is empty} {function 'A*' ends where an operand is expected} {function '(A' ends inside a parenthesis} {function 'A)' cannot be read at ')'} {function 'A**B' cannot be read at '*'} {function 'A+' ends where an operand is expected} {function '!' ends where an operand is expected} {function 'A%B' cannot be read at '%'} {function '2' cannot be read at '2'} {function '10' cannot be read at '10'} {function '1A' cannot be read at '1A'} {function 'A=B' cannot be read at '='} {function 'A+'B' cannot be read at '''}}

test char-cells-evaluate-12 {a value list of odd length fails} -body {
    ember::char::evaluate A {A}
} -returnCodes error -match glob -result {pin values are not a list*}

test char-cells-pins-1 {pins of a function in order of first use} -body {
    ember::char::functionPins {(!S*A0)+(S*A1)}
} -result {S A0 A1}
