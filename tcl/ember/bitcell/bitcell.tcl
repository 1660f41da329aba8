# Bit-cell stability decks, sample results and the signoff bench

namespace eval ::ember::bitcell {
    # occupancy samples of the full signoff bench at every corner, and of make
    # unless SAMPLES or the CI sample is given (the Makefile's count)
    variable benchSamples 50

    # port roles of each cell
    variable cells {
        sram6t {
            file cells/sram6t.sp
            roles {bl BL blb BLB wl WL vdd VDD vss VSS}
        }
        sram8t {
            file cells/sram8t.sp
            roles {bl WBL blb WBLB wl WWL rbl RBL rwl RWL vdd VDD vss VSS}
        }
    }

    # bias of each role
    variable conditions {
        hold   {wl 0 rwl 0 bl vdd blb vdd rbl vdd vdd vdd vss 0}
        read   {wl vdd rwl 0 bl vdd blb vdd rbl vdd vdd vdd vss 0}
        read8t {wl 0 rwl vdd bl vdd blb vdd rbl vdd vdd vdd vss 0}
        write  {wl vdd rwl 0 bl vdd blb vdd rbl vdd vdd vdd vss 0}
    }
}

proc ::ember::bitcell::names {} {
    variable cells
    return [dict keys $cells]
}

proc ::ember::bitcell::describe {name {path ""} {roles ""}} {
    variable cells
    if {$path eq "" || $roles eq ""} {
        if {![dict exists $cells $name]} {
            error "unknown bit cell $name: the cells are [join [names] {, }]"
        }
        if {$path eq ""} {
            set path [file join $::ember::root [dict get $cells $name file]]
        }
        if {$roles eq ""} {
            set roles [dict get $cells $name roles]
        }
    }
    set cell [::ember::netlist::parse $path $name]
    set byPort {}
    dict for {role port} $roles {
        set port [string tolower $port]
        if {$port ni [dict get $cell ports]} {
            error "bit cell $name has no port $port for role $role"
        }
        dict set byPort $port $role
    }
    foreach port [dict get $cell ports] {
        if {![dict exists $byPort $port]} {
            error "port $port of bit cell $name has no role"
        }
    }
    foreach node {q qb} {
        if {![llength [::ember::netlist::onNet $cell $node]]} {
            error "bit cell $name has no storage node $node"
        }
    }
    dict set cell roles $byPort
    dict set cell path $path
    dict set cell read [expr {[dict exists $roles rwl] ? "read8t" : "read"}]
    return $cell
}

proc ::ember::bitcell::nets {cell condition {overrides {}}} {
    variable conditions
    set bias [dict merge [dict get $conditions $condition] $overrides]
    set result {}
    foreach port [dict get $cell ports] {
        lappend result [dict get $bias [dict get $cell roles $port]]
    }
    return $result
}

# inverter gate nodes
proc ::ember::bitcell::inverterGates {cell suffix} {
    set map {}
    foreach {node other} {q qb qb q} {
        foreach name [::ember::netlist::onNet $cell $node] {
            foreach device [dict get $cell devices] {
                if {[dict get $device name] eq $name && [dict get $device gate] eq $other} {
                    dict set map $name $other$suffix
                }
            }
        }
    }
    return $map
}

proc ::ember::bitcell::templates {cell} {
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    set text [::ember::netlist::gateSubcircuit $cell -name ${name}_dvt]
    append text [::ember::netlist::gateSubcircuit $cell -name ${name}_noise \
        -ports [concat $ports q qb qi qbi] -gates [inverterGates $cell i]]
    foreach {node other} {q qb qb q} {
        set keep [::ember::netlist::onNet $cell $node]
        set gates {}
        foreach device [dict get $cell devices] {
            if {[dict get $device name] in $keep && [dict get $device gate] eq $other} {
                dict set gates [dict get $device name] in
            }
        }
        append text [::ember::netlist::gateSubcircuit $cell -name ${name}_half_$node \
            -ports [concat $ports in $node] -keep $keep -gates $gates]
    }
    return $text
}

