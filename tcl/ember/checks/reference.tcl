# Independent end-of-life reference

# We read the table and write the aged netlist here without the ageing code
# or netlist.tcl, so that a wrong polarity, sign or unit in the product path
# shows up as a difference between the two decks. Only the measurement is
# shared, and check takes the product side from its caller as a command.
# signoff simulates the periphery netlists written here on the end-of-life
# corners.
namespace eval ::ember::reference {
    variable storageNets {q qb}
    variable wordLineNets {wl wwl rwl}
    variable nominalDuty 50
    variable agedPoint 1e8

    # aged corner -> fresh corner
    variable agedCorners {tt_eol tt ss_eol ss ff_eol ff}
}

# The 50% row in volts
proc ::ember::reference::nominalRow {path} {
    variable nominalDuty
    if {![file isfile $path] || ![file readable $path]} {
        error "reference: duty table $path cannot be read"
    }
    set header {}
    set row {}
    set rowLine 0
    set number 0
    foreach line [split [::ember::readFile $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {![llength $header]} {
            set header $fields
            foreach column {duty_percent nmos_shift_mv pmos_shift_mv} {
                if {$column ni $header} {
                    error "reference: duty table $path has no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "reference: line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        foreach column $header value $fields {
            if {![::ember::isNumber $value]} {
                error "reference: line $number of $path has $column '$value', which is not a number"
            }
            set field($column) $value
        }
        if {$field(duty_percent) == $nominalDuty} {
            if {[llength $row]} {
                error "reference: duty table $path has the $nominalDuty% row twice, in lines $rowLine and $number"
            }
            set rowLine $number
            set row [list n [expr {$field(nmos_shift_mv) / 1000.0}] p [expr {$field(pmos_shift_mv) / 1000.0}]]
        }
    }
    if {![llength $row]} {
        error "reference: duty table $path has no $nominalDuty% row"
    }
    return $row
}

proc ::ember::reference::kitCellFile {} {
    set path [file join [::ember::kit::root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $path] || ![file readable $path]} {
        error "reference: the kit has no standard-cell SPICE file at $path"
    }
    return $path
}

# A periphery cell is one read from the kit's standard-cell file. Without a
# kit no path can be that file, so the cell is taken as a bit cell and an
# unknown gate net still stops it.
proc ::ember::reference::isKitCell {path} {
    if {[catch {kitCellFile} kitPath]} {
        return 0
    }
    return [expr {[file normalize $path] eq [file normalize $kitPath]}]
}

# Lines of a subcircuit from .subckt to .ends, each {number text}
proc ::ember::reference::subcircuitLines {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        error "reference: netlist $path cannot be read"
    }
    set wanted [string tolower $name]
    set lines {}
    set inside 0
    set number 0
    foreach line [split [::ember::readFile $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $wanted} {
                set inside 1
                lappend lines [list $number $line]
            }
            continue
        }
        if {$keyword eq ".subckt"} {
            error "reference: subcircuit $name has no .ends before line $number"
        }
        lappend lines [list $number $line]
        if {$keyword eq ".ends"} {
            return $lines
        }
    }
    if {$inside} {
        error "reference: subcircuit $name has no .ends before the end of $path"
    }
    error "reference: $path has no subcircuit $name"
}

# Words of a card in lower case. Spaced parameters (w = 1u, w= 1u, w =1u)
# are closed up first, so that a parameter name is never taken for a port
# or a net.
proc ::ember::reference::words {line} {
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $line] =]]
}

