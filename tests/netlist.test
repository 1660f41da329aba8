# Subcircuit reading and gate-source templates

test netlist-parse-1 {the 6T has six devices with their polarities} -body {
    set cell [ember::netlist::parse [file join $here .. cells sram6t.sp] sram6t]
    list [dict get $cell ports] [lmap device [dict get $cell devices] {
        list [dict get $device name] [dict get $device polarity]}]
} -result {{bl blb wl vdd vss} {{xpl p} {xnl n} {xal n} {xpr p} {xnr n} {xar n}}}

test netlist-parse-2 {continuations, inline comments and includes are followed} -body {
    set cell [ember::netlist::parse [file join $here cases includes_pair.sp] pair]
    lmap device [dict get $cell devices] {dict get $device params}
} -result {{w=1u l=0.13u ng=1 m=1} {w=1u l=0.13u ng=1 m=1}}

test netlist-parse-3 {a netlist without the cell fails} -body {
    ember::netlist::parse [file join $here cases pair.sp] sram6t
} -returnCodes error -match glob -result "no subcircuit sram6t in *pair.sp"

test netlist-parse-4 {a missing netlist fails} -body {
    ember::netlist::parse [file join $here cases no_such.sp] pair
} -returnCodes error -match glob -result "netlist * cannot be read"

test netlist-parse-5 {an element other than a MOS instance fails} -body {
    ember::netlist::parse [file join $here cases resistor_cell.sp] resistor_cell
} -returnCodes error -match glob -result "*not a MOS instance: R1 A B 1k"

test netlist-polarity-1 {polarity comes from the model name} -body {
    list [ember::netlist::polarity sg13_lv_nmos] [ember::netlist::polarity SG13_LV_PMOS]
} -result {n p}

test netlist-polarity-2 {a model of neither polarity fails} -body {
    ember::netlist::parse [file join $here cases odd_model_cell.sp] odd_model_cell
} -returnCodes error -result "model sg13_lv_nfet is neither an NMOS nor a PMOS"

test netlist-polarity-3 {a model naming both polarities fails} -body {
    ember::netlist::polarity nmos_or_pmos
} -returnCodes error -match glob -result "*neither an NMOS nor a PMOS"

test netlist-template-1 {sources are poled by polarity} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    lsearch -all -inline -glob [split [ember::netlist::gateSubcircuit $cell] \n] v*
} -result {{vxmn gn g_xmn dc {dvt_xmn}} {vxmp g_xmp gp dc {dvt_xmp}}}

test netlist-template-2 {a kept device that the cell lacks fails} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    ember::netlist::gateSubcircuit $cell -keep {xmn xnone}
} -returnCodes error -match glob -result "*keeps devices that*"

test netlist-shifts-1 {shift parameters default to zero and must be numbers} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    list [ember::netlist::shiftParams $cell {xmp 0.0686}] \
        [catch {ember::netlist::shiftParams $cell {xmn 33.75mV}} message] $message
} -result {{.param dvt_xmn=0
.param dvt_xmp=0.0686
} 1 {shift xmn is not a number: 33.75mV}}

# A positive dvt must lower the drive of either polarity: the NMOS current at
# a gate of 0.6 V equals the unshifted current at 0.55 V, and the PMOS current
# at a gate of 0.6 V equals the unshifted current at 0.65 V.
proc pairCurrents {dvt} {
    set cell [ember::netlist::parse [file join $::here cases pair.sp] pair]
    set dir [ember::spice::prepare [scratch netlist_sign_[string map {. p} $dvt]]]
    set lines [list "* gate-source sign" [ember::kit::spiceHeader tt] \
        [ember::netlist::gateSubcircuit $cell -name pair_dvt] \
        [ember::netlist::shiftParams $cell [list xmn $dvt xmp $dvt]] \
        ".param gn=0.6 gp=0.6" \
        "vdd vdd 0 1.2" "vdn dn 0 1.2" "vdp dp 0 0" "vgn gn 0 {gn}" "vgp gp 0 {gp}" \
        "x1 dn gn dp gp vdd 0 pair_dvt" \
        ".control" "set noaskquit" "op" \
        "let in = -i(vdn)" "let ip = i(vdp)" \
        {echo "EMBER nmos_a $&in"} {echo "EMBER pmos_a $&ip"} \
        "alterparam dvt_xmn=0" "alterparam dvt_xmp=0" \
        "alterparam gn=[expr {0.6 - $dvt}]" "alterparam gp=[expr {0.6 + $dvt}]" "reset" "op" \
        "let in = -i(vdn)" "let ip = i(vdp)" \
        {echo "EMBER nmos_shifted_gate_a $&in"} {echo "EMBER pmos_shifted_gate_a $&ip"} \
        {echo "EMBER done"} "quit" ".endc" ".end"]
    ember::writeFile [file join $dir sign.sp] [join $lines \n]\n
    return [ember::spice::results [ember::spice::run $dir sign.sp]]
}