# Bench circuits, one block each. A block is enabled by the parameter
# block, because two bistable cells in one solve disturb each other: the
# convergence aids that one flip calls up can throw the other cell over.
proc ::ember::bitcell::benchCircuits {cell} {
    set name [dict get $cell name]
    set read [dict get $cell read]
    set sqrt2 $::ember::snm::sqrt2
    set lines {}
    lappend lines "vsup vdd 0 {vsup}"

    # noise-source benches
    set block 0
    foreach {prefix condition} [list noise_hold hold noise_read $read] {
        incr block
        lappend lines "" ".if (block == $block)"
        lappend lines "vn vn 0 0"
        lappend lines "x$prefix [nets $cell $condition] ${prefix}_q ${prefix}_qb ${prefix}_qi ${prefix}_qbi ${name}_noise"
        lappend lines "e${prefix}_qb ${prefix}_qbi ${prefix}_qb vn 0 1"
        lappend lines "e${prefix}_q ${prefix}_qi ${prefix}_q vn 0 -1"
        lappend lines ".nodeset v(${prefix}_q)={nodeset_q*vsup} v(${prefix}_qb)={(1-nodeset_q)*vsup}"
        lappend lines ".endif"
    }

    # write bench
    lappend lines "" ".if (block == 3)"
    lappend lines "vwbl wbl 0 {vsup}" "vwblb wblb 0 {vsup}"
    lappend lines "xwrite [nets $cell write {bl wbl blb wblb}] ${name}_dvt"
    lappend lines ".nodeset v(xwrite.q)={nodeset_write*vsup} v(xwrite.qb)={(1-nodeset_write)*vsup}"
    lappend lines ".endif"

    # rotated butterfly halves
    foreach {block pairs} [list 4 [list half_hold hold {} half_read $read {}] \
            5 [list half_write write {bl half_wbl blb half_wblb}]] {
        lappend lines "" ".if (block == $block)"
        lappend lines "vu u 0 0"
        if {$block == 5} {
            lappend lines "vhalf_wbl half_wbl 0 {vsup}" "vhalf_wblb half_wblb 0 {vsup}"
        }
        foreach {prefix condition overrides} $pairs {
            set instanceNets [nets $cell $condition $overrides]
            lappend lines "x${prefix}_a $instanceNets ${prefix}_a_in ${prefix}_a_out ${name}_half_q"
            lappend lines "b${prefix}_a ${prefix}_a_in 0 v=v(${prefix}_a_out)-$sqrt2*v(u)"
            lappend lines "x${prefix}_b $instanceNets ${prefix}_b_in ${prefix}_b_out ${name}_half_qb"
            lappend lines "b${prefix}_b ${prefix}_b_in 0 v=v(${prefix}_b_out)+$sqrt2*v(u)"
            lappend lines "b${prefix}_d ${prefix}_d 0 v=(v(${prefix}_a_in)+v(${prefix}_a_out)-v(${prefix}_b_out)-v(${prefix}_b_in))/2"
        }
        lappend lines ".endif"
    }
    return [join $lines \n]\n
}

# bench devices by block
proc ::ember::bitcell::benchDevices {cell} {
    set all [lmap device [dict get $cell devices] {dict get $device name}]
    set onQ [::ember::netlist::onNet $cell q]
    set onQb [::ember::netlist::onNet $cell qb]
    set blocks {}
    foreach {block instances} [list 1 {xnoise_hold all} 2 {xnoise_read all} 3 {xwrite all} \
            4 {xhalf_hold_a q xhalf_hold_b qb xhalf_read_a q xhalf_read_b qb} \
            5 {xhalf_write_a q xhalf_write_b qb}] {
        set devices {}
        foreach {instance kept} $instances {
            set names [dict get [dict create all $all q $onQ qb $onQb] $kept]
            foreach name $names {
                lappend devices [list $instance $name]
            }
        }
        dict set blocks $block $devices
    }
    return $blocks
}

