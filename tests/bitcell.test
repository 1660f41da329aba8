# Bit-cell decks, figures and the bench

test bitcell-describe-1 {an unknown cell fails} -body {
    ember::bitcell::describe sram10t
} -returnCodes error -match glob -result "unknown bit cell sram10t*"

test bitcell-describe-2 {a netlist without the cell fails} -body {
    ember::bitcell::describe sram6t [file join $here .. cells sram8t.sp]
} -returnCodes error -match glob -result "no subcircuit sram6t in *sram8t.sp"

test bitcell-describe-3 {a port without a role fails} -body {
    ember::bitcell::describe sram8t "" {bl WBL blb WBLB wl WWL vdd VDD vss VSS}
} -returnCodes error -result "port rbl of bit cell sram8t has no role"

test bitcell-describe-4 {a cell without storage nodes fails} -body {
    ember::bitcell::describe pair [file join $here cases pair.sp] \
        {bl DN blb DP wl GN rbl GP vdd VDD vss VSS}
} -returnCodes error -result "bit cell pair has no storage node q"

test bitcell-nets-1 {the conditions bias the ports of each cell} -body {
    set six [ember::bitcell::describe sram6t]
    set eight [ember::bitcell::describe sram8t]
    list [ember::bitcell::nets $six hold] [ember::bitcell::nets $six [dict get $six read]] \
        [ember::bitcell::nets $eight [dict get $eight read]] \
        [ember::bitcell::nets $eight write {bl wbl blb wblb}]
} -result {{vdd vdd 0 vdd 0} {vdd vdd vdd vdd 0} {vdd vdd 0 vdd vdd vdd 0} {wbl wblb vdd vdd 0 vdd 0}}

test bitcell-templates-1 {noise sources reach the inverter gates only} -body {
    set text [ember::bitcell::templates [ember::bitcell::describe sram8t]]
    regexp {\.subckt sram8t_noise .*?\.ends sram8t_noise} $text noise
    lsearch -all -inline -glob [split $noise \n] v*
} -result {{vxpl g_xpl qbi dc {dvt_xpl}} {vxnl qbi g_xnl dc {dvt_xnl}} {vxal wwl g_xal dc {dvt_xal}} {vxpr g_xpr qi dc {dvt_xpr}} {vxnr qi g_xnr dc {dvt_xnr}} {vxar wwl g_xar dc {dvt_xar}} {vxrd qb g_xrd dc {dvt_xrd}} {vxra rwl g_xra dc {dvt_xra}}}

test bitcell-templates-2 {each half holds the devices on its storage node} -body {
    set text [ember::bitcell::templates [ember::bitcell::describe sram6t]]
    regexp {\.subckt sram6t_half_qb .*?\.ends sram6t_half_qb} $text half
    lsearch -all -inline -glob [split $half \n] {[vx]*}
} -result {{vxpr g_xpr in dc {dvt_xpr}} {xpr qb g_xpr vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1} {vxnr in g_xnr dc {dvt_xnr}} {xnr qb g_xnr vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1} {vxar wl g_xar dc {dvt_xar}} {xar blb g_xar qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1}}

# Results of one ideal deck, damaged one way at a time
set idealCell [ember::bitcell::describe ideal_cell [file join $here cases ideal_cell.sp] \
    {bl BL blb BLB wl WL vdd VDD vss VSS}]
set idealDir [scratch bitcell_ideal]
ember::bitcell::writeDeck [file join $idealDir deck] $idealCell tt \
    [writeText [file join $idealDir header.sp] "* no models\n"] {1.2} ideal {- {}}
set idealResults [ember::spice::results [ember::spice::run [file join $idealDir deck] deck.sp]]

proc damaged {name value} {
    set results $::idealResults
    if {$value eq "-"} {
        dict unset results $name
    } else {
        dict set results $name $value
    }
    ember::bitcell::figures $results {1.2}
}

