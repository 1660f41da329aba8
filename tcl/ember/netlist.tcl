# Subcircuit reading and gate-source templates

namespace eval ::ember::netlist {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# logical lines, includes read in place
proc ::ember::netlist::lines {path {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set result {}
    foreach raw [split [::ember::readFile $path] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "continuation line with nothing to continue in $path"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.inc(lude)?\s+"?([^"]+)"?$} $line -> - file]} {
            if {[file pathtype $file] ne "absolute"} {
                set file [file join [file dirname $path] $file]
            }
            lappend result {*}[lines $file [expr {$depth + 1}]]
            continue
        }
        lappend result $line
    }
    return $result
}

# Every element must be an X instance of a MOS model, because a gate
# source could not be placed on anything else. A periphery cell's
# parameters carry the cell's name, because every kit cell names its
# devices xp0, xn0 and so on, and a deck of two cells would otherwise
# give both one value.
proc ::ember::netlist::parse {path cell {kind bitcell}} {
    if {$kind ni {bitcell periphery}} {
        error "cell kind $kind is neither bitcell nor periphery"
    }
    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                        # spaced parameter (w = 1u, w =1u), whose name was taken for a port
                        if {[string index $word 0] eq "="} {
                            set ports [lrange $ports 0 end-1]
                        }
                        break
                    }
                    lappend ports [string tolower $word]
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$keyword eq ".subckt"} {
            error "subcircuit $cell in $path has no .ends before the .subckt card of [lindex $words 1]"
        }
        if {[string index $keyword 0] ne "x"} {
            error "subcircuit $cell has an element that is not a MOS instance: $line"
        }
        lassign [instanceWords [lrange $words 1 end] "instance [lindex $words 0] of $cell"] nodes params
        set nodes [lmap node $nodes {string tolower $node}]
        if {[llength $nodes] != 5} {
            error "instance [lindex $words 0] of $cell does not have drain, gate, source, bulk and a model"
        }
        lassign $nodes drain gate source bulk model
        set name [string tolower [lindex $words 0]]

        # A kit cell is built of the kit's MOS devices only, so an instance of
        # another cell cannot pass for a transistor by its name.
        if {$kind eq "periphery" && ![regexp -nocase {^sg13_(lv|hv)_[np]mos$} $model]} {
            error "instance [lindex $words 0] of $cell in $path is an instance of $model, which is not one of the kit's MOS devices"
        }
        set parameter dvt_[regsub -all {[^a-z0-9_]} $name _]
        if {$kind eq "periphery"} {
            set parameter dvt_[regsub -all {[^a-z0-9_]} [string tolower $cell]_$name _]
        }
        lappend devices [dict create name $name \
            drain $drain gate $gate source $source bulk $bulk \
            model $model params $params polarity [polarity $model] parameter $parameter]
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }
    if {![llength $ports]} {
        error "subcircuit $cell in $path has no ports"
    }
    if {![llength $devices]} {
        error "subcircuit $cell in $path has no devices"
    }
    return [dict create name [string tolower $cell] kind $kind ports $ports devices $devices]
}

proc ::ember::netlist::polarity {model} {
    set model [string tolower $model]
    set isNmos [string match *nmos* $model]
    set isPmos [string match *pmos* $model]
    if {$isNmos == $isPmos} {
        error "model $model is neither an NMOS nor a PMOS"
    }
    return [expr {$isNmos ? "n" : "p"}]
}

proc ::ember::netlist::parameter {device} {
    if {[dict exists $device parameter]} {
        return [dict get $device parameter]
    }
    return dvt_[regsub -all {[^a-z0-9_]} [dict get $device name] _]
}

proc ::ember::netlist::parameters {cell} {
    set names {}
    foreach device [dict get $cell devices] {
        lappend names [parameter $device]
    }
    return $names
}

