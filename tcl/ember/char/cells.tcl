# Kit cells for characterisation: pins from the Liberty, ports from the SPICE

namespace eval ::ember::char {
    # path -> index of one Liberty file, and how often a file was read
    variable libraries {}
    variable libraryReads 0

    # path -> .subckt cards of one SPICE file
    variable netlists {}

    # function text -> parsed expression
    variable functions {}

    # quoted strings (a backslash continues one over a newline), comments,
    # line continuations, words and single characters
    variable tokenPattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t]*\r?\n|[^\s(){}:;,"\\/]+|\S}
}

proc ::ember::char::spiceLibrary {} {
    set path [file join [::ember::kit::root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {
        error "the kit has no standard-cell SPICE file at $path"
    }
    return $path
}

proc ::ember::char::cellInfo {corner cell} {
    return [readCell [::ember::kit::libertyFile [::ember::kit::modelCorner $corner]] [spiceLibrary] $cell]
}

# The cell as the characteriser simulates it: the kit's subcircuit with a
# source on every gate, at zero on a fresh corner and at the corner's shift
# set at end of life, so fresh and aged tables come from one deck. -fresh
# keeps the devices it lists at zero, and -variant names such a template.
proc ::ember::char::cellNetlist {dir cell corner args} {
    set options [dict merge {-variant "" -fresh {}} $args]
    set setName [dict get [::ember::kit::libraryCorner $corner] set]
    set subcircuit [::ember::netlist::parse [spiceLibrary] $cell periphery]
    set shifts [::ember::shifts::forSet $subcircuit $setName]
    foreach device [dict get $options -fresh] {
        dict set shifts $device 0.0
    }
    set name [dict get $subcircuit name]_dvt
    set text "* $cell at $corner with the shift set $setName"
    if {[dict get $options -variant] ne ""} {
        # A variant's parameters take names of their own, so that it can
        # share a deck with the template of the same cell.
        set name [dict get $subcircuit name]_[dict get $options -variant]
        set renamed {}
        foreach device [dict get $subcircuit devices] {
            lappend renamed [dict replace $device parameter dvt_${name}_[dict get $device name]]
        }
        dict set subcircuit devices $renamed
        append text ", [join [dict get $options -fresh] {, }] at zero shift"
    }
    append text \n [::ember::netlist::gateSubcircuit $subcircuit -name $name]
    append text [::ember::netlist::shiftParams $subcircuit $shifts]
    file mkdir $dir
    set path [file normalize [::ember::writeFile [file join $dir cell.sp] $text]]
    return [dict create netlist $path subckt $name shifts $shifts]
}

# One cell of a Liberty file and its subcircuit in a SPICE file
proc ::ember::char::readCell {liberty spice cell} {
    set library [libraryIndex $liberty]
    set file [file tail $liberty]
    if {![dict exists $library cells $cell]} {
        error "cell $cell is not in $file"
    }
    lassign [dict get $library cells $cell] line open close
    set where "cell $cell in $file line $line"
    set body [statements $library [expr {$open + 1}] [expr {$close - 1}] $where]

    # sequential and bus cells
    foreach statement $body {
        if {[dict get $statement kind] ne "group"} {
            continue
        }
        set group [dict get $statement name]
        if {$group in {ff latch ff_bank latch_bank statetable}} {
            error "$where is sequential (a $group group at line [dict get $statement line]), and only combinational cells can be characterised"
        }
        if {$group in {bus bundle}} {
            error "$where has a $group group at line [dict get $statement line], and only single pins are read"
        }
    }

    set area [attribute $body area]
    if {$area eq ""} {
        error "$where has no area"
    }
    if {![::ember::isNumber $area] || $area <= 0} {
        error "$where has area '$area', which is not a positive number"
    }

    # pins in file order
    set inputs {}
    set outputs {}
    set pinLines {}
    set functions {}
    set maxCapacitance {}
    set threeState {}
    foreach statement $body {
        if {[dict get $statement kind] ne "group" || [dict get $statement name] ne "pin"} {
            continue
        }
        set line [dict get $statement line]
        set pinBody [dict get $statement children]
        foreach pin [dict get $statement args] {
            set pinWhere "pin $pin of cell $cell in $file line $line"
            if {$pin eq ""} {
                error "a pin of cell $cell in $file line $line has no name"
            }
            if {[dict exists $pinLines $pin]} {
                error "$pinWhere is given twice (first at line [dict get $pinLines $pin])"
            }
            dict set pinLines $pin $line
            set direction [attribute $pinBody direction]
            switch -- $direction {
                "" {
                    error "$pinWhere has no direction"
                }
                input {
                    lappend inputs $pin
                }
                output {
                    lappend outputs $pin
                    set function [attribute $pinBody function]
                    if {$function eq ""} {
                        error "output $pin of cell $cell in $file line $line has no function"
                    }
                    dict set functions $pin $function
                    set limit [attribute $pinBody max_capacitance]
                    if {$limit eq ""} {
                        error "output $pin of cell $cell in $file line $line has no max_capacitance"
                    }
                    if {![::ember::isNumber $limit] || $limit <= 0} {
                        error "output $pin of cell $cell in $file line $line has max_capacitance '$limit', which is not a positive number"
                    }
                    dict set maxCapacitance $pin $limit
                    set enable [attribute $pinBody three_state]
                    if {$enable ne ""} {
                        dict set threeState $pin $enable
                    }
                }
                default {
                    error "$pinWhere has direction $direction, and only input and output pins are read"
                }
            }
        }
    }
    if {![llength $outputs]} {
        error "$where has no output pin"
    }

    # functions and enables name inputs only
    foreach pin $outputs {
        set line [dict get $pinLines $pin]
        set texts [list [dict get $functions $pin]]
        if {[dict exists $threeState $pin]} {
            lappend texts [dict get $threeState $pin]
        }
        foreach text $texts {
            if {[catch {functionPins $text} used]} {
                error "output $pin of cell $cell in $file line $line: $used"
            }
            foreach name $used {
                if {$name ni $inputs} {
                    error "output $pin of cell $cell in $file line $line uses $name in '$text', which is not an input of the cell"
                }
            }
        }
    }

    # every pin must be a port of the subcircuit
    lassign [subcircuit $spice $cell] ports subcktLine
    set lower [lmap port $ports {string tolower $port}]
    foreach pin [concat $outputs $inputs] {
        if {[string tolower $pin] ni $lower} {
            error "pin $pin of cell $cell in $file line [dict get $pinLines $pin] is not a port of the subcircuit in [file tail $spice] line $subcktLine (ports [join $ports])"
        }
    }

    return [dict create name $cell area $area inputs $inputs outputs $outputs \
        functions $functions max_capacitance $maxCapacitance ports $ports \
        three_state $threeState]
}

# Value of a simple attribute among statements, or empty
proc ::ember::char::attribute {body name} {
    foreach statement $body {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            return [dict get $statement value]
        }
    }
    return ""
}

proc ::ember::char::tokenText {library index} {
    return [string range [dict get $library text] {*}[lindex [dict get $library tokens] $index]]
}

proc ::ember::char::lineOf {library offset} {
    return [expr {[lsearch -sorted -integer -bisect [dict get $library newlines] $offset] + 2}]
}

proc ::ember::char::tokenLine {library index} {
    return [lineOf $library [lindex [dict get $library tokens] $index 0]]
}

# The kit's Liberty runs to tens of thousands of lines, so each file is
# tokenised once per process and only the start and end of every cell group
# are kept. A changed file (time or size) is read again.
proc ::ember::char::libraryIndex {path} {
    variable libraries
    variable libraryReads
    variable tokenPattern
    if {![file readable $path]} {
        error "Liberty file $path cannot be read"
    }
    set key [file normalize $path]
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $libraries $key] && [dict get $libraries $key stamp] eq $stamp} {
        return [dict get $libraries $key]
    }
    incr libraryReads
    set file [file tail $path]
    set text [::ember::readFile $path]
    set newlines [lmap pair [regexp -all -indices -inline \n $text] {lindex $pair 0}]
    set library [dict create text $text newlines $newlines tokens {}]

    # comments and continuations drop out here
    set tokens {}
    foreach pair [regexp -all -indices -inline $tokenPattern $text] {
        lassign $pair first last
        set head [string range $text $first [expr {$first + 1}]]
        if {$head eq "/*"} {
            if {$last == $first} {
                error "$file line [lineOf $library $first]: a comment is not closed"
            }
            continue
        }
        if {[string index $head 0] eq "\\" && $last > $first} {
            continue
        }
        if {$first == $last && [string index $text $first] eq "\""} {
            error "$file line [lineOf $library $first]: a quoted string is not closed on its line"
        }
        lappend tokens $pair
    }
    dict set library tokens $tokens

    # brace matching, with the cell groups of the library
    set cells {}
    set stack {}
    set start 0
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $tokens $index] first last
        if {$first != $last} {
            continue
        }
        switch -- [string index $text $first] {
            "\{" {
                lassign [groupHead $library $start [expr {$index - 1}]] name argument line
                if {$name eq ""} {
                    error "$file line [lineOf $library $first]: a group opens without a name ( ... ) head"
                }
                if {$name eq "cell"} {
                    if {[llength $stack] == 0} {
                        error "cell $argument in $file line $line is outside a library group[lastCell $cells]"
                    }
                    if {[llength $stack] > 1} {
                        set outer [lindex $stack 1]
                        if {[lindex $outer 0] eq "cell"} {
                            error "cell [lindex $outer 1] in $file line [lindex $outer 2] is not closed: cell $argument opens inside it at line $line"
                        }
                        error "cell $argument in $file line $line opens inside the group [lindex $outer 0] of line [lindex $outer 2]"
                    }
                    if {[dict exists $cells $argument]} {
                        error "cell $argument in $file line $line is given twice (first at line [lindex [dict get $cells $argument] 0])"
                    }
                }
                lappend stack [list $name $argument $line $index]
                set start [expr {$index + 1}]
            }
            "\}" {
                if {![llength $stack]} {
                    error "$file line [lineOf $library $first]: a closing brace has no group to close[lastCell $cells]"
                }
                lassign [lindex $stack end] name argument line open
                set stack [lrange $stack 0 end-1]
                if {$name eq "cell" && [llength $stack] == 1} {
                    dict set cells $argument [list $line $open $index]
                }
                set start [expr {$index + 1}]
            }
            ";" {
                set start [expr {$index + 1}]
            }
        }
    }
    if {[llength $stack]} {
        set open [lindex $stack end]
        foreach group $stack {
            if {[lindex $group 0] eq "cell"} {
                set open $group
            }
        }
        lassign $open name argument line
        if {$name eq "cell"} {
            error "cell $argument in $file line $line is not closed at the end of the file"
        }

        # A brace missing inside the last cell is taken up by the library's own.
        error "group $name ($argument) in $file line $line is not closed at the end of the file[lastCell $cells]"
    }

    dict set library cells $cells
    dict set library stamp $stamp
    dict set library file $file
    dict set libraries $key $library
    return $library
}