test bitcell-figures-1 {the undamaged results give figures and a point count} -body {
    set figures [ember::bitcell::figures $idealResults {1.2}]
    list [llength [dict get $figures rows]] [expr {[dict get $figures points] > 5000}]
} -result {18 1}

test bitcell-figures-2 {a missing result fails} -body {
    damaged v0_noise_hold_q1_after -
} -returnCodes error -result "the deck reported no v0_noise_hold_q1_after"

test bitcell-figures-3 {a fine sweep that starts on the new state fails} -body {
    damaged v0_noise_read_q0_start 0.5
} -returnCodes error -match glob -result "sweep v0_noise_read_q0 at 1.2 V does not run from the old state*"

test bitcell-figures-4 {a sweep whose largest step is too small to be a flip fails} -body {
    damaged v0_bl_wtp_q1_coarse_jump 0.29
} -returnCodes error -match glob -result "*does not flip the cell*"

test bitcell-figures-5 {a sweep with two equal largest steps fails} -body {
    damaged v0_noise_hold_q0_count 2
} -returnCodes error -match glob -result "*has 2 equal largest steps"

test bitcell-figures-6 {a fine flip outside its coarse bracket fails} -body {
    damaged v0_noise_hold_q1_before 0.6
} -returnCodes error -match glob -result "*outside its coarse bracket"

test bitcell-figures-7 {a butterfly that ends inside a lobe fails} -body {
    damaged v0_square_read_last 0.01
} -returnCodes error -match glob -result "the read butterfly at 1.2 V does not end outside both lobes"

test bitcell-figures-8 {a lobe that is gone above the flip fails} -body {
    damaged v0_square_write_q1_q1 0
} -returnCodes error -match glob -result "the old lobe q1 has vanished 16 mV above*"

test bitcell-figures-9 {a lobe still present below the flip fails} -body {
    damaged v0_square_wtp_q0_below 0.0001
} -returnCodes error -match glob -result "the old lobe q0 is still present 16 mV below*"

test bitcell-figures-10 {a window that cut into a lobe fails} -body {
    damaged v0_square_wtp_q1_window_faults 1
} -returnCodes error -match glob -result "the lobe window q1*"

test bitcell-figures-11 {a bisection left wider than 0.5 mV fails} -body {
    damaged v0_square_wtp_q1_width 0.0006
} -returnCodes error -match glob -result "*did not close to 0.5 mV"

test bitcell-figures-15 {a fine flip whose step is not one fine step fails} -body {
    damaged v0_noise_read_q1_width 0.001
} -returnCodes error -match glob -result "the fine flip v0_noise_read_q1 at 1.2 V is not bracketed to one fine step of 0.5 mV"

test bitcell-figures-12 {lobes of one sign fail} -body {
    damaged v0_square_hold_q0 0.1
} -returnCodes error -match glob -result "*one of each sign"

test bitcell-gaps-1 {gaps are printed per supply, and per write direction} -body {
    set figures [ember::bitcell::figures $idealResults {1.2}]
    lmap gap [ember::bitcell::gaps [dict get $figures rows] {1.2}] {lindex $gap 1}
} -result {read_snm_gap_mv hold_snm_gap_mv wtp_gap_mv wtp_gap_mv}

test bitcell-bench-1 {the bench refuses to run outside signoff} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    exec tclsh [file join $here .. bin ember] bench sram6t
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*SIGNOFF_HEADER is not set*"

