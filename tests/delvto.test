# Ageing by delvto against the gate sources

# The sign deck puts the table set's shifts on one NMOS and one PMOS of
# pair.sp, once through the gate source and once through delvto of the sign
# in delvto.tcl and of the other sign. Each polarity gets its own reset.
set signPair [ember::netlist::parse [file join $here cases pair.sp] pair]
set signShifts {n 0.03375 p 0.06857}
set signSupply 1.2

proc signDevice {polarity} {
    foreach device [dict get $::signPair devices] {
        if {[dict get $device polarity] eq $polarity} {
            return $device
        }
    }
    error "pair.sp has no device of polarity $polarity"
}

proc signDeck {dir header} {
    set vdd $::signSupply
    set lines [list "* delvto against the gate source on pair.sp" \
        ".include \"[file normalize $header]\"" \
        ".include \"[file normalize [file join $::here cases pair.sp]]\"" \
        ".include \"templates.sp\"" \
        ".options reltol=1e-4 vntol=1e-8" \
        ".param [join [lmap name [ember::netlist::parameters $::signPair] {set name $name=0}]]" \
        "vdd vdd 0 $vdd" "vin in 0 0" "vg g 0 0"]

    # inverters for the transfer curves
    foreach case {gate right wrong} {
        set subcircuit [expr {$case eq "gate" ? "pair_dvt" : "pair"}]
        lappend lines "xinv_$case out_$case in out_$case in vdd 0 $subcircuit"
    }

    # single devices for the thresholds, at |VDS| of 50 mV and VDD
    foreach case {fresh gate right wrong} {
        set subcircuit [expr {$case eq "gate" ? "pair_dvt" : "pair"}]
        foreach bias {low high} vds [list 0.05 $vdd] {
            set tag ${case}_$bias
            lappend lines "vdn_$tag dn_$tag 0 $vds" "vdp_$tag dp_$tag 0 [expr {$vdd - $vds}]"
            lappend lines "xdev_$tag dn_$tag g dp_$tag g vdd 0 $subcircuit"
        }
    }

    lappend lines ".control" "set noaskquit"
    foreach polarity {n p} {
        set device [signDevice $polarity]
        set name [dict get $device name]
        set shift [dict get $::signShifts $polarity]
        foreach parameter [ember::netlist::parameters $::signPair] {
            set value [expr {$parameter eq [ember::netlist::parameter $device] ? $shift : 0}]
            lappend lines "alterparam $parameter=$value"
        }
        lappend lines reset
        set delvto [ember::delvto::value $polarity $shift]
        foreach case {right wrong} value [list $delvto [expr {-$delvto}]] {
            foreach instance [list xinv_$case xdev_${case}_low xdev_${case}_high] {
                lappend lines "alter [ember::delvto::path $instance $name [dict get $device model]]=$value"
            }
        }

        # largest step of each transfer curve from the gate source's
        lappend lines "dc vin 0 $vdd 0.005"
        foreach case {right wrong} {
            lappend lines "let curve = vecmax(abs(v(out_$case) - v(out_gate)))"
            lappend lines "echo \"EMBER ${polarity}_curve_$case \$&curve\""
        }

        # Threshold at a drain current of 1 uA, about 100 nA W/L for these
        # devices. A PMOS threshold is VDD less the gate voltage found.
        lappend lines "dc vg 0 $vdd 0.001"
        set drain [expr {$polarity eq "n" ? "vdn" : "vdp"}]
        foreach case {fresh gate right wrong} {
            foreach bias {low high} {
                lappend lines "let id = abs(i(${drain}_${case}_$bias))"
                lappend lines "meas dc vg_${case}_$bias find v(g) when id=1e-6"
            }
        }
        foreach case {gate right wrong} {
            foreach bias {low high} {
                if {$polarity eq "n"} {
                    lappend lines "let shift = vg_${case}_$bias - vg_fresh_$bias"
                } else {
                    lappend lines "let shift = vg_fresh_$bias - vg_${case}_$bias"
                }
                lappend lines "echo \"EMBER ${polarity}_${bias}_shift_$case \$&shift\""
            }
        }
    }
    lappend lines "echo \"EMBER done\"" quit .endc .end
    return [ember::writeFile [file join $dir deck.sp] [join $lines \n]\n]
}

# one run for every sign test
proc signResults {} {
    if {![info exists ::signResults]} {
        set dir [ember::spice::prepare [scratch delvto_sign]]
        set header [writeText [file join $dir header.sp] [ember::kit::spiceHeader tt]]
        writeText [file join $dir templates.sp] [ember::netlist::gateSubcircuit $::signPair]
        signDeck $dir $header
        set ::signResults [ember::spice::results [ember::spice::run $dir deck.sp]]
    }
    return $::signResults
}

proc signValue {name} {
    return [ember::spice::value [signResults] $name]
}

# half a unit in the fourth significant digit of scale
proc fourDigitStep {scale} {
    return [expr {0.5 * 10 ** (floor(log10(abs($scale))) - 3)}]
}