# Each kept device sees its gate through a source of value dvt_<instance>,
# poled so that dvt > 0 raises the threshold magnitude of either polarity.
# -gates maps a device to the net that its gate source starts from.
proc ::ember::netlist::gateSubcircuit {cell args} {
    set options [dict merge [dict create -name [dict get $cell name]_dvt \
        -ports [dict get $cell ports] -keep {} -gates {}] $args]
    set keep [dict get $options -keep]
    set gates [dict get $options -gates]
    set lines [list ".subckt [dict get $options -name] [join [dict get $options -ports]]"]
    set kept 0
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {[llength $keep] && $name ni $keep} {
            continue
        }
        incr kept
        set gate [dict get $device gate]
        if {[dict exists $gates $name]} {
            set gate [dict get $gates $name]
        }
        set inner g_$name
        set value "{[parameter $device]}"
        if {[dict get $device polarity] eq "n"} {
            lappend lines "v$name $gate $inner dc $value"
        } else {
            lappend lines "v$name $inner $gate dc $value"
        }
        lappend lines [join [list $name [dict get $device drain] $inner \
            [dict get $device source] [dict get $device bulk] \
            [dict get $device model] {*}[dict get $device params]]]
    }
    if {$kept != ([llength $keep] ? [llength $keep] : [llength [dict get $cell devices]])} {
        error "template [dict get $options -name] keeps devices that $cell lacks"
    }
    lappend lines ".ends [dict get $options -name]"
    return [join $lines \n]\n
}

# A shift set maps instances to volts. An instance that the cell lacks is
# refused, because its shift would silently not be applied.
proc ::ember::netlist::shiftParams {cell shifts} {
    if {[llength $shifts] % 2} {
        error "shift set is not a list of instance and value pairs: $shifts"
    }
    set names [lmap device [dict get $cell devices] {dict get $device name}]
    dict for {name value} $shifts {
        if {$name ni $names} {
            error "shift $name names no device of [dict get $cell name]: its devices are [join $names {, }]"
        }
        if {![::ember::isNumber $value]} {
            error "shift $name is not a number: $value"
        }
    }
    set lines {}
    foreach device [dict get $cell devices] {
        set value 0
        if {[dict exists $shifts [dict get $device name]]} {
            set value [dict get $shifts [dict get $device name]]
        }
        lappend lines ".param [parameter $device]=[format %.12g $value]"
    }
    return [join $lines \n]\n
}

# devices with a channel terminal on the net
proc ::ember::netlist::onNet {cell net} {
    set names {}
    foreach device [dict get $cell devices] {
        if {[dict get $device drain] eq $net || [dict get $device source] eq $net} {
            lappend names [dict get $device name]
        }
    }
    return $names
}

# SPICE number with an optional scale suffix, in SI units
proc ::ember::netlist::number {text} {
    variable suffixes
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        set scale 1.0
        if {$suffix ne ""} {
            set scale [dict get $suffixes [string tolower $suffix]]
        }
        return [expr {$mantissa * $scale}]
    }
    error "$text is not a SPICE number"
}

proc ::ember::netlist::geometry {device} {
    set values {}
    foreach param [dict get $device params] {
        lassign [split [string tolower $param] =] key value
        dict set values $key $value
    }
    set result {}
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "device [dict get $device name] has no $key="
        }
        if {[catch {number [dict get $values $key]} size]} {
            error "device [dict get $device name] has $key=[dict get $values $key], which is not a SPICE number"
        }
        if {$size <= 0} {
            error "device [dict get $device name] has $key=[dict get $values $key], which is not positive"
        }
        lappend result $size
    }
    return $result
}

# Nodes and name=value parameters of an instance. A spaced parameter
# (w = 1u, w= 1u, w =1u) is joined, because its name would otherwise be
# counted as a node.
proc ::ember::netlist::instanceWords {words where} {
    set nodes {}
    set params {}
    set open 0
    foreach word $words {
        if {$open} {
            if {[string first = $word] >= 0} {
                error "$where has a parameter without a value: [lindex $params end]"
            }
            lset params end [lindex $params end]$word
        } elseif {[string index $word 0] eq "="} {
            if {![llength $nodes]} {
                error "$where has a parameter without a name: $word"
            }
            lappend params [lindex $nodes end]$word
            set nodes [lrange $nodes 0 end-1]
        } elseif {[string first = $word] >= 0} {
            lappend params $word
        } else {
            lappend nodes $word
        }
        set open [expr {[llength $params] && [string index [lindex $params end] end] eq "="}]
    }
    if {$open} {
        error "$where has a parameter without a value: [lindex $params end]"
    }
    return [list $nodes $params]
}