test bitcell-bench-2 {the bench refuses a corner the kit lacks} -setup {
    set dir [scratch bitcell_bench_nokit]
    array set ::env [list SIGNOFF_HEADER [writeText $dir/header.spice "* none\n"] \
        SIGNOFF_NETLIST [file join $here .. cells sram6t.sp] SIGNOFF_CORNER nokit \
        SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 SIGNOFF_DIR $dir]
} -body {
    exec tclsh [file join $here .. bin ember] bench sram6t
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -returnCodes error -match glob -result "*unknown corner 'nokit'*"

test bitcell-bench-3 {the bench refuses a supply that is not the header's} -setup {
    set dir [scratch bitcell_bench_supply]
    array set ::env [list SIGNOFF_HEADER [writeText $dir/header.spice "* none\n"] \
        SIGNOFF_NETLIST [file join $here .. cells sram6t.sp] SIGNOFF_CORNER ss \
        SIGNOFF_PROCESS ss SIGNOFF_VDD 1.2 SIGNOFF_TEMP 125 SIGNOFF_DIR $dir]
} -body {
    exec tclsh [file join $here .. bin ember] bench sram6t
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -returnCodes error -match glob -result "*nom_voltage 1.08 V*"

test bitcell-figures-13 {a butterfly without a lobe for each state fails} -body {
    damaged v0_square_read_changes 1
} -returnCodes error -result "the read butterfly at 1.2 V changes sign 1 times where a lobe for each state needs 3: one state has no margin"

test bitcell-figures-14 {a flip that the old state survives fails} -body {
    damaged v0_bl_wtp_q0_confirm -0.5
} -returnCodes error -match glob -result "the old state still holds just past the flip v0_bl_wtp_q0*"

# Moving both right-hand trip points to 0.15 V, below the read level of
# 0.2 V, leaves the state Q = 0 without a read margin.
test bitcell-unstable-1 {a cell with no read margin for one state fails by name} -body {
    set dir [scratch bitcell_unstable]
    ember::bitcell::runSample [file join $dir deck] $idealCell tt \
        [writeText [file join $dir header.sp] "* no models\n"] {1.2} unstable {xnr -0.3 xpr 0.3}
} -returnCodes error -match glob -result "*one state has no margin"

# Direction of a shift, one deck each with the kit at tt and 1.2 V
proc ttFigures {name shifts} {
    set dir [scratch bitcell_direction_$name]
    set header [writeText [file join $dir header.sp] [ember::kit::spiceHeader tt]]
    set result [ember::bitcell::runSample [file join $dir deck] [ember::bitcell::describe sram6t] \
        tt $header {1.2} $name $shifts]
    set figures {}
    foreach row [dict get $result rows] {
        lassign $row vdd metric method value
        dict set figures $metric $method $value
    }
    return $figures
}

set ttFresh [ttFigures fresh {}]

test bitcell-direction-1 {+0.1 V on both 6T pull-downs lowers the read SNM by both methods} -body {
    set aged [ttFigures pull_downs {xnl 0.1 xnr 0.1}]
    lmap method {square noise} {
        expr {[dict get $aged read_snm $method] < [dict get $ttFresh read_snm $method] - 0.005}
    }
} -result {1 1}

test bitcell-direction-2 {+0.1 V on the Q-side pull-up raises the WTP of writing Q from 1 to 0} -body {
    set aged [ttFigures q_pull_up {xpl 0.1}]
    lmap method {square noise} {
        expr {[dict get $aged wtp_q1 $method] > [dict get $ttFresh wtp_q1 $method] + 0.005}
    }
} -result {1 1}

# Trend figures by hand. Square: the read SNM loses 10% and 5%, the hold
# SNM gains 2% and 0%, the WTP gains 5% and 2.5% at 1.2 and 1.5 V. Noise:
# the read SNM loses 5% and 2%, the hold SNM nothing, the WTP gains 1%.
proc trendRows {values} {
    set rows {}
    foreach {vdd metric square noise} $values {
        lappend rows [list $vdd $metric square $square] [list $vdd $metric noise $noise]
    }
    return $rows
}

set trendFresh [trendRows {
    1.2 read_snm 0.250 0.250 1.2 hold_snm 0.480 0.480 1.2 wtp 0.400 0.400
    1.5 read_snm 0.300 0.300 1.5 hold_snm 0.550 0.550 1.5 wtp 0.480 0.480
}]
set trendAged [trendRows {
    1.2 read_snm 0.225 0.2375 1.2 hold_snm 0.4896 0.480 1.2 wtp 0.420 0.404
    1.5 read_snm 0.285 0.294 1.5 hold_snm 0.550 0.550 1.5 wtp 0.492 0.4848
}]

test bitcell-trends-1 {trend figures equal the hand values, per supply and method} -body {
    lmap trend [ember::bitcell::trends $trendFresh $trendAged {1.2 1.5}] {
        lassign $trend vdd figure method value
        list $vdd $figure $method [format %.6f $value]
    }
} -result {{1.2 read_minus_hold_loss_pct square 12.000000} {1.2 wtp_gain_pct square 5.000000} {1.5 read_minus_hold_loss_pct square 5.000000} {1.5 wtp_gain_pct square 2.500000} {1.2 nominal_minus_high_vdd_loss_pct square 5.000000} {1.2 read_minus_hold_loss_pct noise 5.000000} {1.2 wtp_gain_pct noise 1.000000} {1.5 read_minus_hold_loss_pct noise 2.000000} {1.5 wtp_gain_pct noise 1.000000} {1.2 nominal_minus_high_vdd_loss_pct noise 3.000000}}

test bitcell-trends-2 {a change from a figure that is not positive or not a number fails} -body {
    list [catch {ember::changePercent 0 0.1} message] $message \
        [catch {ember::changePercent 0.25 {}} message] $message
} -result {1 {a fresh figure of 0 mV is not positive, so it has no relative change} 1 {figure '' is not a number}}

test bitcell-trends-3 {a missing aged figure fails} -body {
    ember::bitcell::trends $trendFresh [lrange $trendAged 2 end] {1.2 1.5}
} -returnCodes error -result "no read_snm by square at 1.2 V"

# The access devices decide the sign of the aged read SNM. With every
# device at its 50:50 row the read SNM rises; with the word-line gates
# fresh, as the nominal profile has them, it falls and the WTP rises.
test bitcell-profile-sign-1 {every device at 50:50 raises the 6T read SNM} -body {
    set table [ember::dutytable::read]
    set shifts {}
    foreach device [dict get [ember::bitcell::describe sram6t] devices] {
        dict set shifts [dict get $device name] \
            [ember::dutytable::shift $table [dict get $device polarity] 0.5 [dict get $device name]]
    }
    set aged [ttFigures every_device $shifts]
    puts [format "bitcell-profile-sign-1: read SNM %s mV against %s mV fresh, WTP %s mV against %s mV (largest square)" \
        [ember::mv [dict get $aged read_snm square]] [ember::mv [dict get $ttFresh read_snm square]] \
        [ember::mv [dict get $aged wtp square]] [ember::mv [dict get $ttFresh wtp square]]]
    lmap method {square noise} {
        expr {[dict get $aged read_snm $method] > [dict get $ttFresh read_snm $method]}
    }
} -result {1 1}

test bitcell-profile-sign-2 {the nominal profile lowers the 6T read SNM and raises its WTP by over 5%} -body {
    set aged [ttFigures nominal [ember::shifts::table [ember::bitcell::describe sram6t] nominal]]
    lmap method {square noise} {
        list [expr {[dict get $aged read_snm $method] < [dict get $ttFresh read_snm $method] - 0.005}] \
            [expr {[dict get $aged wtp $method] > 1.05 * [dict get $ttFresh wtp $method]}]
    }
} -result {{1 1} {1 1}}

# The bisection's ends are kept to six digits, so its width may exceed
# the bisection width by up to two units of the sixth digit and no more
test bitcell-figures-16 {a bisection width just inside its rounding passes, just past it fails} -body {
    set high [dict get $idealResults v0_square_wtp_q1_high]
    set unit [expr {10 ** (floor(log10(abs($high))) - 5)}]
    set width [ember::snm::bisectionWidth]
    list [catch {damaged v0_square_wtp_q1_width [expr {$width + 1.9 * $unit}]}] \
        [catch {damaged v0_square_wtp_q1_width [expr {$width + 2.1 * $unit}]}]
} -result {0 1}

# Ages of one deck

test bitcell-ages-1 {a deck's ages must be age and shift set pairs, and every shift names a device} -body {
    set cell [ember::bitcell::describe sram6t]
    list [catch {ember::bitcell::deckAges $cell {}} message] $message \
        [catch {ember::bitcell::deckAges $cell {1e8 {xpl 0.01} 3.156e8}} message] $message \
        [catch {ember::bitcell::deckAges $cell {1e8 {xzz 0.01}}} message] [string match "shift xzz names no device*" $message]
} -result {1 {a deck needs ages as age and shift set pairs, not ''} 1 {a deck needs ages as age and shift set pairs, not '1e8 {xpl 0.01} 3.156e8'} 1 1}

test bitcell-ages-2 {a later age sets every shift again with alterparam before its supplies, under names of its own} -body {
    set cell [ember::bitcell::describe sram6t]
    set ages [ember::bitcell::deckAges $cell {1e8 {xpl 0.02} 3.156e8 {xpl 0.03 xnr 0.01}}]
    set lines [split [ember::bitcell::control {1.2} {} $ages] \n]
    set second [lsearch -exact $lines "* age 1"]
    set alter [lsearch -all -inline -glob $lines alterparam*dvt*]
    list [llength $alter] [lindex $alter 0] [lsearch -inline -glob $alter *xnr*] \
        [expr {$second > 0 && [lsearch -glob [lrange $lines 0 $second] *a1_v0_*] < 0}] \
        [expr {[lsearch -glob [lrange $lines $second end] *a1_v0_noise_hold_q1*] > 0}] \
        [expr {[lsearch -glob [lrange $lines $second end] "*echo*EMBER v0_*"] < 0}]
} -result {6 {alterparam dvt_xpl=0.03} {alterparam dvt_xnr=0.01} 1 1 1}

test bitcell-ages-3 {the ten-year age of a two-age deck gives the figures of a deck of those shifts alone} -body {
    set cell [ember::bitcell::describe sram6t]
    set dir [scratch bitcell_ages_decks]
    set header [writeText [file join $dir header.sp] [ember::kit::spiceHeader tt]]
    set ages [ember::shifts::agesForSet $cell occupancy 1]
    set two [ember::bitcell::runAges [file join $dir two] $cell tt $header {1.2} occupancy $ages]
    set one [ember::bitcell::runAges [file join $dir one] $cell tt $header {1.2} occupancy [lrange $ages 2 3]]
    set first [ember::bitcell::runAges [file join $dir first] $cell tt $header {1.2} occupancy [lrange $ages 0 1]]
    set tenYears [lindex [dict get $two ages] 1]
    list [dict get $tenYears age] [expr {[dict get $tenYears rows] eq [dict get $one rows]}] \
        [expr {[dict get $two rows] eq [dict get $first rows]}] \
        [expr {[dict get $two rows] ne [dict get $one rows]}] \
        [expr {[dict get $two points] == [dict get $one points] + [dict get $first points]}]
} -result {3.156e8 1 1 1 1}

test bitcell-ages-4 {sample rows carry the age of each figure, and the deck row its sample and largest age} -body {
    set age1 [dict create age 1e8 rows {{1.2 read_snm square 0.24450}} points 100]
    set age2 [dict create age 3.156e8 rows {{1.2 read_snm square 0.24275}} points 120]
    set result [dict create ages [list $age1 $age2] points 220 seconds 7.5]
    list [ember::bitcell::sampleRows sram6t tt occupancy 4 $result] \
        [ember::bitcell::deckTable sram6t tt occupancy 4 $result]
} -result [list [list "sram6t\ttt\toccupancy\t4\t1e8\t1.2\tread_snm\tsquare\t244.50" \
    "sram6t\ttt\toccupancy\t4\t3.156e8\t1.2\tread_snm\tsquare\t242.75"] \
    "cell\tcorner\tset\tsample\tages\tdc_points\tdc_points_age\tseconds\nsram6t\ttt\toccupancy\t4\t2\t220\t120\t7.5\n"]

test bitcell-ages-5 {each set's ages: fresh at 0, the table at the aged point, a sample at both ages} -body {
    set cell [ember::bitcell::describe sram6t]
    set occupancy [ember::shifts::agesForSet $cell occupancy 7]
    set direct [ember::occupancy::shifts $cell nominal 7]
    list [ember::shifts::agesForSet $cell fresh] \
        [lindex [ember::shifts::agesForSet $cell table] 0] \
        [expr {[lindex [ember::shifts::agesForSet $cell table] 1] eq [ember::shifts::forSet $cell table]}] \
        [lmap {age shifts} $occupancy {set age}] \
        [expr {[lindex $occupancy 1] eq [dict get $direct 1e8] && [lindex $occupancy 3] eq [dict get $direct 3.156e8]}] \
        [catch {ember::shifts::agesForSet $cell occupancy} message] $message \
        [catch {ember::shifts::agesForSet $cell table 3} message] $message
} -result {{0 {}} 1e8 1 {1e8 3.156e8} 1 1 {set occupancy needs a sample number} 1 {set table has no samples, so -sample 3 does not apply}}

# Bench counts and the mean of samples

test bitcell-bench-4 {50 samples at every corner, as the Makefile counts them, and an unknown corner fails} -body {
    set makefile [ember::readFile [file join $here .. Makefile]]
    set makeCount [regexp -inline -line {^OCCUPANCY_COUNT := (\d+)$} $makefile]
    list [lmap corner {tt ss ff sf fs} {ember::bitcell::benchSamples $corner}] [lindex $makeCount 1] \
        [catch {ember::bitcell::benchSamples nokit}]
} -result {{50 50 50 50 50} 50 1}

test bitcell-bench-5 {EMBER_JOBS gives the job count, and 0, -2 or a word fail} -body {
    set saved [expr {[info exists ::env(EMBER_JOBS)] ? $::env(EMBER_JOBS) : ""}]
    try {
        set results {}
        foreach value {3 0 -2 two} {
            set ::env(EMBER_JOBS) $value
            lappend results [catch {ember::bitcell::jobs} message] $message
        }
        set ::env(EMBER_JOBS) ""
        lappend results [expr {[ember::bitcell::jobs] >= 1}]
    } finally {
        set ::env(EMBER_JOBS) $saved
    }
    return $results
} -result {0 3 1 {EMBER_JOBS is '0', not a whole number from 1} 1 {EMBER_JOBS is '-2', not a whole number from 1} 1 {EMBER_JOBS is 'two', not a whole number from 1} 1}

test bitcell-mean-1 {the mean of each figure over samples, by hand, in the order of the first sample} -body {
    # (0.24 + 0.26 + 0.25) / 3 = 0.25 and (0.40 + 0.43 + 0.46) / 3 = 0.43
    set samples {
        {{1.2 read_snm square 0.24} {1.2 wtp square 0.40}}
        {{1.2 wtp square 0.43} {1.2 read_snm square 0.26}}
        {{1.2 read_snm square 0.25} {1.2 wtp square 0.46}}
    }
    lmap row [ember::bitcell::meanRows $samples] {lreplace $row 3 3 [format %.6f [lindex $row 3]]}
} -result {{1.2 read_snm square 0.250000} {1.2 wtp square 0.430000}}

test bitcell-mean-2 {no samples, or a figure missing from one sample, fail} -body {
    list [catch {ember::bitcell::meanRows {}} message] $message \
        [catch {ember::bitcell::meanRows {{{1.2 wtp square 0.4} {1.2 read_snm square 0.2}} {{1.2 wtp square 0.4}}}} message] $message
} -result {1 {no samples to average} 1 {read_snm by square at 1.2 V is in 1 of 2 samples}}