# one supply, every metric
proc ::ember::bitcell::supplyControl {index vdd {adjust {}} {prefix ""}} {
    set tag ${prefix}v$index
    set span $::ember::snm::bisectionSpan
    set lines [list "* supply $vdd V" "alterparam vsup=$vdd"]

    # noise sources, each state from its nodeset
    foreach condition {hold read} block {1 2} {
        foreach state {q1 q0} nodeset {1 0} from [list -$vdd $vdd] to [list $vdd -$vdd] {
            lappend lines "alterparam block=$block" "alterparam nodeset_q=$nodeset" \
                {*}[reset $block $adjust]
            lappend lines {*}[::ember::snm::flipSweeps ${tag}_noise_${condition}_$state vn vn \
                $from $to noise_${condition}_q noise_${condition}_qb]
        }
    }

    # bit-line writes, both directions
    foreach state {q1 q0} nodeset {1 0} source {vwbl vwblb} sweepNode {wbl wblb} {
        set name ${tag}_bl_wtp_$state
        lappend lines "alterparam block=3" "alterparam nodeset_write=$nodeset" {*}[reset 3 $adjust]
        lappend lines "set ${name}_flipped = 0"
        lappend lines {*}[::ember::snm::flipSweeps $name $source $sweepNode $vdd -$vdd \
            xwrite.q xwrite.qb [list "let flip = (\$${name}_before + \$${name}_after) / 2" \
                "set $name = \"\$&flip\""]]
    }

    # largest square of hold and read
    lappend lines "alterparam block=4" {*}[reset 4 $adjust]
    lappend lines {*}[::ember::snm::squareSweep ${tag}_square $vdd \
        [list [list ${tag}_square_hold half_hold] [list ${tag}_square_read half_read]]]

    # Vanishing lobe, searched within one span of each bit-line flip. The
    # sweep above the flip only places the window, so it runs at a coarser step.
    lappend lines "alterparam block=5" {*}[reset 5 $adjust]
    foreach state {q1 q0} old {1 0} source {vhalf_wbl vhalf_wblb} other {vhalf_wblb vhalf_wbl} {
        set body [list "alter $other dc = $vdd"]
        lappend body "let anchor = \$${tag}_bl_wtp_$state + $span"
        lappend body "alter $source dc = \$&anchor"
        lappend body {*}[::ember::snm::squareSweep ${tag}_square_write_$state $vdd \
            [list [list ${tag}_square_write_$state half_write]] $::ember::snm::anchorStep]
        lappend body "if changes = 3"
        foreach line [::ember::snm::lobeBisection ${tag}_square_wtp_$state ${tag}_square_write_$state \
                half_write $source ${tag}_bl_wtp_$state $old $vdd] {
            lappend body "  $line"
        }
        lappend body "end"
        lappend lines {*}[::ember::snm::ifFlipped ${tag}_bl_wtp_$state $body]
    }
    return $lines
}

# A reset rebuilds the circuit from the netlist, so instance changes made
# with alter are lost. The command prefix adjust, given the block, returns
# the lines that make them again.
proc ::ember::bitcell::reset {block adjust} {
    set lines [list reset]
    if {[llength $adjust]} {
        lappend lines {*}[{*}$adjust $block]
    }
    return $lines
}

# Every supply at each age. The first age takes the shifts of shifts.sp, and
# each later one sets every shift again with alterparam, which the resets of
# its blocks then apply.
proc ::ember::bitcell::control {supplies {adjust {}} {ages {}}} {
    set lines [list "set noaskquit"]
    set ageIndex 0
    foreach age [expr {[llength $ages] ? $ages : [list {}]}] {
        set prefix [agePrefix $ageIndex]
        if {$ageIndex > 0} {
            lappend lines "* age $ageIndex" {*}[dict get $age alter]
        }
        set index 0
        foreach vdd $supplies {
            lappend lines {*}[supplyControl $index $vdd $adjust $prefix]
            incr index
        }
        incr ageIndex
    }
    lappend lines "echo \"EMBER done\"" "quit"
    return [join $lines \n]\n
}

