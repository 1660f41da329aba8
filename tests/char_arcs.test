# Arcs, input states and the slowest state

# states and when
test char-arcs-states-1 {input vectors count up with the first input as the high bit} -body {
    ember::char::states {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test char-arcs-states-2 {three inputs give eight vectors in the same order} -body {
    lmap state [ember::char::states {A B C}] {join [dict values $state] ""}
} -result {000 001 010 011 100 101 110 111}

test char-arcs-states-3 {no inputs give one empty state} -body {
    ember::char::states {}
} -result {{}}

test char-arcs-states-4 {an input named twice fails} -body {
    ember::char::states {A B A}
} -returnCodes error -result {inputs A, B, A name a pin twice}

test char-arcs-when-1 {when text keeps the input order} -body {
    lmap state [ember::char::states {A B}] {ember::char::whenText $state}
} -result {!A&!B !A&B A&!B A&B}

test char-arcs-when-2 {one input} -body {
    list [ember::char::whenText {A 0}] [ember::char::whenText {TE_B 1}]
} -result {!A TE_B}

test char-arcs-when-3 {a value other than 0 or 1 fails} -body {
    ember::char::whenText {A 1 B x}
} -returnCodes error -result {pin B has value 'x' in state 'A 1 B x', which is neither 0 nor 1}

test char-arcs-when-4 {an empty or odd state fails} -body {
    list [catch {ember::char::whenText {}} first] $first [catch {ember::char::whenText {A 1 B}} second] $second
} -result {1 {state '' is not a list of pin and value pairs} 1 {state 'A 1 B' is not a list of pin and value pairs}}

# arcs of the kit cells
proc kitArcs {cell} {
    return [ember::char::arcs [ember::char::cellInfo tt $cell]]
}

test char-arcs-kit-1 {inv_4 has one negative arc with an empty side} -body {
    kitArcs sg13g2_inv_4
} -result {{pin A output Y sense negative_unate states {{side {} sense negative_unate}}}}

test char-arcs-kit-2 {buf_8 has one positive arc} -body {
    kitArcs sg13g2_buf_8
} -result {{pin A output X sense positive_unate states {{side {} sense positive_unate}}}}

test char-arcs-kit-3 {nand2_1 arcs hold the other input at 1} -body {
    kitArcs sg13g2_nand2_1
} -result {{pin A output Y sense negative_unate states {{side {B 1} sense negative_unate}}} {pin B output Y sense negative_unate states {{side {A 1} sense negative_unate}}}}

test char-arcs-kit-4 {nand3_1 has three arcs with both side inputs at 1} -body {
    kitArcs sg13g2_nand3_1
} -result {{pin A output Y sense negative_unate states {{side {B 1 C 1} sense negative_unate}}} {pin B output Y sense negative_unate states {{side {A 1 C 1} sense negative_unate}}} {pin C output Y sense negative_unate states {{side {A 1 B 1} sense negative_unate}}}}

test char-arcs-kit-5 {the select of mux2_1 is non_unate with two states} -body {
    set arcs [kitArcs sg13g2_mux2_1]
    lsearch -inline -index 1 $arcs S
} -result {pin S output X sense non_unate states {{side {A0 0 A1 1} sense positive_unate} {side {A0 1 A1 0} sense negative_unate}}}

test char-arcs-kit-6 {the data inputs of mux2_1 are positive in both states of the other data input} -body {
    lmap arc [lrange [kitArcs sg13g2_mux2_1] 0 1] {list [dict get $arc pin] [dict get $arc sense] [lmap state [dict get $arc states] {dict get $state side}]}
} -result {{A0 positive_unate {{A1 0 S 0} {A1 1 S 0}}} {A1 positive_unate {{A0 0 S 1} {A0 1 S 1}}}}

test char-arcs-kit-7 {a three-state output is refused} -body {
    kitArcs sg13g2_ebufn_2
} -returnCodes error -result {output Z of sg13g2_ebufn_2 is three-state (three_state TE_B), which cannot be characterised yet}

# made-up cells
test char-arcs-made-1 {an input that never toggles the output gives no arc} -body {
    ember::char::arcs {name made_buf inputs {A B} outputs X functions {X A}}
} -result {{pin A output X sense positive_unate states {{side {B 0} sense positive_unate} {side {B 1} sense positive_unate}}}}

test char-arcs-made-2 {both XOR arcs are non_unate} -body {
    lmap arc [ember::char::arcs {name made_xor inputs {A B} outputs X functions {X A^B}}] {
        list [dict get $arc pin] [dict get $arc sense] [lmap state [dict get $arc states] {dict get $state sense}]
    }
} -result {{A non_unate {positive_unate negative_unate}} {B non_unate {positive_unate negative_unate}}}

test char-arcs-made-3 {every output gets its own arcs} -body {
    lmap arc [ember::char::arcs {name made_pair inputs {A B} outputs {X Y} functions {X A*B Y !B}}] {
        list [dict get $arc pin] [dict get $arc output] [dict get $arc sense] [llength [dict get $arc states]]
    }
} -result {{A X positive_unate 1} {B X positive_unate 1} {B Y negative_unate 2}}

test char-arcs-made-4 {a constant output has no arcs} -body {
    ember::char::arcs {name made_tie inputs A outputs X functions {X 1}}
} -result {}

test char-arcs-made-5 {an output without a function fails} -body {
    ember::char::arcs {name made_bad inputs A outputs {X Y} functions {X A}}
} -returnCodes error -result {output Y of made_bad has no function}

test char-arcs-made-6 {a description without inputs fails} -body {
    ember::char::arcs {name made_bad outputs X functions {X A}}
} -returnCodes error -result {cell description has no inputs}

test char-arcs-made-7 {a function of a pin that is no input fails} -body {
    ember::char::arcs {name made_bad inputs A outputs X functions {X A*C}}
} -returnCodes error -result {function 'A*C' uses pin C, which is given no value}

# slowest state
test char-arcs-slowest-1 {the larger entry wins whichever state holds it} -body {
    ember::char::slowest {{{1.0 2.0} {3.0 4.0}} {{1.5 1.0} {3.0 5.0}}}
} -result {table {{1.5 2.0} {3.0 5.0}} state {{1 0} {0 1}}}

test char-arcs-slowest-2 {the same tables in the other order} -body {
    ember::char::slowest {{{1.5 1.0} {3.0 5.0}} {{1.0 2.0} {3.0 4.0}}}
} -result {table {{1.5 2.0} {3.0 5.0}} state {{0 1} {0 0}}}

test char-arcs-slowest-3 {a tie goes to the earlier state} -body {
    ember::char::slowest {{{0.2 0.3}} {{0.2 0.31}} {{0.2 0.31}}}
} -result {table {{0.2 0.31}} state {{0 1}}}

test char-arcs-slowest-4 {one state gives its own table} -body {
    ember::char::slowest {{{0.2 0.3} {0.4 0.5}}}
} -result {table {{0.2 0.3} {0.4 0.5}} state {{0 0} {0 0}}}

test char-arcs-slowest-5 {an entry just above another by 1e-12 ns still wins} -body {
    lindex [dict get [ember::char::slowest {{{0.1}} {{0.100000000001}}}] state] 0 0
} -result 1

test char-arcs-slowest-6 {tables of different shapes fail} -body {
    ember::char::slowest {{{1 2} {3 4}} {{1 2} {3}}}
} -returnCodes error -result {the table of state 1 is 2 rows of 1, 2, but state 0 has 2 rows of 2}

test char-arcs-slowest-7 {a missing entry or a word fails} -body {
    ember::char::slowest {{{1 2} {3 4}} {{1 2} {3 nan}}}
} -returnCodes error -result {state 1 row 1 column 1 is 'nan', which is not a number}

test char-arcs-slowest-8 {no tables or an empty table fail} -body {
    list [catch {ember::char::slowest {}} first] $first [catch {ember::char::slowest {{}}} second] $second
} -result {1 {no state tables are given} 1 {the table of state 0 has no rows}}