test netlist-sign-1 {a positive dvt equals moving the gate against the device} -body {
    set shifted [pairCurrents 0.05]
    set fresh [pairCurrents 0]
    list \
        [expr {abs([dict get $shifted nmos_a] / [dict get $shifted nmos_shifted_gate_a] - 1) < 1e-6}] \
        [expr {abs([dict get $shifted pmos_a] / [dict get $shifted pmos_shifted_gate_a] - 1) < 1e-6}] \
        [expr {[dict get $shifted nmos_a] < 0.8 * [dict get $fresh nmos_a]}] \
        [expr {[dict get $shifted pmos_a] < 0.8 * [dict get $fresh pmos_a]}] \
        [expr {[dict get $fresh pmos_a] > 0 && [dict get $fresh nmos_a] > 0}]
} -result {1 1 1 1 1}

test netlist-shifts-2 {a shift naming no device fails, whatever its case} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    list [catch {ember::netlist::shiftParams $cell {XMP 0.05}} message] $message \
        [catch {ember::netlist::shiftParams $cell {dvt_xmp 0.05}} message] $message
} -result {1 {shift XMP names no device of pair: its devices are xmn, xmp} 1 {shift dvt_xmp names no device of pair: its devices are xmn, xmp}}

test netlist-shifts-3 {a shift list of odd length fails} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    ember::netlist::shiftParams $cell {xmn 0.1 xmp}
} -returnCodes error -match glob -result "shift set is not a list of instance and value pairs*"

test netlist-shifts-4 {a shift that is not finite fails} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    ember::netlist::shiftParams $cell {xmn nan}
} -returnCodes error -result "shift xmn is not a number: nan"

# A chain of files, each including the next; the last holds the cell
proc includeChain {name levels} {
    set dir [scratch $name]
    for {set level 0} {$level < $levels} {incr level} {
        writeText [file join $dir level$level.sp] ".include level[expr {$level + 1}].sp\n"
    }
    writeText [file join $dir level$levels.sp] [ember::readFile [file join $::here cases pair.sp]]
    return [file join $dir level0.sp]
}

test netlist-include-1 {includes nested eight deep parse} -body {
    llength [ember::netlist::lines [includeChain netlist_nest_8 8]]
} -result [llength [ember::netlist::lines [file join $here cases pair.sp]]]

test netlist-include-2 {includes nested nine deep fail} -body {
    ember::netlist::lines [includeChain netlist_nest_9 9]
} -returnCodes error -match glob -result "includes nest too deep at *level9.sp"

test netlist-ends-1 {a subcircuit whose .ends is missing is refused with that reason, not as a foreign element} -body {
    ember::netlist::parse [file join $here cases reference_no_ends.sp] sg13g2_inv_4 periphery
} -returnCodes error -match glob -result "subcircuit sg13g2_inv_4 in *reference_no_ends.sp has no .ends before the .subckt card of sg13g2_inv_8"

test netlist-periphery-1 {a periphery cell's parameters carry the cell, and a bit cell's do not} -body {
    set periphery [ember::netlist::parse [ember::char::spiceLibrary] sg13g2_inv_4 periphery]
    set bitcell [ember::netlist::parse [file join $here .. cells sram6t.sp] sram6t]
    list [dict get $periphery kind] [ember::netlist::parameters $periphery] \
        [dict get $bitcell kind] [lrange [ember::netlist::parameters $bitcell] 0 1] \
        [catch {ember::netlist::parse [file join $here .. cells sram6t.sp] sram6t logic} message] $message
} -result {periphery {dvt_sg13g2_inv_4_xp0 dvt_sg13g2_inv_4_xn0} bitcell {dvt_xpl dvt_xnl} 1 {cell kind logic is neither bitcell nor periphery}}