# result names of the first age start v0_, those of age k ak_v0_
proc ::ember::bitcell::agePrefix {index} {
    return [expr {$index ? "a${index}_" : ""}]
}

# Ages of a deck as {age shifts} pairs, each checked against the cell
proc ::ember::bitcell::deckAges {cell ages} {
    if {![llength $ages] || [llength $ages] % 2} {
        error "a deck needs ages as age and shift set pairs, not '$ages'"
    }
    set result {}
    foreach {age shifts} $ages {
        set params [::ember::netlist::shiftParams $cell $shifts]
        set alter [lmap line [split [string trim $params] \n] {regsub {^\.param } $line {alterparam }}]
        lappend result [dict create age $age params $params alter $alter]
    }
    return $result
}

proc ::ember::bitcell::writeDeck {dir cell corner header supplies setName ages {adjust {}}} {
    ::ember::spice::prepare $dir
    set name [dict get $cell name]
    set ages [deckAges $cell $ages]
    ::ember::writeFile [file join $dir templates.sp] \
        "* gate-source templates of $name\n[templates $cell]"
    ::ember::writeFile [file join $dir shifts.sp] \
        "* threshold shifts of set $setName at age [dict get [lindex $ages 0] age], in volts\n[dict get [lindex $ages 0] params]"
    set deck [::ember::spice::fill [::ember::spice::deckTemplate bitcell.sp] [list \
        @CELL@ $name @CORNER@ $corner @SET@ $setName \
        @HEADER@ [file normalize $header] @NETLIST@ [file normalize [dict get $cell path]] \
        @VDD@ [lindex $supplies 0] @BENCH@ [benchCircuits $cell] \
        @CONTROL@ [control $supplies $adjust $ages]]]
    ::ember::writeFile [file join $dir deck.sp] $deck
    return [file join $dir deck.sp]
}

# figures of one age of a deck
proc ::ember::bitcell::figures {results supplies {prefix ""}} {
    set rows {}
    set index 0
    foreach vdd $supplies {
        lappend rows {*}[noiseFigures $results ${prefix}v$index $vdd]
        lappend rows {*}[squareFigures $results ${prefix}v$index $vdd]
        incr index
    }
    set own [dict filter $results key ${prefix}v*]
    return [dict create rows $rows points [::ember::snm::pointCount $own]]
}

# noise sources and bit lines
proc ::ember::bitcell::noiseFigures {results tag vdd} {
    set rows {}
    foreach condition {hold read} {
        set flipQ1 [::ember::snm::readFlip $results ${tag}_noise_${condition}_q1 1 $vdd]
        set flipQ0 [::ember::snm::readFlip $results ${tag}_noise_${condition}_q0 0 $vdd]
        lappend rows [list $vdd ${condition}_snm_q1 noise $flipQ1]
        lappend rows [list $vdd ${condition}_snm_q0 noise [expr {-$flipQ0}]]
        lappend rows [list $vdd ${condition}_snm noise [::ember::snm::noiseMargin $flipQ1 $flipQ0]]
    }
    foreach state {q1 q0} old {1 0} {
        set flip($state) [::ember::snm::readFlip $results ${tag}_bl_wtp_$state $old $vdd]
        lappend rows [list $vdd wtp_$state noise $flip($state)]
    }
    lappend rows [list $vdd wtp noise [::ember::snm::smaller $flip(q1) $flip(q0)]]
    return $rows
}