# Figures that do not agree to four digits, named with their values
proc fourDigitMisses {polarity} {
    set misses {}
    foreach bias {low high} {
        set gate [signValue ${polarity}_${bias}_shift_gate]
        set right [signValue ${polarity}_${bias}_shift_right]
        if {abs($right - $gate) > [fourDigitStep $gate]} {
            lappend misses "$bias threshold shift: gate source $gate V, delvto $right V"
        }
    }
    set curve [signValue ${polarity}_curve_right]
    if {$curve > [fourDigitStep $::signSupply]} {
        lappend misses "transfer curve off by up to $curve V"
    }
    return $misses
}

test delvto-sign-1 {NMOS delvto of the set sign matches the gate source to four digits} -body {
    fourDigitMisses n
} -result {}

test delvto-sign-2 {NMOS delvto of the other sign moves the threshold down instead} -body {
    set checks {}
    foreach bias {low high} {
        set gate [signValue n_${bias}_shift_gate]
        lappend checks [expr {$gate > 0.03}] [expr {[signValue n_${bias}_shift_wrong] < -0.03}]
    }
    lappend checks [expr {[signValue n_curve_wrong] > 100 * [fourDigitStep $signSupply]}]
} -result {1 1 1 1 1}

# The PMOS does not match to four digits (see the note in delvto.tcl), so
# it is held to the sign and to the nearer of the two signs.
test delvto-sign-3 {PMOS delvto of the set sign moves the threshold with the gate source, the other sign against it} -body {
    set checks {}
    foreach bias {low high} {
        set gate [signValue p_${bias}_shift_gate]
        set right [signValue p_${bias}_shift_right]
        set wrong [signValue p_${bias}_shift_wrong]
        lappend checks [expr {$gate > 0.06}] [expr {$right > 0.06}] [expr {$wrong < -0.06}] \
            [expr {abs($right - $gate) < abs($wrong - $gate)}]
    }
    lappend checks [expr {[signValue p_curve_right] < [signValue p_curve_wrong]}]
} -result {1 1 1 1 1 1 1 1 1}

# The four-digit match that the NMOS meets, asked of the PMOS as well. It
# fails and stands on signoff/pending as a miss.
test delvto-sign-4 {PMOS delvto of the set sign matches the gate source to four digits} -body {
    fourDigitMisses p
} -result {}

test delvto-value-1 {a polarity without a sign or a shift that is not a number fails} -body {
    list [catch {ember::delvto::value x 0.1} message] $message \
        [catch {ember::delvto::value n 0.1V} message] $message
} -result {1 {polarity x has no delvto sign: the polarities are n, p} 1 {shift 0.1V is not a number}}

test delvto-path-1 {the path names the PSP instance inside the kit subcircuit} -body {
    list [ember::delvto::path xwrite xnl sg13_lv_nmos] [ember::delvto::path xhalf_read_b xpr SG13_LV_PMOS]
} -result {{@n.xwrite.xnl.nsg13_lv_nmos[delvto]} {@n.xhalf_read_b.xpr.nsg13_lv_pmos[delvto]}}

test delvto-path-2 {a model without a known PSP instance fails} -body {
    ember::delvto::path xwrite xnl sg13_hv_nmos
} -returnCodes error -result "model sg13_hv_nmos has no known PSP instance, so delvto cannot be set on xwrite.xnl"

test delvto-alter-1 {a shift on a device that the cell lacks fails} -body {
    ember::delvto::alterLines [ember::bitcell::describe sram6t] {xnq 0.1} 3
} -returnCodes error -match glob -result "shift xnq names no device of sram6t*"

test delvto-alter-2 {a block that the bench lacks fails} -body {
    ember::delvto::alterLines [ember::bitcell::describe sram6t] {} 6
} -returnCodes error -result "bench block 6 does not exist: the blocks are 1, 2, 3, 4, 5"

# Every reset of the delvto deck must be followed by the alter lines of
# its block, one per device, each with its shift and the polarity's sign
test delvto-alter-3 {the delvto deck sets every device of the block again after each reset} -body {
    set cell [ember::bitcell::describe sram6t]
    set shifts {xpl 0.06857 xnl 0.03375 xpr 0.06857 xnr 0.03375}
    set polarities {}
    foreach device [dict get $cell devices] {
        dict set polarities [dict get $device name] [dict get $device polarity]
    }
    set blocks [ember::bitcell::benchDevices $cell]
    set dir [scratch delvto_alter]
    set deck [ember::bitcell::writeDeck $dir $cell tt [writeText [file join $dir header.sp] "* none\n"] \
        {1.2} table_delvto {- {}} [list ember::delvto::alterLines $cell $shifts]]
    set lines [split [ember::readFile $deck] \n]

    set groups {}
    set wrong {}
    set counted 0
    set block ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        regexp {^alterparam block=(\d+)$} [lindex $lines $index] -> block
        if {[lindex $lines $index] ne "reset"} {
            continue
        }
        set found {}
        while {[regexp {^alter @n\.(\w+)\.(\w+)\.nsg13_lv_[np]mos\[delvto\]=(\S+)$} \
                [lindex $lines $index+1] -> instance name value]} {
            incr index
            lappend found [list $instance $name]
            set shift [expr {[dict exists $shifts $name] ? [dict get $shifts $name] : 0}]
            if {$value != [ember::delvto::value [dict get $polarities $name] $shift]} {
                lappend wrong "$instance.$name=$value"
            }
        }
        incr counted [llength $found]
        lappend groups $block [llength $found] [expr {$found eq [dict get $blocks $block]}]
    }
    list $groups $wrong [expr {$counted == [llength [lsearch -all -glob $lines "alter @*"]]}]
} -result {{1 6 1 1 6 1 2 6 1 2 6 1 3 6 1 3 6 1 4 12 1 5 6 1} {} 1}

