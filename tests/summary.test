# Per-device occupancy figures over samples, as ember occupancy prints them

set summaryMap [ember::occupancy::readMap [file join $here cases cet_map_good.tcl]]

test summary-rows-1 {each device's mean and spread equal those of its shifts drawn one sample at a time} -body {
    set cell [ember::bitcell::describe sram6t]
    set rows [ember::occupancy::summary $cell nominal 3 $summaryMap]
    set row [lsearch -inline -index 0 $rows xpl]
    set shifts {}
    foreach sample {1 2 3} {
        lappend shifts [dict get [ember::occupancy::shifts $cell nominal $sample {1e8} $summaryMap] 1e8 xpl]
    }
    set mean [expr {([lindex $shifts 0] + [lindex $shifts 1] + [lindex $shifts 2]) / 3.0}]
    set squares 0.0
    foreach shift $shifts {
        set squares [expr {$squares + ($shift - $mean) ** 2}]
    }
    lassign [lindex $row 5] summaryMean summarySd
    list [lrange $row 0 2] [expr {abs($summaryMean - $mean) < 1e-12}] \
        [expr {abs($summarySd - sqrt($squares / 2.0)) < 1e-12}] [expr {$summarySd > 0}]
} -result {{xpl p 0.5} 1 1 1}

test summary-rows-2 {an access device on the word line has no shift at either age} -body {
    set rows [ember::occupancy::summary [ember::bitcell::describe sram6t] nominal 2 $summaryMap]
    lrange [lsearch -inline -index 0 $rows xal] 5 6
} -result {{0.0 0.0} {0.0 0.0}}

test summary-rows-3 {the mean trap count and amplitude follow the device area} -body {
    set rows [ember::occupancy::summary [ember::bitcell::describe sram6t] nominal 2 $summaryMap]
    set pullUp [lsearch -inline -index 0 $rows xpl]
    set pullDown [lsearch -inline -index 0 $rows xnl]
    # 23505.1 and 8667.89 traps per um2 on 0.15 x 0.13 and 0.45 x 0.13 um
    list [format %.2f [lindex $pullUp 3]] [format %.2f [lindex $pullDown 3]] \
        [format %.4f [expr {[lindex $pullUp 4] * 1000}]]
} -result {458.35 507.07 0.4688}

test summary-count-1 {fewer than two samples, or a count that is not a whole number, fail} -body {
    set cell [ember::bitcell::describe sram6t]
    list [catch {ember::occupancy::summary $cell nominal 1 $summaryMap} message] $message \
        [catch {ember::occupancy::summary $cell nominal 2.5 $summaryMap} message] $message
} -result {1 {occupancy: the sample count must be a whole number from 2, not '1'} 1 {occupancy: the sample count must be a whole number from 2, not '2.5'}}

test summary-sample-1 {sample numbers are read as decimal: 07 is sample 7, 08 is sample 8} -body {
    set cell [ember::bitcell::describe sram6t]
    list [ember::occupancy::sampleNumber 07] [ember::occupancy::sampleNumber 08] [ember::occupancy::sampleNumber 010] \
        [expr {[ember::occupancy::shifts $cell nominal 07 {1e8} $summaryMap] eq [ember::occupancy::shifts $cell nominal 7 {1e8} $summaryMap]}] \
        [catch {ember::occupancy::sampleNumber 00} message] $message
} -result {7 8 10 1 1 {an occupancy sample is a whole number from 1, not '00'}}