# butterfly and vanishing lobes
proc ::ember::bitcell::squareFigures {results tag vdd} {
    set rows {}
    foreach condition {hold read} {
        lassign [::ember::snm::readLobes $results ${tag}_square_$condition \
            "the $condition butterfly" $vdd] lobeQ1 lobeQ0
        lappend rows [list $vdd ${condition}_snm_q1 square $lobeQ1]
        lappend rows [list $vdd ${condition}_snm_q0 square [expr {-$lobeQ0}]]
        lappend rows [list $vdd ${condition}_snm square [::ember::snm::squareMargin $lobeQ1 $lobeQ0]]
    }
    foreach state {q1 q0} {
        set vanishing($state) [::ember::snm::readVanishing $results ${tag}_square_wtp_$state \
            ${tag}_square_write_$state $state $vdd]
        lappend rows [list $vdd wtp_$state square $vanishing($state)]
    }
    lappend rows [list $vdd wtp square [::ember::snm::smaller $vanishing(q1) $vanishing(q0)]]
    return $rows
}

proc ::ember::bitcell::value {rows vdd metric method} {
    foreach row $rows {
        lassign $row rowVdd rowMetric rowMethod value
        if {$rowVdd == $vdd && $rowMetric eq $metric && $rowMethod eq $method} {
            return $value
        }
    }
    error "no $metric by $method at $vdd V"
}

# gaps of the locked rows
proc ::ember::bitcell::gaps {rows supplies} {
    set gaps {}
    foreach vdd $supplies {
        foreach metric {read_snm hold_snm} {
            lappend gaps [list $vdd ${metric}_gap_mv [::ember::snm::gapMv \
                [value $rows $vdd $metric square] [value $rows $vdd $metric noise]]]
        }
        foreach metric {wtp_q1 wtp_q0} {
            lappend gaps [list $vdd wtp_gap_mv [::ember::snm::gapMv \
                [value $rows $vdd $metric square] [value $rows $vdd $metric noise]]]
        }
    }
    return $gaps
}

# write, run and read
proc ::ember::bitcell::runSample {dir cell corner header supplies setName shifts {adjust {}}} {
    return [runAges $dir $cell $corner $header $supplies $setName [list - $shifts] $adjust]
}