# the cell read last, for errors that brace counting cannot pin on one cell
proc ::ember::char::lastCell {cells} {
    if {![dict size $cells]} {
        return ""
    }
    set cell [lindex [dict keys $cells] end]
    return " (the last cell is $cell at line [lindex [dict get $cells $cell] 0])"
}

# name, first argument and line of a group head `name ( arguments )`, or
# an empty name when the tokens do not form one
proc ::ember::char::groupHead {library first last} {
    if {$last - $first < 2} {
        return {}
    }
    set name [tokenText $library $first]
    if {[tokenText $library [expr {$first + 1}]] ne "(" || [tokenText $library $last] ne ")"
            || ![regexp {^[A-Za-z_]\w*$} $name]} {
        return {}
    }
    set argument ""
    if {$last - $first > 2} {
        set argument [lindex [arguments $library [expr {$first + 2}] [expr {$last - 1}]] 0]
    }
    return [list $name $argument [tokenLine $library $first]]
}

# comma-separated arguments, each without its quotes
proc ::ember::char::arguments {library first last} {
    set result {}
    set from $first
    for {set index $first} {$index <= $last + 1} {incr index} {
        if {$index > $last || [tokenText $library $index] eq ","} {
            if {$index > $from} {
                lappend result [unquote [span $library $from [expr {$index - 1}]]]
            } else {
                lappend result ""
            }
            set from [expr {$index + 1}]
        }
    }
    if {[llength $result] == 1 && [lindex $result 0] eq ""} {
        return {}
    }
    return $result
}

