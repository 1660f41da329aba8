# Ageing by PSP delvto, checked against the gate-source decks

namespace eval ::ember::delvto {
    # sets compared, each with its sample: the table set and occupancy
    # sample 1 at the aged point
    variable sets {table {} occupancy 1}

    # Sign of the delvto that acts like a positive gate source, by polarity,
    # as measured in tests/delvto.test. On the NMOS the two agree to six
    # digits. On the PMOS a delvto of 68.57 mV raises the threshold about
    # 0.3 mV more than the gate source does. The kit's PMOS card sets DNSUB,
    # which PSP evaluates from the terminal gate voltage, a likely cause
    # that was not isolated.
    variable signs {n 1 p 1}

    # PSP instance inside each kit subcircuit
    variable instances {
        sg13_lv_nmos nsg13_lv_nmos
        sg13_lv_pmos nsg13_lv_pmos
    }

    # figures of the comparison
    variable metrics {read_snm wtp}
    variable methods {square noise}
}

proc ::ember::delvto::value {polarity shift} {
    variable signs
    if {![dict exists $signs $polarity]} {
        error "polarity $polarity has no delvto sign: the polarities are [join [dict keys $signs] {, }]"
    }
    if {![::ember::isNumber $shift]} {
        error "shift $shift is not a number"
    }
    return [expr {[dict get $signs $polarity] * $shift}]
}

# Vector name of the delvto of one device, as ngspice flattens it
proc ::ember::delvto::path {instance device model} {
    variable instances
    set model [string tolower $model]
    if {![dict exists $instances $model]} {
        error "model $model has no known PSP instance, so delvto cannot be set on $instance.$device"
    }
    return "@n.$instance.$device.[dict get $instances $model]\[delvto\]"
}

# The alter lines of one bench block. Every device of the block gets its
# line, a zero shift included, so that the lines can be counted per reset.
proc ::ember::delvto::alterLines {cell shifts block} {
    # refuses unknown devices and values
    ::ember::netlist::shiftParams $cell $shifts
    set blocks [::ember::bitcell::benchDevices $cell]
    if {![dict exists $blocks $block]} {
        error "bench block $block does not exist: the blocks are [join [dict keys $blocks] {, }]"
    }
    set devices {}
    foreach device [dict get $cell devices] {
        dict set devices [dict get $device name] $device
    }
    set lines {}
    foreach pair [dict get $blocks $block] {
        lassign $pair instance name
        set device [dict get $devices $name]
        set shift 0
        if {[dict exists $shifts $name]} {
            set shift [dict get $shifts $name]
        }
        set delvto [value [dict get $device polarity] $shift]
        lappend lines "alter [path $instance $name [dict get $device model]]=[format %.12g $delvto]"
    }
    return $lines
}

# Figures of both decks side by side, as rows {vdd metric method gate
# delvto difference}, with the difference in mV. A figure that is missing,
# doubled or not a number on either side stops the comparison.
proc ::ember::delvto::compare {gateRows delvtoRows} {
    variable metrics
    variable methods
    foreach side {gate delvto} rows [list $gateRows $delvtoRows] {
        set figures($side) {}
        foreach row $rows {
            if {[llength $row] != 4} {
                error "second simulation failed: $side row '$row' is not {vdd metric method value}"
            }
            lassign $row vdd metric method value
            if {$metric ni $metrics || $method ni $methods} {
                continue
            }
            if {![::ember::isNumber $vdd] || ![::ember::isNumber $value]} {
                error "second simulation failed: $side $metric by $method at $vdd V is not a number: $value"
            }
            set key [list [format %.6g $vdd] $metric $method]
            if {[dict exists $figures($side) $key]} {
                error "second simulation failed: $side $metric by $method at $vdd V is given twice"
            }
            dict set figures($side) $key $value
        }
    }
    set supplies [lsort -unique -real [lmap key [concat [dict keys $figures(gate)] \
        [dict keys $figures(delvto)]] {lindex $key 0}]]
    if {![llength $supplies]} {
        error "second simulation failed: neither deck gave a read SNM or WTP figure"
    }

    set result {}
    set missing {}
    foreach vdd $supplies {
        foreach metric $metrics {
            foreach method $methods {
                set key [list $vdd $metric $method]
                foreach side {gate delvto} {
                    if {![dict exists $figures($side) $key]} {
                        lappend missing "$side $metric by $method at $vdd V"
                    }
                }
                if {[dict exists $figures(gate) $key] && [dict exists $figures(delvto) $key]} {
                    set gate [dict get $figures(gate) $key]
                    set delvto [dict get $figures(delvto) $key]
                    # Round to the nanovolt, far below the six digits that the
                    # decks echo, so that two figures one fine step apart do not
                    # come out a hair over a limit of the same size.
                    lappend result [list $vdd $metric $method $gate $delvto \
                        [expr {round(abs($delvto - $gate) * 1e9) / 1e6}]]
                }
            }
        }
    }
    if {[llength $missing]} {
        error "second simulation failed: no figure for [join $missing {, }]"
    }
    return $result
}

# The pass line of a comparison, or an error naming every figure over the limit
proc ::ember::delvto::verdict {comparison limit} {
    if {![llength $comparison]} {
        error "second simulation failed: there are no figures to compare"
    }
    set largest 0.0
    set over {}
    foreach row $comparison {
        lassign $row vdd metric method gate delvto difference
        if {$difference > $limit} {
            lappend over "$metric by $method at $vdd V differs by [format %.3f $difference] mV"
        }
        set largest [expr {max($largest, $difference)}]
    }
    if {[llength $over]} {
        error "second simulation failed, over [format %g $limit] mV: [join $over {; }]"
    }
    return [format "second simulation passed: largest difference %.3f mV, limit %g mV" $largest $limit]
}

# The 6T at tt and the nominal supply, aged by one shift set, once through
# the gate sources and once through delvto with every gate source at zero
proc ::ember::delvto::run {dir setName {sample ""}} {
    set corner tt
    set cell [::ember::bitcell::describe sram6t]
    set shifts [::ember::shifts::forSet $cell $setName $sample]
    set supplies [list [::ember::kit::nominalSupply $corner]]
    file mkdir $dir
    set header [::ember::writeFile [file join $dir header.sp] [::ember::kit::spiceHeader $corner]]

    set gate [::ember::bitcell::runSample [file join $dir gate] $cell $corner $header \
        $supplies $setName $shifts]
    set delvto [::ember::bitcell::runSample [file join $dir delvto] $cell $corner $header \
        $supplies ${setName}_delvto {} [list ::ember::delvto::alterLines $cell $shifts]]
    return [compare [dict get $gate rows] [dict get $delvto rows]]
}


proc ::ember::delvto::command {arguments} {
    set option [::ember::parseOptions delvto $arguments {
        {out 0 build/check/delvto} {limit 0 0.5}
    }]
    set limit [::ember::checkLimit delvto [dict get $option limit]]
    ::ember::snm::checkResolution
    set all {}
    variable sets
    foreach {setName sample} $sets {
        set label [string trim "$setName $sample"]
        set comparison [run [file join [dict get $option out] [join $label _]] $setName $sample]
        foreach row $comparison {
            lassign $row vdd metric method gate delvto difference
            puts [format "sram6t tt %s %s V %s by %s: gate source %.3f mV, delvto %.3f mV, difference %.3f mV" \
                $label $vdd $metric $method [expr {$gate * 1000.0}] [expr {$delvto * 1000.0}] $difference]
            lappend all [lreplace $row 1 1 "$label [lindex $row 1]"]
        }
    }
    puts [verdict $all $limit]
}