# One deck for every age of a sample. The result holds each age's rows,
# gaps and points under ages, and those of the first age at the top.
proc ::ember::bitcell::runAges {dir cell corner header supplies setName ages {adjust {}}} {
    set deck [writeDeck $dir $cell $corner $header $supplies $setName $ages $adjust]
    set started [clock milliseconds]
    set log [::ember::spice::run $dir [file tail $deck]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [deckResult [::ember::spice::results $log] $supplies $ages $seconds]
}

# Decks of several samples run side by side, each {dir cell corner header
# supplies setName ages}. The results come back in the order given.
proc ::ember::bitcell::runBatch {decks jobs} {
    set runs {}
    foreach deck $decks {
        lassign $deck dir cell corner header supplies setName ages
        set path [writeDeck $dir $cell $corner $header $supplies $setName $ages]
        lappend runs [list $dir [file tail $path]]
    }
    set results {}
    foreach deck $decks run [::ember::spice::runMany $runs $jobs] {
        lassign $deck dir cell corner header supplies setName ages
        lassign $run log seconds
        lappend results [deckResult [::ember::spice::results $log] $supplies $ages $seconds]
    }
    return $results
}

proc ::ember::bitcell::deckResult {results supplies ages seconds} {
    set byAge {}
    set index 0
    set points 0
    foreach {age shifts} $ages {
        set figures [figures $results $supplies [agePrefix $index]]
        dict set figures age $age
        dict set figures gaps [gaps [dict get $figures rows] $supplies]
        lappend byAge $figures
        incr points [dict get $figures points]
        incr index
    }
    set first [lindex $byAge 0]
    return [dict create rows [dict get $first rows] gaps [dict get $first gaps] points $points \
        seconds $seconds ages $byAge]
}

proc ::ember::bitcell::sampleRows {cellName corner setName sample result} {
    set lines {}
    foreach age [dict get $result ages] {
        foreach row [dict get $age rows] {
            lassign $row vdd metric method value
            lappend lines [join [list $cellName $corner $setName $sample [dict get $age age] $vdd $metric \
                $method [format %.2f [expr {$value * 1000.0}]]] \t]
        }
    }
    return $lines
}

proc ::ember::bitcell::sampleHeader {} {
    return [join {cell corner set sample age_s vdd_v metric method value_mv} \t]
}

# deck count table, with the points of the largest age
proc ::ember::bitcell::deckTable {cellName corner setName sample result} {
    set header [join {cell corner set sample ages dc_points dc_points_age seconds} \t]
    set ages [dict get $result ages]
    set largest [tcl::mathfunc::max {*}[lmap age $ages {dict get $age points}]]
    set row [join [list $cellName $corner $setName $sample [llength $ages] [dict get $result points] \
        $largest [dict get $result seconds]] \t]
    return $header\n$row\n
}

# published trend figures
proc ::ember::bitcell::trends {freshRows agedRows supplies} {
    set trends {}
    foreach method {square noise} {
        foreach vdd $supplies {
            set readLoss [expr {-[::ember::changePercent [value $freshRows $vdd read_snm $method] \
                [value $agedRows $vdd read_snm $method]]}]
            set holdLoss [expr {-[::ember::changePercent [value $freshRows $vdd hold_snm $method] \
                [value $agedRows $vdd hold_snm $method]]}]
            lappend trends [list $vdd read_minus_hold_loss_pct $method [expr {$readLoss - $holdLoss}]]
            lappend trends [list $vdd wtp_gain_pct $method [::ember::changePercent \
                [value $freshRows $vdd wtp $method] [value $agedRows $vdd wtp $method]]]
        }
        set nominal [lindex $supplies 0]
        set high [lindex $supplies end]
        set nominalLoss [expr {-[::ember::changePercent [value $freshRows $nominal read_snm $method] \
            [value $agedRows $nominal read_snm $method]]}]
        set highLoss [expr {-[::ember::changePercent [value $freshRows $high read_snm $method] \
            [value $agedRows $high read_snm $method]]}]
        lappend trends [list $nominal nominal_minus_high_vdd_loss_pct $method [expr {$nominalLoss - $highLoss}]]
    }
    return $trends
}

proc ::ember::bitcell::benchSamples {corner {count ""}} {
    variable benchSamples
    ::ember::kit::corner $corner
    if {$count ne ""} {
        return [::ember::occupancy::sampleNumber $count]
    }
    return $benchSamples
}

# Decks that run side by side: EMBER_JOBS, else every core
proc ::ember::bitcell::jobs {} {
    if {[info exists ::env(EMBER_JOBS)] && $::env(EMBER_JOBS) ne ""} {
        set jobs $::env(EMBER_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "EMBER_JOBS is '$jobs', not a whole number from 1"
        }
        return $jobs
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gave no core count: $count"
    }
    return $count
}

# Mean of each figure over samples, as rows of one sample
proc ::ember::bitcell::meanRows {samples} {
    if {![llength $samples]} {
        error "no samples to average"
    }
    set sums {}
    set order {}
    foreach rows $samples {
        foreach row $rows {
            lassign $row vdd metric method value
            set key [list $vdd $metric $method]
            if {![dict exists $sums $key]} {
                lappend order $key
            }
            dict lappend sums $key $value
        }
    }
    set result {}
    foreach key $order {
        set values [dict get $sums $key]
        if {[llength $values] != [llength $samples]} {
            error "[lindex $key 1] by [lindex $key 2] at [lindex $key 0] V is in [llength $values] of [llength $samples] samples"
        }
        lappend result [list {*}$key [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]]
    }
    return $result
}
