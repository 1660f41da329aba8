# Threshold playback of shift sets

# Rows of the judge as {device passed}
proc playbackVerdicts {measured expected} {
    lmap row [dict get [ember::playback::judge $measured $expected] rows] {
        list [lindex $row 0] [lindex $row 6]
    }
}

test playback-judge-1 {on a 10 mV shift 0.6 mV off fails and 0.4 mV off passes, either way} -body {
    playbackVerdicts {high 0.0106 low 0.0094 near_high 0.0104 near_low 0.0096} \
        {high 0.010 low 0.010 near_high 0.010 near_low 0.010}
} -result {{high 0} {low 0} {near_high 1} {near_low 1}}

test playback-judge-2 {on the 68.57 mV PMOS shift 2.1% off fails and 1.9% off passes, either way} -body {
    set shift 0.06857
    playbackVerdicts [list high [expr {$shift * 1.021}] low [expr {$shift * 0.979}] \
        near_high [expr {$shift * 1.019}] near_low [expr {$shift * 0.981}]] \
        [list high $shift low $shift near_high $shift near_low $shift]
} -result {{high 0} {low 0} {near_high 1} {near_low 1}}

test playback-judge-3 {the limit is 0.5 mV or 2% of the shift, whichever is larger} -body {
    lmap row [dict get [ember::playback::judge {a 0 b 0.03375 c 0.06857} {a 0 b 0.03375 c 0.06857}] rows] {
        format %.4f [expr {[lindex $row 4] * 1000}]
    }
} -result {0.5000 0.6750 1.3714}

test playback-judge-4 {the worst device is picked whether it comes first or second} -body {
    set expected {a 0.010 b 0.06857}
    set first [ember::playback::judge {a 0.0104 b 0.06887} $expected]
    set second [ember::playback::judge {b 0.06887 a 0.0104} [dict create b 0.06857 a 0.010]]
    list [lindex [dict get $first worst] 0] [lindex [dict get $second worst] 0] \
        [dict get $first failures] [dict get $second failures]
} -result {a a {} {}}

test playback-judge-5 {failures are named and the worst is the largest error against its limit} -body {
    set verdict [ember::playback::judge {a 0.0106 b 0.0710 c 0.0} {a 0.010 b 0.06857 c 0.0}]
    list [dict get $verdict failures] [lindex [dict get $verdict worst] 0]
} -result {{a b} b}

test playback-judge-6 {a device without an expected shift or a measured rise fails} -body {
    list [catch {ember::playback::judge {a 0.01 b 0.01} {a 0.01}} message] $message \
        [catch {ember::playback::judge {a 0.01} {a 0.01 b 0.01}} message] $message
} -result {1 {playback: device b was measured but has no expected shift} 1 {playback: device b has no measured rise}}

test playback-geometry-1 {widths and lengths read with SPICE suffixes} -body {
    set cell [ember::netlist::parse [file join $here .. cells sram6t.sp] sram6t]
    list [ember::netlist::geometry [lindex [dict get $cell devices] 1]] \
        [ember::netlist::number 130n] [ember::netlist::number 1e-6] [ember::netlist::number 2MEG] \
        [format %.4e [ember::playback::targetCurrent [lindex [dict get $cell devices] 1]]]
} -result {{4.5e-7 1.3e-7} 1.3e-7 1e-6 2000000.0 3.4615e-07}

test playback-geometry-2 {a device without a length or with a garbled width fails} -body {
    list [catch {ember::netlist::geometry {name xa params {w=1u}}} message] $message \
        [catch {ember::netlist::geometry {name xa params {w=1uu l=0.13u}}} message] $message
} -result {1 {device xa has no l=} 1 {device xa has w=1uu, which is not a SPICE number}}

test playback-bench-1 {a device with its gate on its drain cannot be biased} -body {
    set path [writeText [file join [scratch playback_diode] diode.sp] \
        ".subckt diode a vss\nxd a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends diode\n"]
    ember::playback::bench [ember::netlist::parse $path diode] 1.2
} -returnCodes error -result "device xd of diode has its drain and gate on one net, so it cannot be biased on its own"

# A looser solve goes through the bound: at reltol=1e-3 and at 1e-1 every
# rise of the 6T, 8T, inv_4 and nand2_1 table sets came out as at 1e-5, to
# the 1 uV that the deck prints. The tolerances are held here instead.
test playback-options-1 {the deck sets reltol=1e-5, vntol=1e-9 and abstol=1e-15 on one .options line} -body {
    set cell [ember::netlist::parse [file join $here cases pair.sp] pair]
    set text [ember::playback::deck $cell {xmn 0.05 xmp 0.05} tt 1.2]
    set options [lsearch -all -inline -regexp [split $text \n] {(?i)^\s*\.options?\M}]
    if {[llength $options] != 1} {
        error "the deck has [llength $options] .options lines"
    }
    set values {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $options 0]] 1 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> name value] || ![ember::isNumber $value]} {
            error "the .options line cannot be read at $word"
        }
        dict set values $name $value
    }
    dict map {name value} $values {format %g $value}
} -result {reltol 1e-05 vntol 1e-09 abstol 1e-15}