# text of the source from one token to another
proc ::ember::char::span {library first last} {
    set tokens [dict get $library tokens]
    return [string range [dict get $library text] [lindex $tokens $first 0] [lindex $tokens $last 1]]
}

proc ::ember::char::unquote {text} {
    set text [string trim $text]
    if {[string length $text] >= 2 && [string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        set text [string range $text 1 end-1]
    }
    return [string trim [regsub -all {\\[ \t]*\r?\n} $text ""]]
}

# Statements between two tokens, each a dict of kind (simple, complex or
# group), name, line and value, args or children
proc ::ember::char::statements {library first last where} {
    set result {}
    set index $first
    while {$index <= $last} {
        set name [tokenText $library $index]
        set line [tokenLine $library $index]
        if {![regexp {^[A-Za-z_][\w.]*$} $name] || $index + 1 > $last} {
            error "$where: line $line cannot be read at '$name'"
        }
        set next [tokenText $library [expr {$index + 1}]]

        # name : value ;
        if {$next eq ":"} {
            set end [expr {$index + 2}]
            while {$end <= $last && [tokenText $library $end] ni {; \{ \}}} {
                incr end
            }
            if {$end > $last || [tokenText $library $end] ne ";" || $end == $index + 2} {
                error "$where: attribute $name at line $line has no value ending in ;"
            }
            lappend result [dict create kind simple name $name line $line \
                value [unquote [span $library [expr {$index + 2}] [expr {$end - 1}]]]]
            set index [expr {$end + 1}]
            continue
        }

        if {$next ne "("} {
            error "$where: line $line cannot be read at '$name $next'"
        }
        set close [expr {$index + 2}]
        while {$close <= $last && [tokenText $library $close] ni {) ; \{ \}}} {
            incr close
        }
        if {$close > $last || [tokenText $library $close] ne ")"} {
            error "$where: $name at line $line has no closing parenthesis"
        }
        set args [arguments $library [expr {$index + 2}] [expr {$close - 1}]]
        set after [expr {$close + 1}]
        set follow [expr {$after <= $last ? [tokenText $library $after] : ""}]

        # name ( args ) ;
        if {$follow eq ";"} {
            lappend result [dict create kind complex name $name line $line args $args]
            set index [expr {$after + 1}]
            continue
        }
        if {$follow ne "\{"} {
            error "$where: $name at line $line is followed by neither ; nor \{"
        }

        # name ( args ) { ... }
        set depth 1
        set end $after
        while {$depth > 0} {
            incr end
            if {$end > $last} {
                error "$where: group $name at line $line is not closed"
            }
            switch -- [tokenText $library $end] {
                "\{" {incr depth}
                "\}" {incr depth -1}
            }
        }
        lappend result [dict create kind group name $name line $line args $args \
            children [statements $library [expr {$after + 1}] [expr {$end - 1}] $where]]
        set index [expr {$end + 1}]
    }
    return $result
}

