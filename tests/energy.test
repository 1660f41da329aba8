# Energy, leakage and max_capacitance of sg13g2_inv_4 against a second simulation

set energySample [file join $here cases char_inv_4_tt_fresh.lib]
set energyLog [ember::readFile [file join $here cases energy_results.txt]]

# the sample with some text replaced, in a scratch folder
proc energyLibrary {name changes} {
    set text [ember::readFile $::energySample]
    set changed [string map $changes $text]
    if {$changed eq $text} {
        error "the changes of $name replace nothing in the sample"
    }
    return [writeText [file join [scratch energy_$name] $name.lib] $changed]
}

# the deck's log with one result line replaced or, for an empty line, removed
proc energyLogWith {name line} {
    set lines {}
    set found 0
    foreach old [split $::energyLog \n] {
        if {[lindex $old 0] eq "EMBER" && [lindex $old 1] eq $name} {
            set found 1
            if {$line ne ""} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    if {!$found} {
        error "the log has no $name line"
    }
    return [join $lines \n]
}

proc energyVerdicts {rows} {
    lmap row $rows {list [dict get $row name] [dict get $row pass]}
}

test energy-judge-1 {a negative fall energy 5.25% off fails and 4.75% off passes, either way} -body {
    lmap liberty {-0.00421 -0.00419 -0.00379 -0.00381} {
        dict get [ember::energy::judge fall_power $liberty -0.004 5] pass
    }
} -result {0 1 0 1}

test energy-judge-2 {a positive rise energy just past 5% fails and just inside passes, either way} -body {
    lmap liberty {0.01576 0.01574 0.01424 0.01426} {
        dict get [ember::energy::judge rise_power $liberty 0.015 5] pass
    }
} -result {0 1 0 1}

test energy-judge-3 {the error is taken against the magnitude of the second simulation} -body {
    format %.4f [dict get [ember::energy::judge fall_power -0.00421 -0.004 5] error]
} -result 5.2500

test energy-judge-4 {a second value of zero or a garbled figure fails} -body {
    list [catch {ember::energy::judge fall_power -0.004 0 5} message] $message \
        [catch {ember::energy::judge fall_power -0.004x -0.004 5} message] $message
} -result {1 {fall_power: the second simulation gives 0, which has no relative error} 1 {a figure of fall_power is '-0.004x', which is not a number}}

test energy-judge-5 {the verdict fails on the leakage just past 5% and names the row} -body {
    set library [ember::energy::library $energySample]
    set second [dict create rise_power 0.015 fall_power -0.004 leakage [expr {320.097 / 1.051}]]
    set rows [ember::energy::rows [dict replace $library rise_power 0.015 fall_power -0.004] $second 5]
    list [energyVerdicts $rows] [catch {ember::energy::verdict tt $rows 5} message] \
        [string match "*tt sg13g2_inv_4 leakage when A: liberty 320.0970 pW, second 304.5642 pW, error 5.10%*FAIL" $message]
} -result {{{rise_power 1} {fall_power 1} {leakage 0} {max_capacitance 1}} 1 1}

test energy-second-1 {the committed log gives the energies and the leakage} -body {
    set second [ember::energy::second $energyLog]
    list [format %.4f [expr {[dict get $second rise_power] * 1000}]] \
        [format %.4f [expr {[dict get $second fall_power] * 1000}]] [format %.4f [dict get $second leakage]]
} -result {15.0248 -4.0523 320.0972}

test energy-second-2 {a missing measure line fails} -body {
    ember::energy::second [energyLogWith charge_fall ""]
} -returnCodes error -result {the second simulation reported no charge_fall}

test energy-second-3 {a result line whose number does not parse fails} -body {
    ember::energy::second [energyLogWith charge_fall "EMBER charge_fall 3.37664E-1.5"]
} -returnCodes error -result {unparsed result line: EMBER charge_fall 3.37664E-1.5}

test energy-second-4 {an output 0.11 mV short of its rail fails and 0.09 mV short passes} -body {
    list [catch {ember::energy::second [energyLogWith level_rise "EMBER level_rise 1.19989"]} message] $message \
        [catch {ember::energy::second [energyLogWith level_fall "EMBER level_fall 9e-5"]}]
} -result {1 {the output is at 1.19989 V after the rise, more than 0.1 mV from its rail 1.2 V} 0}

test energy-library-1 {the sample is read at 0.063 ns and 0.08963 pF} -body {
    set library [ember::energy::library $energySample]
    list [dict get $library vdd] [dict get $library fraction] [dict get $library rise_power] \
        [dict get $library fall_power] [dict get $library leakage] [dict get $library max_capacitance] \
        [llength [dict get $library last_loads]]
} -result {1.2 0.6 0.0150315 -0.00405002 320.097 1.2 6}

test energy-library-2 {a library without the slew or the load as a grid point fails} -body {
    set slew [energyLibrary no_slew {"0.0251, 0.063," "0.0251, 0.0631,"}]
    set load [energyLibrary no_load {"0.02449, 0.08963," "0.02449, 0.0896,"}]
    list [catch {ember::energy::library $slew} message] $message [catch {ember::energy::library $load} message] $message
} -result {1 {index_1 of rise_power of pin Y of sg13g2_inv_4 in no_slew.lib from A holds 0.063 0 times, and the check needs it as one grid point} 1 {index_2 of rise_power of pin Y of sg13g2_inv_4 in no_load.lib from A holds 0.08963 0 times, and the check needs it as one grid point}}

test energy-library-3 {max_capacitance one grid step below the last load fails} -body {
    set library [ember::energy::library [energyLibrary short_capacitance \
        {"max_capacitance : 1.2;" "max_capacitance : 0.764;"}]]
    set rows [ember::energy::rows $library [dict create rise_power 0.0150315 fall_power -0.00405002 leakage 320.097] 5]
    list [energyVerdicts $rows] [catch {ember::energy::verdict tt $rows 5} message] $message
} -result {{{rise_power 1} {fall_power 1} {leakage 1} {max_capacitance 0}} 1 {energy check failed:
tt sg13g2_inv_4 max_capacitance: liberty 0.764 pF, last load of cell_rise of pin Y of sg13g2_inv_4 in short_capacitance.lib from A 1.2 pF, FAIL}}

test energy-library-4 {a missing library, table or leakage state fails} -body {
    set text [ember::readFile $energySample]
    set cut [string first "        fall_power (" $text]
    set end [string first "        \}\n" $text $cut]
    set noFall [writeText [file join [scratch energy_no_fall] no_fall.lib] \
        [string replace $text $cut [expr {$end + 9}]]]
    set noState [energyLibrary no_state {{when : "A";} {when : "!A";}}]
    list [catch {ember::energy::library [file join [scratch energy_none] none.lib]} message] [file tail $message] \
        [catch {ember::energy::library $noFall} message] $message \
        [catch {ember::energy::library $noState} message] $message
} -result {1 {none.lib cannot be read} 1 {pin Y of sg13g2_inv_4 in no_fall.lib has no fall_power table from A} 1 {cell sg13g2_inv_4 in no_state.lib has 0 leakage_power groups with when "A"}}

test energy-library-5 {a garbled number or an unclosed group fails} -body {
    set garbled [energyLibrary garbled {"-0.00336907, -0.00326524" "-0.00336907, -0.0032x524"}]
    set text [ember::readFile $energySample]
    set unclosed [writeText [file join [scratch energy_unclosed] unclosed.lib] \
        [string range $text 0 [string last "\}" $text]-1]]
    list [catch {ember::energy::library $garbled} message] $message \
        [catch {ember::energy::library $unclosed} message] $message
} -result {1 {a value of fall_power of pin Y of sg13g2_inv_4 in garbled.lib from A is '-0.0032x524', which is not a number} 1 {unclosed.lib: a group is not closed}}

test energy-library-6 {a library in other units fails} -body {
    ember::energy::library [energyLibrary femtofarad {"capacitive_load_unit (1,pf);" "capacitive_load_unit (1,ff);"}]
} -returnCodes error -result {femtofarad.lib gives capacitive_load_unit (1,ff), and the check reads (1,pf)}

test energy-netlist-1 {a missing netlist, a netlist without the cell and one with other ports fail} -body {
    set dir [scratch energy_netlist]
    set other [writeText [file join $dir other.sp] ".subckt sg13g2_inv_8 Y A VDD VSS\n.ends\n"]
    set ports [writeText [file join $dir ports.sp] ".subckt sg13g2_inv_4 Y A VDD\n.ends\n"]
    list [catch {ember::energy::ports [file join $dir none.sp]} message] [file tail $message] \
        [catch {ember::energy::ports $other} message] [string map [list $dir DIR] $message] \
        [catch {ember::energy::ports $ports} message] [string map [list $dir DIR] $message]
} -result {1 {none.sp cannot be read} 1 {netlist DIR/other.sp defines subcircuit sg13g2_inv_4 0 times} 1 {subcircuit sg13g2_inv_4 in DIR/ports.sp has ports Y, A, VDD, not A, Y, VDD and VSS}}

test energy-netlist-2 {ports are matched whatever their case} -body {
    ember::energy::ports [file join $here cases energy_inv_4_shifted.sp]
} -result {y a vdd vss}

test energy-command-1 {the command fails on a missing library, naming each corner} -body {
    set dir [scratch energy_command]
    set previous [pwd]
    cd $dir
    try {
        list [catch {ember::energy::command {-out runs}} message] $message
    } finally {
        cd $previous
    }
} -result {1 {tt: Liberty build/lib/tt/ember_margin_tt.lib cannot be read
tt_eol: Liberty build/lib/tt_eol/ember_margin_tt_eol.lib cannot be read}}

test energy-command-2 {an unknown corner or a limit that is not positive fails} -body {
    list [catch {ember::energy::command {-corners tt,nokit}} message] $message \
        [catch {ember::energy::command {-limit 0}} message] $message
} -result {1 {unknown library corner 'nokit': the library corners are tt, ss, ff, tt_eol, ss_eol, ff_eol} 1 {energy: limit 0% is not a positive number}}

# The tt Liberty of inv_4 as issue 16 wrote it against the kit's own subcircuit
test energy-run-1 {the tt sample agrees with the second simulation} -body {
    set dir [scratch energy_run]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [ember::readFile $kit]
    if {![regexp {\n(\.subckt sg13g2_inv_4 .*?\n\.ends)} $text -> subcircuit]} {
        error "the kit has no sg13g2_inv_4"
    }
    set netlist [writeText [file join $dir sg13g2_inv_4.sp] $subcircuit\n]
    set rows [ember::energy::measure $energySample $netlist tt [file join $dir run]]
    list [lmap row $rows {lindex [ember::energy::line tt $row 5] end}] [ember::energy::verdict tt $rows 5]
} -result {{pass pass pass pass} {}}

# The fresh sample against the cell with its end-of-life shifts: the fall
# energy moves by 5.9% and the leakage with A high drops from 320 to 127 pW.
test energy-run-2 {the tt sample against the shifted cell fails on the fall energy and the leakage} -body {
    set dir [scratch energy_shifted]
    set rows [ember::energy::measure $energySample [file join $here cases energy_inv_4_shifted.sp] \
        tt_eol [file join $dir run]]
    list [catch {ember::energy::verdict tt_eol $rows 5} message] [regexp -all -line {^tt_eol sg13g2_inv_4 (\S+).*FAIL$} $message] \
        [lmap line [lrange [split $message \n] 1 end] {lindex $line 2}]
} -result {1 2 {fall_power leakage}}

# as make check-energy runs it, with the files in place under build/
test energy-run-3 {the command prints a line per figure and fails with the lines past the limit} -body {
    set dir [scratch energy_command_shifted]
    file mkdir [file join $dir build lib tt_eol] [file join $dir build netlist tt_eol]
    file copy $energySample [file join $dir build lib tt_eol ember_margin_tt_eol.lib]
    file copy [file join $here cases energy_inv_4_shifted.sp] [file join $dir build netlist tt_eol sg13g2_inv_4.sp]
    set previous [pwd]
    cd $dir
    try {
        set status [catch {exec tclsh [file join $here .. bin ember] energy -corners tt_eol -out runs \
            > printed.txt 2> errors.txt}]
    } finally {
        cd $previous
    }
    set printed [split [string trim [ember::readFile [file join $dir printed.txt]]] \n]
    set errors [split [string trim [ember::readFile [file join $dir errors.txt]]] \n]
    list $status [lmap line $printed {list [lindex $line 2] [lindex $line end]}] \
        [lindex $errors 0] [lmap line [lrange $errors 1 end] {list [lindex $line 2] [lindex $line end]}]
} -result {1 {{rise_power pass} {fall_power FAIL} {leakage FAIL} {max_capacitance: pass}} {ember: tt_eol: energy check failed:} {{fall_power FAIL} {leakage FAIL}}}