# Hand case: one NMOS and one PMOS, each with a 50 mV gate source. The
# source carries no current, so the threshold must rise by exactly dvt.
proc playbackPair {name dvt} {
    set cell [ember::netlist::parse [file join $::here cases pair.sp] pair]
    return [ember::playback::measure [scratch playback_$name] $cell [list xmn $dvt xmp $dvt] tt]
}

test playback-hand-1 {a 50 mV gate source raises either threshold by 50 mV} -body {
    set thresholds [playbackPair hand 0.05]
    dict map {device values} $thresholds {
        lassign $values fresh shifted rise
        list [expr {$fresh > 0.2 && $fresh < 0.7}] [expr {abs($rise - 0.05) < 1e-4}]
    }
} -result {xmn {1 1} xmp {1 1}}

test playback-hand-2 {a -50 mV gate source lowers either threshold by 50 mV and the judge fails it} -body {
    set thresholds [playbackPair hand_flipped -0.05]
    set rises [dict map {device values} $thresholds {lindex $values 2}]
    list [dict map {device rise} $rises {expr {abs($rise + 0.05) < 1e-4}}] \
        [dict get [ember::playback::judge $rises {xmn 0.05 xmp 0.05}] failures]
} -result {{xmn 1 xmp 1} {xmn xmp}}

test playback-inputs-1 {a missing duty table fails in the reference reader before any run} -body {
    set dir [file join [scratch playback_no_table] run]
    list [catch {ember::playback::check $dir sram6t tt table [file join $here cases no_such_table.tsv]} message] \
        $message [file exists $dir]
} -match glob -result {1 {reference: duty table *no_such_table.tsv cannot be read} 0}

test playback-inputs-2 {a model of neither polarity fails in the netlist parser} -body {
    set dir [scratch playback_odd_model]
    set text [ember::readFile [file join $here .. cells sram6t.sp]]
    set odd [string map {"XNL Q QB VSS VSS sg13_lv_nmos" "XNL Q QB VSS VSS sg13_lv_nfet"} $text]
    if {$odd eq $text} {
        error "the 6T netlist has no XNL line to change"
    }
    ember::playback::check [file join $dir run] sram6t tt table "" [writeText [file join $dir sram6t.sp] $odd]
} -returnCodes error -result "model sg13_lv_nfet is neither an NMOS nor a PMOS"

test playback-inputs-3 {only the table set has a reference reading} -body {
    ember::playback::check [scratch playback_fresh] sram6t tt fresh
} -returnCodes error -result "playback: set fresh has no reference reading, only the table set has"

test playback-table-1 {a reference table that differs from the product's fails the PMOS devices} -body {
    set dir [scratch playback_other_table]
    set text [ember::readFile [file join $here .. data duty_table.tsv]]
    set other [string map [list "50\t33.75\t68.57" "50\t33.75\t72.00"] $text]
    if {$other eq $text} {
        error "the duty table has no 50% row to change"
    }
    set rows [ember::playback::check [file join $dir run] sram6t tt table \
        [writeText [file join $dir duty_table.tsv] $other]]
    list [lmap row $rows {
        if {[lindex $row 9]} continue
        lindex $row 1
    }] [catch {ember::playback::summary $rows} message] $message
} -result {{xpl xpr} 1 {playback failed on 2 of 6 devices: sram6t xpl off by -3.430 mV; sram6t xpr off by -3.430 mV}}

test playback-command-1 {both bit cells at tt and the four periphery cells at tt_eol play back} -body {
    set out [scratch playback_command]
    set status [catch {exec tclsh [file join $here .. bin ember] playback -out $out} message]
    set lines [split [string trim $message] \n]

    # 14 devices times 7 sets, 16 periphery devices, and the summary
    list $status [llength $lines] [string match "playback passed: worst *" [lindex $lines end]] \
        [lsort -unique [lmap line [lrange $lines 0 end-1] {lindex $line 0}]] \
        [llength [lsearch -all -glob $lines {sg13g2_* tt_eol table x*: fresh *}]]
} -result {0 115 1 {sg13g2_buf_8 sg13g2_inv_4 sg13g2_nand2_1 sg13g2_nand3_1 sram6t sram8t} 16}

test playback-command-2 {an unknown cell is named before any run} -body {
    set out [file join [scratch playback_unknown] run]
    list [catch {ember::playback::command [list -cells {sram6t sram10t} -out $out]} message] \
        $message [file exists $out]
} -result {1 {unknown cell sram10t: the bit cells are sram6t, sram8t and the periphery cells are sg13g2_inv_4, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_nand3_1} 0}