# Port order of a subcircuit and the line of its .subckt card
proc ::ember::char::subcircuit {path cell} {
    variable netlists
    if {![file readable $path]} {
        error "SPICE file $path cannot be read"
    }
    set key [file normalize $path]
    set stamp [list [file mtime $path] [file size $path]]
    if {![dict exists $netlists $key] || [dict get $netlists $key stamp] ne $stamp} {
        set cards {}
        set number 0
        set card ""
        foreach raw [split [::ember::readFile $path] \n] {
            incr number
            set line [string trim $raw]
            if {[string index $line 0] eq "+" && $card ne ""} {
                lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
                continue
            }
            set card ""
            if {[regexp -nocase {^\.subckt\s} $line]} {
                set card $line
                lappend cards [list $number $line]
            }
        }
        dict set netlists $key [dict create stamp $stamp cards $cards]
    }

    set found {}
    foreach entry [dict get $netlists $key cards] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [regsub {\s[$;].*$} $line ""]]
        if {[string equal -nocase [lindex $words 1] $cell]} {
            if {[llength $found]} {
                error "cell $cell has two subcircuits in [file tail $path], at lines [lindex $found 1] and $number"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    # spaced parameter (w = 1u, w =1u), whose name was taken for a port
                    if {[string index $word 0] eq "="} {
                        set ports [lrange $ports 0 end-1]
                    }
                    break
                }
                lappend ports $word
            }
            set found [list $ports $number]
        }
    }
    if {![llength $found]} {
        error "cell $cell has no subcircuit in [file tail $path]"
    }
    if {![llength [lindex $found 0]]} {
        error "the subcircuit of cell $cell in [file tail $path] line [lindex $found 1] has no ports"
    }
    return $found
}