# Transistors of a subcircuit
proc ::ember::reference::cell {path name} {
    set joined {}
    foreach entry [subcircuitLines $path $name] {
        set line [string trim [lindex $entry 1]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set ports {}
    foreach word [lrange [words [lindex $joined 0]] 2 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend ports $word
    }
    if {![llength $ports]} {
        error "reference: subcircuit $name has no ports"
    }

    set devices {}
    foreach line [lrange $joined 1 end-1] {
        set words [words $line]
        if {[string index [lindex $words 0] 0] ne "x"} {
            error "reference: $name has an element that is not a transistor: $line"
        }
        set nodes [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        if {[llength $nodes] != 5} {
            error "reference: [lindex $words 0] of $name does not have four nets and a model"
        }
        set parameters [lsearch -all -inline -glob [lrange $words 1 end] *=*]
        foreach parameter $parameters {
            if {![regexp {^[^=]+=[^=]+$} $parameter]} {
                error "reference: $name has a garbled parameter $parameter: $line"
            }
        }
        if {[string first = [lindex $words 0]] >= 0} {
            error "reference: $name has an element without a name: $line"
        }
        lassign $nodes drain gate source bulk model
        lappend devices [dict create name [lindex $words 0] drain $drain gate $gate \
            source $source bulk $bulk model $model parameters $parameters]
    }
    return [list $ports $devices]
}

proc ::ember::reference::polarity {model device} {
    set isNmos [string match *nmos* $model]
    set isPmos [string match *pmos* $model]
    if {$isNmos == $isPmos} {
        error "reference: the model $model of $device is neither an nmos nor a pmos"
    }
    return [expr {$isNmos ? "n" : "p"}]
}

# Nominal-profile shifts by device. Every transistor of a kit cell sits at
# 50:50. A bit cell takes its duty from the gate net, and a net of neither
# kind stops it, because a misspelt storage node must not age silently.
proc ::ember::reference::shifts {netlist name table} {
    variable storageNets
    variable wordLineNets
    set row [nominalRow $table]
    lassign [cell $netlist $name] ports devices
    set periphery [isKitCell $netlist]
    set shifts {}
    foreach device $devices {
        set instance [dict get $device name]
        set gate [dict get $device gate]
        set kind [polarity [dict get $device model] $instance]
        if {$periphery || $gate in $storageNets} {
            dict set shifts $instance [dict get $row $kind]
        } elseif {$gate in $wordLineNets} {
            dict set shifts $instance 0.0
        } else {
            error "reference: the gate of $instance in $name is on $gate, neither a storage node nor a word line"
        }
    }
    return $shifts
}

# The cell goes into every wrapper name, because ngspice keeps the first of
# two subcircuits of one name and a deck may hold several cells.
proc ::ember::reference::wrapperName {name device} {
    set kind [polarity [dict get $device model] [dict get $device name]]
    return ref_[string tolower $name]_[dict get $device name]_[dict get {n nmos p pmos} $kind]
}

# Each transistor is wrapped in a subcircuit that holds its gate source,
# because the product bench measures a cell of transistor instances only.
proc ::ember::reference::agedNetlist {netlist name table} {
    variable agedPoint
    set shifts [shifts $netlist $name $table]
    lassign [cell $netlist $name] ports devices
    if {[isKitCell $netlist]} {
        set duty "every transistor at the 50:50 row"
    } else {
        set duty "storage-node gates at the 50:50 row, word-line gates unshifted"
    }
    set lines [list \
        "* $name at end of life: the duty-cycle table's end-of-life shifts, $duty," \
        "* applied at the aged point $agedPoint s" \
        "* table $table" \
        "* cell from $netlist"]

    # wrappers
    foreach device $devices {
        set instance [dict get $device name]
        set wrapper [wrapperName $name $device]
        set shift [format %.12g [dict get $shifts $instance]]
        lappend lines ".subckt $wrapper d g s b"
        if {[polarity [dict get $device model] $instance] eq "n"} {
            lappend lines "vshift g gi dc $shift"
        } else {
            lappend lines "vshift gi g dc $shift"
        }
        lappend lines [join [list xdevice d gi s b [dict get $device model] {*}[dict get $device parameters]]]
        lappend lines ".ends $wrapper"
    }

    # the cell
    lappend lines ".subckt $name [join $ports]"
    foreach device $devices {
        lappend lines [join [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] [wrapperName $name $device]]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Netlist of a kit cell at one corner for signoff: the kit's own text on a
# fresh corner, the aged reference on an end-of-life corner
proc ::ember::reference::netlistCommand {arguments} {
    variable agedCorners
    set option [::ember::parseOptions netlist $arguments {
        {cell 1 ""} {corner 1 ""} {out 0 ""} {table 0 data/duty_table.tsv}
    }]
    set name [dict get $option cell]
    set corner [dict get $option corner]
    set corners [concat [dict values $agedCorners] [dict keys $agedCorners]]
    if {$corner ni $corners} {
        error "netlist: unknown corner '$corner': the corners are [join $corners {, }]"
    }
    set out [dict get $option out]
    if {$out eq ""} {
        set out [file join build netlist $corner $name.sp]
    }

    set source [kitCellFile]
    set text "* generated by bin/ember netlist -cell $name -corner $corner\n"
    if {[dict exists $agedCorners $corner]} {
        append text [agedNetlist $source $name [dict get $option table]]
    } else {
        append text "* the kit's subcircuit from $source\n"
        foreach entry [subcircuitLines $source $name] {
            append text [lindex $entry 1]\n
        }
    }

    file mkdir [file dirname $out]
    ::ember::writeFile $out $text
    puts "$name $corner: $out"
    return $out
}

# Differences in mV, largest first
proc ::ember::reference::compare {product reference} {
    foreach {side rows} [list product $product reference $reference] {
        set seen {}
        foreach row $rows {
            lassign $row metric method value
            if {[dict exists $seen "$metric $method"]} {
                error "reference: the $side has $metric by $method twice"
            }
            dict set seen "$metric $method" 1
            if {![::ember::isNumber $value]} {
                error "reference: $metric by $method is not a number: $value"
            }
        }
        set figures($side) $seen
    }
    foreach {side other} {product reference reference product} {
        foreach key [dict keys $figures($side)] {
            if {![dict exists $figures($other) $key]} {
                error "reference: the $other has no figure [join $key { by }]"
            }
        }
    }
    if {![llength $product]} {
        error "reference: there are no figures to compare"
    }
    set differences {}
    foreach row $product {
        lassign $row metric method value
        set other [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $reference $metric] $method] 2]

        # Rounded to the nanovolt, because figures one step apart would
        # otherwise land a hair either side of a limit of the same size.
        lappend differences [list $metric $method $value $other \
            [expr {round(abs($value - $other) * 1e9) / 1e6}]]
    }
    return [lsort -real -decreasing -index 4 $differences]
}

# Cell figures at one supply
proc ::ember::reference::cellFigures {rows vdd} {
    set figures {}
    foreach row $rows {
        lassign $row rowVdd metric method value
        if {$rowVdd == $vdd && $metric in {read_snm hold_snm wtp}} {
            lappend figures [list $metric $method $value]
        }
    }
    return $figures
}

# Product deck against reference deck
proc ::ember::reference::check {dir name netlist table corner product} {
    file mkdir $dir
    set header [::ember::writeFile [file join $dir header.sp] [::ember::kit::spiceHeader $corner]]
    set vdd [::ember::kit::nominalSupply $corner]
    set agedPath [::ember::writeFile [file join $dir reference.sp] [agedNetlist $netlist $name $table]]
    set referenceCell [::ember::bitcell::describe $name $agedPath]
    set referenceRun [::ember::bitcell::runSample [file join $dir reference] $referenceCell $corner \
        $header [list $vdd] reference {}]
    set productRows [{*}$product [file join $dir product] $header $vdd]
    return [compare [cellFigures $productRows $vdd] [cellFigures [dict get $referenceRun rows] $vdd]]
}

# Failures and largest difference
proc ::ember::reference::judge {differences limit} {
    set failures {}
    set worst ""
    foreach difference $differences {
        lassign $difference metric method product reference mv
        if {$worst eq "" || $mv > [lindex $worst 4]} {
            set worst $difference
        }
        if {$mv > $limit} {
            lappend failures $difference
        }
    }
    if {$worst eq ""} {
        error "reference: there are no differences to judge"
    }
    return [list $failures $worst]
}

# One printed difference
proc ::ember::reference::line {difference} {
    lassign $difference figure method product reference mv
    return [format "%s by %s: product %.2f mV, reference %.2f mV, difference %.3f mV" \
        $figure $method [expr {$product * 1000}] [expr {$reference * 1000}] $mv]
}

# Pass line or failure
proc ::ember::reference::verdict {differences limit} {
    lassign [judge $differences $limit] failures worst
    if {[llength $failures]} {
        error "reference check failed, over [format %g $limit] mV: [join [lmap failure $failures {
            format "%s by %s differs by %.3f mV" [lindex $failure 0] [lindex $failure 1] [lindex $failure 4]
        }] {; }]"
    }
    lassign $worst figure method product reference mv
    return [format "reference check passed: largest difference %.3f mV (%s by %s), limit %g mV" \
        $mv $figure $method $limit]
}