test playback-command-3 {-cells with a periphery cell plays back its tt_eol table set alone} -body {
    set out [scratch playback_command_inv_4]
    set status [catch {exec tclsh [file join $here .. bin ember] playback -cells sg13g2_inv_4 -out $out} message]
    set lines [split [string trim $message] \n]
    list $status [llength $lines] [lmap line [lrange $lines 0 end-1] {lrange $line 0 4}] \
        [string match "playback passed: worst sg13g2_inv_4 tt_eol table x?0, *" [lindex $lines end]] \
        [file exists [file join $out tt_eol sg13g2_inv_4 table playback.sp]]
} -result {0 3 {{sg13g2_inv_4 tt_eol table xp0 p:} {sg13g2_inv_4 tt_eol table xn0 n:}} 1 1}

test playback-command-4 {a periphery cell at a corner without an end-of-life library corner fails before any run} -body {
    set out [file join [scratch playback_no_eol] run]
    list [catch {ember::playback::command [list -cells {sram6t sg13g2_inv_4} -corner sf -out $out]} message] \
        $message [file exists $out]
} -result {1 {playback: no end-of-life library corner is aged on the models of corner sf} 0}

# Rows {cell device polarity fresh expected measured error limit ratio passed}
test playback-summary-1 {the passing summary names the worst device, first or last} -body {
    set small {sram6t xnl n 0.46 0.03375 0.03385 0.0001 0.000675 0.148 1}
    set large {sram6t xpl p 0.44 0.06857 0.06957 0.001 0.0013714 0.729 1}
    list [ember::playback::summary [list $large $small]] [ember::playback::summary [list $small $large]]
} -result {{playback passed: worst sram6t xpl, error +1.000 mV against a limit of 1.371 mV} {playback passed: worst sram6t xpl, error +1.000 mV against a limit of 1.371 mV}}

test playback-deck-1 {the shifted sweep reads the set from the .param lines, and only zeros are altered} -body {
    set cell [ember::bitcell::describe sram6t]
    set text [ember::playback::deck $cell {xnl 0.03375 xpl 0.06857} tt 1.2]
    set lines [split $text \n]
    set firstSweep [lsearch -glob $lines {meas dc shifted_*}]
    set firstAlter [lsearch -glob $lines {alterparam *}]
    list [lsearch -inline -glob $lines {.param dvt_xnl=*}] [expr {$firstSweep < $firstAlter}] \
        [lsort -unique [lmap line [lsearch -all -inline -glob $lines {alterparam *}] {lindex [split $line =] 1}]]
} -result {{.param dvt_xnl=0.03375} 1 0}

test playback-sample-1 {an occupancy sample needs an age in seconds} -body {
    list [catch {ember::playback::checkSample [scratch playback_sample_age] sram6t tt 1 soon} message] $message \
        [catch {ember::playback::checkSample [scratch playback_sample_age] sram6t tt 1 -1} message] $message
} -result {1 {playback: an occupancy sample needs an age in seconds, not 'soon'} 1 {playback: an occupancy sample needs an age in seconds, not '-1'}}

test playback-sample-2 {sample 1 of the 6T at 1e8 s plays back within the bound, every device of it} -body {
    set rows [ember::playback::checkSample [scratch playback_sample] sram6t tt 1 1e8]
    set expected [dict get [ember::occupancy::shifts [ember::bitcell::describe sram6t] nominal 1 {1e8}] 1e8]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex $row 9}]] \
        [lsort -unique [lmap row $rows {expr {[lindex $row 4] == [dict get $expected [lindex $row 1]]}}]] \
        [lindex $rows 0 0]
} -result {6 1 1 {sram6t occupancy 1 at 1e8 s}}

# One run of the inverter's tt_eol set, shared by the tests that read it
proc playbackInverter {} {
    if {![info exists ::playbackInverterRows]} {
        set ::playbackInverterRows [ember::playback::checkPeriphery \
            [scratch playback_inv_4] sg13g2_inv_4 tt_eol]
        foreach row $::playbackInverterRows {
            puts [ember::playback::line $row]
        }
    }
    return $::playbackInverterRows
}

test playback-periphery-1 {the tt_eol table set of inv_4 plays back within the limit on both devices} -body {
    lmap row [playbackInverter] {
        lassign $row label device polarity fresh expected measured difference limit ratio passed
        list $label $device $polarity $passed [format %.2f [expr {$expected * 1000}]]
    }
} -result {{{sg13g2_inv_4 tt_eol table} xp0 p 1 68.57} {{sg13g2_inv_4 tt_eol table} xn0 n 1 33.75}}