# Liberty boolean functions. Inversion binds first, then XOR, then AND,
# then OR, as in the Liberty Reference Manual (function attribute), so
# A*B^C reads as A*(B^C). A space between two operands is an AND.
proc ::ember::char::parseFunction {function} {
    variable functions
    if {[dict exists $functions $function]} {
        return [dict get $functions $function]
    }
    set tokens [regexp -all -inline {[A-Za-z0-9_\[\]]+|\S} $function]
    if {![llength $tokens]} {
        error "function '$function' is empty"
    }
    set position 0
    set tree [parseOr $function $tokens position]
    if {$position < [llength $tokens]} {
        error "function '$function' cannot be read at '[lindex $tokens $position]'"
    }
    dict set functions $function $tree
    return $tree
}

proc ::ember::char::parseOr {function tokens positionName} {
    upvar 1 $positionName position
    set tree [parseAnd $function $tokens position]
    while {[lindex $tokens $position] in {+ |}} {
        incr position
        set tree [list or $tree [parseAnd $function $tokens position]]
    }
    return $tree
}

proc ::ember::char::parseAnd {function tokens positionName} {
    upvar 1 $positionName position
    set tree [parseXor $function $tokens position]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {* &}} {
            incr position
        } elseif {$token eq "" || ($token ni {! (} && ![regexp {^[A-Za-z0-9_]} $token])} {
            break
        }
        set tree [list and $tree [parseXor $function $tokens position]]
    }
    return $tree
}

proc ::ember::char::parseXor {function tokens positionName} {
    upvar 1 $positionName position
    set tree [parseUnary $function $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [parseUnary $function $tokens position]]
    }
    return $tree
}

proc ::ember::char::parseUnary {function tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [parseUnary $function $tokens position]]
    }
    if {$token eq "("} {
        incr position
        set tree [parseOr $function $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            if {$position >= [llength $tokens]} {
                error "function '$function' ends inside a parenthesis"
            }
            error "function '$function' cannot be read at '[lindex $tokens $position]'"
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $token]} {
        incr position
        set tree [list pin $token]
    } elseif {$token eq ""} {
        error "function '$function' ends where an operand is expected"
    } else {
        error "function '$function' cannot be read at '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

# pins that a function uses, in order of first use
proc ::ember::char::functionPins {function} {
    set pins {}
    set pending [list [parseFunction $function]]
    while {[llength $pending]} {
        set pending [lassign $pending node]
        switch -- [lindex $node 0] {
            pin {
                if {[lindex $node 1] ni $pins} {
                    lappend pins [lindex $node 1]
                }
            }
            constant {}
            default {
                set pending [concat [lrange $node 1 end] $pending]
            }
        }
    }
    return $pins
}

# A function on a dict of pin -> 0 or 1. Every pin that the function uses
# must have a value, whatever the others.
proc ::ember::char::evaluate {function values} {
    if {[llength $values] % 2} {
        error "pin values are not a list of pin and value pairs: $values"
    }
    foreach pin [functionPins $function] {
        if {![dict exists $values $pin]} {
            error "function '$function' uses pin $pin, which is given no value"
        }
        if {[dict get $values $pin] ni {0 1}} {
            error "pin $pin has value '[dict get $values $pin]', which is neither 0 nor 1"
        }
    }
    return [evaluateTree [parseFunction $function] $values]
}

proc ::ember::char::evaluateTree {tree values} {
    lassign $tree operator left right
    switch -- $operator {
        pin {return [dict get $values $left]}
        constant {return $left}
        not {return [expr {1 - [evaluateTree $left $values]}]}
        and {return [expr {[evaluateTree $left $values] & [evaluateTree $right $values]}]}
        or {return [expr {[evaluateTree $left $values] | [evaluateTree $right $values]}]}
        xor {return [expr {[evaluateTree $left $values] ^ [evaluateTree $right $values]}]}
    }
}