# Comparison rows: read SNM and WTP by square and noise at 1.2 V, in mV,
# with a hold SNM row that the comparison leaves out
proc figureRows {readSquare readNoise wtpSquare wtpNoise} {
    set rows [list [list 1.2 hold_snm square 0.3]]
    foreach metric {read_snm read_snm wtp wtp} method {square noise square noise} \
            value [list $readSquare $readNoise $wtpSquare $wtpNoise] {
        lappend rows [list 1.2 $metric $method [expr {$value / 1000.0}]]
    }
    return $rows
}

proc verdict {gate delvto} {
    ember::delvto::verdict [ember::delvto::compare $gate $delvto] 0.5
}

test delvto-compare-1 {a figure 0.6 mV apart fails by name} -body {
    verdict [figureRows 246.0 246.25 412.0 412.25] [figureRows 246.0 246.25 412.6 412.25]
} -returnCodes error -result "second simulation failed, over 0.5 mV: wtp by square at 1.2 V differs by 0.600 mV"

test delvto-compare-2 {figures 0.4 mV apart pass} -body {
    verdict [figureRows 246.0 246.25 412.0 412.25] [figureRows 245.6 246.25 412.0 412.25]
} -result "second simulation passed: largest difference 0.400 mV, limit 0.5 mV"

test delvto-compare-3 {figures one fine step of 0.5 mV apart are within the limit} -body {
    verdict [figureRows 246.022 246.25 412.0 412.25] [figureRows 245.98 245.75 412.0 412.25]
} -result "second simulation passed: largest difference 0.500 mV, limit 0.5 mV"

test delvto-compare-4 {the largest difference is found first or last, either side larger} -body {
    list [verdict [figureRows 246.3 246.25 412.0 412.25] [figureRows 246.0 246.35 412.1 412.25]] \
        [verdict [figureRows 246.0 246.25 412.0 412.25] [figureRows 246.1 246.05 412.0 412.7]]
} -result {{second simulation passed: largest difference 0.300 mV, limit 0.5 mV} {second simulation passed: largest difference 0.450 mV, limit 0.5 mV}}

test delvto-compare-5 {the comparison rows carry both figures and the difference in mV} -body {
    lmap row [ember::delvto::compare [figureRows 246.0 246.25 412.0 412.25] \
            [figureRows 246.1 246.25 411.8 412.25]] {
        lassign $row vdd metric method gate delvto difference
        list $vdd $metric $method $difference
    }
} -result {{1.2 read_snm square 0.1} {1.2 read_snm noise 0.0} {1.2 wtp square 0.2} {1.2 wtp noise 0.0}}

test delvto-compare-6 {a figure missing on either side fails} -body {
    set full [figureRows 246.0 246.25 412.0 412.25]
    set short [lreplace $full 2 2]
    list [catch {verdict $full $short} message] $message [catch {verdict $short $full} message] $message
} -result {1 {second simulation failed: no figure for delvto read_snm by noise at 1.2 V} 1 {second simulation failed: no figure for gate read_snm by noise at 1.2 V}}

test delvto-compare-7 {a figure that is not a number fails} -body {
    verdict [figureRows 246.0 246.25 412.0 412.25] \
        [lreplace [figureRows 246.0 246.25 412.0 412.25] 3 3 {1.2 wtp square nan}]
} -returnCodes error -result "second simulation failed: delvto wtp by square at 1.2 V is not a number: nan"

test delvto-compare-8 {decks without any figure fail} -body {
    list [catch {verdict {} {}} message] $message \
        [catch {ember::delvto::verdict {} 0.5} message] $message
} -result {1 {second simulation failed: neither deck gave a read SNM or WTP figure} 1 {second simulation failed: there are no figures to compare}}

test delvto-compare-9 {a figure given twice fails} -body {
    set rows [figureRows 246.0 246.25 412.0 412.25]
    verdict $rows [linsert $rows end [lindex $rows end]]
} -returnCodes error -result "second simulation failed: delvto wtp by noise at 1.2 V is given twice"

test delvto-command-1 {a limit that is not a positive number fails before any run} -body {
    set out [file join [scratch delvto_command] run]
    list [catch {exec tclsh [file join $here .. bin ember] delvto -limit 0 -out $out} message] \
        $message [file exists $out]
} -result {1 {ember: delvto: limit 0 mV is not a positive number} 0}
