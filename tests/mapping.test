# Mapping a small design with a Liberty and timing it

set mappingSmall [file join $here cases mapping_small.lib]

# the small case library with one piece of text replaced, which must occur once
proc mappingChanged {name old new} {
    set text [ember::readFile $::mappingSmall]
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "the small case library does not hold '$old' exactly once"
    }
    set text [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
    return [writeText [file join [scratch mapping_$name] $name.lib] $text]
}

test mapping-1 {the predecoder maps onto the small library's cells only and times with both paths} -body {
    set dir [scratch mapping_small]
    set mapped [ember::mapping::map [file join $dir map] $mappingSmall]
    set timed [ember::mapping::timeDesign [file join $dir time] $mappingSmall [dict get $mapped netlist]]
    list [lsort [dict keys [dict get $mapped cells]]] \
        [expr {[dict get $timed latest] >= [dict get $timed earliest] && [dict get $timed earliest] > 0}]
} -result {{small_inv small_nand2 small_nand3} 1}

# latest path, address[0] to ready, by hand from the small tables: the
# inverter rises in 0.0579 ns (slew 0.1 ns in, 9 fF on three pins, 0.0905 ns
# out), the nand2 falls in 0.0362 ns (3 fF, 0.0503 ns out) and the last
# nand2 rises in 0.0467 ns into the 5 fF port load
test mapping-2 {the latest arrival is the sum of the three stages that OpenSTA interpolates} -body {
    set dir [scratch mapping_sum]
    set mapped [ember::mapping::map [file join $dir map] $mappingSmall]
    set timed [ember::mapping::timeDesign [file join $dir time] $mappingSmall [dict get $mapped netlist]]
    format %.4f [dict get $timed latest]
} -result 0.1408

test mapping-3 {a missing Liberty and one cut short fail} -body {
    set dir [scratch mapping_garbled]
    set text [string trimright [ember::readFile $mappingSmall]]
    set cut [writeText [file join $dir cut.lib] [string range $text 0 end-1]]
    list [catch {ember::mapping::map [file join $dir a] [file join $dir none.lib]} message] $message \
        [catch {ember::mapping::map [file join $dir b] $cut} message] [string match "mapping: yosys failed on *cut.lib*" $message]
} -match glob -result {1 {mapping: Liberty */none.lib cannot be read} 1 1}

test mapping-4 {an OpenSTA warning on the library fails the timing} -body {
    set bogus [mappingChanged bogus "related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n        cell_rise (grid2x2) \{ values (\"0.01, 0.5\"" \
        "related_pin : \"Q\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n        cell_rise (grid2x2) \{ values (\"0.01, 0.5\""]
    set dir [scratch mapping_warning]
    set mapped [ember::mapping::map [file join $dir map] $bogus]
    catch {ember::mapping::timeDesign [file join $dir time] $bogus [dict get $mapped netlist]} message
    string match "timing: OpenSTA reported on *: Warning 1294: * port Q not found.*" $message
} -result 1

test mapping-5 {warning and error lines of either tool are found, other lines are not} -body {
    ember::mapping::problems "Warning: ABC: merged\nWarning 1294: port Q\nERROR: no\nError: x\n0 warnings\nno errors found\nwarnings of the run: 0"
} -result {{Warning: ABC: merged} {Warning 1294: port Q} {ERROR: no} {Error: x}}

test mapping-7 {the word warning or error in the middle of a line is found, in any case} -body {
    ember::mapping::problems [join {
        {ABC: Warning: Cell small_inv has no function.}
        {Liberty: warning at line 12}
        {read_liberty: syntax error near 'values'}
        {ABC: Error: The current network is empty.}
        {stage 3 [ERROR] out of memory}
    } \n]
} -result {{ABC: Warning: Cell small_inv has no function.} {Liberty: warning at line 12} {read_liberty: syntax error near 'values'} {ABC: Error: The current network is empty.} {stage 3 [ERROR] out of memory}}

# The word must stand alone: a plural or a longer name (a signal called
# error_flag, a summary of 0 warnings) is not a report of one.
test mapping-8 {the words inside longer words are not found} -body {
    ember::mapping::problems "nowarnings\nerrors: 0\nwire error_flag;\nprewarning_latch\nterror"
} -result {}

test mapping-9 {the ABC line of scorr passes exactly as ABC prints it, and any other ABC warning fails} -body {
    set scorr {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    list [ember::mapping::problems "ABC: + scorr \n$scorr\nABC: + dc2 "] \
        [ember::mapping::problems "   $scorr   "] \
        [ember::mapping::problems [join [list \
            {ABC: Warning: The network is combinational.} \
            {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). Latches: 2} \
            {Warning: The network is combinational (run "fraig" or "fraig_sweep").} \
            {ABC: Error: The network is combinational (run "fraig" or "fraig_sweep").} \
            {ABC: warning: the network is combinational (run "fraig" or "fraig_sweep").} \
            {ABC: Warning: The network is sequential (run "fraig" or "fraig_sweep").}] \n]]
} -result {{} {} {{ABC: Warning: The network is combinational.} {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). Latches: 2} {Warning: The network is combinational (run "fraig" or "fraig_sweep").} {ABC: Error: The network is combinational (run "fraig" or "fraig_sweep").} {ABC: warning: the network is combinational (run "fraig" or "fraig_sweep").} {ABC: Warning: The network is sequential (run "fraig" or "fraig_sweep").}}}

test mapping-10 {every exception is a pattern with a reason} -body {
    set exceptions $ember::mapping::exceptions
    list [expr {[llength $exceptions] % 2}] \
        [lmap {pattern reason} $exceptions {expr {[string match {^*$} $pattern] && [string length $reason] > 20}}]
} -result {0 1}

test mapping-11 {a mapping of the small library passes with the scorr line in the Yosys log} -body {
    set dir [scratch mapping_log]
    set mapped [ember::mapping::map $dir $mappingSmall]
    set log [ember::readFile [file join $dir map.log]]
    list [regexp -line -all {^ABC: Warning: The network is combinational} $log] [dict exists $mapped netlist]
} -result {1 1}

test mapping-6 {a netlist with no cell instance fails} -body {
    set path [writeText [file join [scratch mapping_empty] netlist.v] "module top(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"]
    list [catch {ember::mapping::cells $path} message] [string match "mapping: * holds no cell instance" $message]
} -result {1 1}