test playback-periphery-2 {an expected shift of inv_4 just past the limit fails, either way, and just inside passes} -body {
    set rises {}
    foreach row [playbackInverter] {
        dict set rises [lindex $row 1] [lindex $row 5]
    }

    # The limit is 2% of the expected shift, so the edges are rise/0.98 and rise/1.02.
    set verdicts {}
    foreach device {xp0 xn0} {
        set rise [dict get $rises $device]
        foreach {case shift} [list \
                above [expr {$rise / 0.98 + 1e-5}] below [expr {$rise / 1.02 - 1e-5}] \
                inside_above [expr {$rise / 0.98 - 1e-5}] inside_below [expr {$rise / 1.02 + 1e-5}]] {
            set expected [dict replace $rises $device $shift]
            lappend verdicts $device $case [dict get [ember::playback::judge $rises $expected] failures]
        }
    }
    set verdicts
} -result {xp0 above xp0 xp0 below xp0 xp0 inside_above {} xp0 inside_below {} xn0 above xn0 xn0 below xn0 xn0 inside_above {} xn0 inside_below {}}

test playback-periphery-3 {every line of the inverter names the cell, corner and set, and a failure names them too} -body {
    set rows [playbackInverter]
    set lines [lmap row $rows {ember::playback::line $row}]
    set cell [ember::netlist::parse [ember::char::spiceLibrary] sg13g2_inv_4 periphery]
    set thresholds {}
    set expected {}
    foreach row $rows {
        lassign $row label device polarity fresh shift rise
        dict set thresholds $device [list $fresh [expr {$fresh + $rise}] $rise]
        dict set expected $device $shift
    }
    dict set expected xn0 [expr {[lindex [dict get $thresholds xn0] 2] / 1.02 - 1e-5}]
    set failed [ember::playback::rows "sg13g2_inv_4 tt_eol table" $cell $thresholds $expected]
    list [lmap line $lines {string match "sg13g2_inv_4 tt_eol table x?0 ?: fresh *" $line}] \
        [catch {ember::playback::summary $failed} message] [string match \
            "playback failed on 1 of 2 devices: sg13g2_inv_4 tt_eol table xn0 off by +0.67* mV" $message]
} -result {{1 1} 1 1}

test playback-periphery-4 {a kit device of several fingers takes its total width for the target current} -body {
    set cell [ember::netlist::parse [ember::char::spiceLibrary] sg13g2_inv_4 periphery]
    lmap device [dict get $cell devices] {
        list [dict get $device name] [lsearch -inline -glob [dict get $device params] ng=*] \
            [format %.4e [ember::playback::targetCurrent $device]]
    }
} -result {{xp0 ng=4 3.4462e-06} {xn0 ng=4 2.2769e-06}}

test playback-periphery-5 {a fresh library corner has no reference reading, and a missing table fails before any run} -body {
    set dir [file join [scratch playback_periphery_inputs] run]
    list [catch {ember::playback::checkPeriphery $dir sg13g2_inv_4 tt} message] $message \
        [catch {ember::playback::checkPeriphery $dir sg13g2_inv_4 tt_eol [file join $here cases no_such_table.tsv]} message] \
        $message [file exists $dir]
} -match glob -result {1 {playback: set fresh of corner tt has no reference reading, only the table set has} 1 {reference: duty table *no_such_table.tsv cannot be read} 0}

test playback-periphery-6 {tt_eol and ss_eol take the models of tt and ss, and an unknown corner fails} -body {
    list [ember::kit::modelCorner tt_eol] [ember::kit::modelCorner ss] \
        [ember::playback::agedCorner tt] [ember::playback::agedCorner ss] \
        [catch {ember::kit::modelCorner xx_eol} message] $message
} -result {tt ss tt_eol ss_eol 1 {unknown library corner 'xx_eol': the library corners are tt, ss, ff, tt_eol, ss_eol, ff_eol}}

test playback-periphery-table-1 {a reference table that differs from the product's fails the PMOS of inv_4} -body {
    set dir [scratch playback_periphery_other_table]
    set text [ember::readFile [file join $here .. data duty_table.tsv]]
    set other [string map [list "50\t33.75\t68.57" "50\t33.75\t72.00"] $text]
    if {$other eq $text} {
        error "the duty table has no 50% row to change"
    }
    set rows [ember::playback::checkPeriphery [file join $dir run] sg13g2_inv_4 tt_eol \
        [writeText [file join $dir duty_table.tsv] $other]]
    list [lmap row $rows {
        if {[lindex $row 9]} continue
        lindex $row 1
    }] [catch {ember::playback::summary $rows} message] $message
} -result {xp0 1 {playback failed on 1 of 2 devices: sg13g2_inv_4 tt_eol table xp0 off by -3.430 mV}}