test netlist-periphery-2 {an instance of another cell inside a kit cell is refused by cell, instance and model} -body {
    ember::netlist::parse [file join $here cases netlist_nested.sp] nested_buffer periphery
} -returnCodes error -match glob -result "instance X0 of nested_buffer in *netlist_nested.sp is an instance of my_nmos_buffer, which is not one of the kit's MOS devices"

# spaced parameters and node counts
proc spacedCell {cell} {
    set parsed [ember::netlist::parse [file join $::here cases spaced_params.sp] $cell]
    set device [lindex [dict get $parsed devices] 0]
    list [dict get $parsed ports] [lmap role {drain gate source bulk model params} {dict get $device $role}]
}

test netlist-spaced-1 {w = 1u, w= 1u, w =1u, params: and continued cards give the ports, nodes and name=value parameters} -body {
    lmap cell {cellx cell_tight cell_loose cell_params cell_params_upper cell_continued} {spacedCell $cell}
} -result {{{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u ng=1 m=1}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u ng=1 m=1}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u ng=1 m=1}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u}}}}

test netlist-spaced-2 {a spaced parameter without a value, without a name, or with two equals signs fails} -body {
    lmap cell {cell_no_value cell_no_name cell_two_equals} {
        list [catch {spacedCell $cell} message] $message
    }
} -result {{1 {instance XN0 of cell_no_value has a parameter without a value: w=}} {1 {instance XN0 of cell_no_name has a parameter without a name: =}} {1 {instance XN0 of cell_two_equals has a parameter without a value: w=}}}

test netlist-spaced-3 {a card with a parameter straight after the cell name has no ports and fails} -body {
    spacedCell cell_nameless
} -returnCodes error -match glob -result {subcircuit cell_nameless in *spaced_params.sp has no ports}

test netlist-nodes-1 {an instance with a sixth node ahead of its parameters is refused} -body {
    spacedCell cell_extra_node
} -returnCodes error -result {instance XM1 of cell_extra_node does not have drain, gate, source, bulk and a model}

test netlist-nodes-2 {an instance with four nodes is refused} -body {
    spacedCell cell_missing_node
} -returnCodes error -result {instance XM1 of cell_missing_node does not have drain, gate, source, bulk and a model}

# The reference check reads netlists with its own reader, so the same
# cases go through it as well.
proc referenceSpaced {cell} {
    lassign [ember::reference::cell [file join $::here cases spaced_params.sp] $cell] ports devices
    set device [lindex $devices 0]
    list $ports [lmap role {drain gate source bulk model parameters} {dict get $device $role}]
}

test netlist-reference-spaced-1 {the reference reader gives the same ports, nodes and parameters for spaced parameters} -body {
    lmap cell {cellx cell_tight cell_loose cell_params cell_params_upper cell_continued} {referenceSpaced $cell}
} -result {{{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u ng=1 m=1}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u ng=1 m=1}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u ng=1 m=1}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u}}} {{a y} {y a vss vss sg13_lv_nmos {w=1u l=0.13u}}}}

test netlist-reference-spaced-2 {the reference reader refuses the garbled cards, a sixth node and a fourth} -body {
    lmap cell {cell_no_value cell_no_name cell_two_equals cell_nameless cell_extra_node cell_missing_node} {
        list [catch {referenceSpaced $cell} message] $message
    }
} -result {{1 {reference: cell_no_value has a garbled parameter w=: XN0 Y A VSS VSS sg13_lv_nmos l=0.13u w =}} {1 {reference: cell_no_name has an element without a name: XN0 = 1u Y A VSS VSS sg13_lv_nmos}} {1 {reference: cell_two_equals has a garbled parameter w==1u: XN0 Y A VSS VSS sg13_lv_nmos w = = 1u l=0.13u}} {1 {reference: subcircuit cell_nameless has no ports}} {1 {reference: xm1 of cell_extra_node does not have four nets and a model}} {1 {reference: xm1 of cell_missing_node does not have four nets and a model}}}
