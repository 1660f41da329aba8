# Bit-cell stability decks, sample results and the signoff bench

namespace eval ::ember::bitcell {
    # port roles of each cell; the storage nodes are q and qb in every cell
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

    # bias of each role in each condition; a role the cell lacks is ignored
    variable conditions {
        hold   {wl 0 rwl 0 bl vdd blb vdd rbl vdd vdd vdd vss 0}
        read   {wl vdd rwl 0 bl vdd blb vdd rbl vdd vdd vdd vss 0}
        read8t {wl 0 rwl vdd bl vdd blb vdd rbl vdd vdd vdd vss 0}
        write  {wl vdd rwl 0 bl vdd blb vdd rbl vdd vdd vdd vss 0}
    }

    variable metrics {read_snm hold_snm wtp}
}

proc ::ember::bitcell::names {} {
    variable cells
    return [dict keys $cells]
}

# Cell description: parsed netlist, port roles and the read condition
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

# Nets of an instance, in port order, for a condition and some overrides
proc ::ember::bitcell::nets {cell condition {overrides {}}} {
    variable conditions
    set bias [dict merge [dict get $conditions $condition] $overrides]
    set result {}
    foreach port [dict get $cell ports] {
        lappend result [dict get $bias [dict get $cell roles $port]]
    }
    return $result
}

# The inverter devices: gate on one storage node, channel on the other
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
    set text [::ember::netlist::template $cell -name ${name}_dvt]
    append text [::ember::netlist::template $cell -name ${name}_ns \
        -ports [concat $ports q qb qi qbi] -gates [inverterGates $cell i]]
    foreach {node other} {q qb qb q} {
        set keep [::ember::netlist::onNet $cell $node]
        set gates {}
        foreach device [dict get $cell devices] {
            if {[dict get $device name] in $keep && [dict get $device gate] eq $other} {
                dict set gates [dict get $device name] in
            }
        }
        append text [::ember::netlist::template $cell -name ${name}_half_$node \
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
    set block 0
    foreach {prefix condition} [list nh hold nr $read] {
        incr block
        lappend lines "" ".if (block == $block)"
        lappend lines "* noise sources in series with the inverter inputs ($condition)"
        lappend lines "vn vn 0 0"
        lappend lines "x$prefix [nets $cell $condition] ${prefix}_q ${prefix}_qb ${prefix}_qi ${prefix}_qbi ${name}_ns"
        lappend lines "e${prefix}1 ${prefix}_qbi ${prefix}_qb vn 0 1"
        lappend lines "e${prefix}2 ${prefix}_qi ${prefix}_q vn 0 -1"
        lappend lines ".nodeset v(${prefix}_q)={nsq*vsup} v(${prefix}_qb)={(1-nsq)*vsup}"
        lappend lines ".endif"
    }
    lappend lines "" ".if (block == 3)"
    lappend lines "* write: one bit line swept, the cell closed"
    lappend lines "vwbl wbl 0 {vsup}" "vwblb wblb 0 {vsup}"
    lappend lines "xw [nets $cell write {bl wbl blb wblb}] ${name}_dvt"
    lappend lines ".nodeset v(xw.q)={nsw*vsup} v(xw.qb)={(1-nsw)*vsup}"
    lappend lines ".endif"
    foreach {block instances} [list 4 [list lh hold {} lr $read {}] 5 [list lw write {bl lwbl blb lwblb}]] {
        lappend lines "" ".if (block == $block)"
        lappend lines "* butterfly halves, each closed through u = (Q - QB)/sqrt2"
        lappend lines "vu u 0 0"
        if {$block == 5} {
            lappend lines "vlwbl lwbl 0 {vsup}" "vlwblb lwblb 0 {vsup}"
        }
        foreach {prefix condition overrides} $instances {
            set instanceNets [nets $cell $condition $overrides]
            lappend lines "x${prefix}_a $instanceNets ${prefix}_xa ${prefix}_ya ${name}_half_q"
            lappend lines "b${prefix}_a ${prefix}_xa 0 v=v(${prefix}_ya)-$sqrt2*v(u)"
            lappend lines "x${prefix}_b $instanceNets ${prefix}_tb ${prefix}_gb ${name}_half_qb"
            lappend lines "b${prefix}_b ${prefix}_tb 0 v=v(${prefix}_gb)+$sqrt2*v(u)"
            lappend lines "b${prefix}_d ${prefix}_d 0 v=(v(${prefix}_xa)+v(${prefix}_ya)-v(${prefix}_gb)-v(${prefix}_tb))/2"
        }
        lappend lines ".endif"
    }
    return [join $lines \n]\n
}

# Every metric, both methods, at one supply
proc ::ember::bitcell::supplyControl {index vdd} {
    set tag v$index
    set span $::ember::snm::bisectionSpan
    set lines [list "* supply $vdd V" "alterparam vsup=$vdd"]

    # noise source: up from -VDD holds Q = 1, down from +VDD holds Q = 0,
    # each with the nodeset of the state it holds
    foreach condition {hold read} prefix {nh nr} block {1 2} {
        foreach state {q1 q0} nodeset {1 0} from [list -$vdd $vdd] to [list $vdd -$vdd] down {0 1} {
            set name ${tag}_ns_${condition}_$state
            lappend lines "alterparam block=$block" "alterparam nsq=$nodeset" "reset"
            lappend lines {*}[::ember::snm::coarseSweep ${name}_coarse vn vn $from $to ${prefix}_q ${prefix}_qb]
            lappend lines {*}[::ember::snm::ifFlipped ${name}_coarse [concat \
                [::ember::snm::fineSweep $name ${name}_coarse vn vn $down ${prefix}_q ${prefix}_qb] \
                [::ember::snm::confirmFlip $name vn ${prefix}_q ${prefix}_qb]]]
        }
    }

    # bit-line sweeps: BL writes Q from 1 to 0, BLB writes it from 0 to 1
    foreach state {q1 q0} nodeset {1 0} source {vwbl vwblb} sweepNode {wbl wblb} {
        set name ${tag}_bl_wtp_$state
        lappend lines "alterparam block=3" "alterparam nsw=$nodeset" "reset"
        lappend lines "set ${name}_flipped = 0"
        lappend lines {*}[::ember::snm::coarseSweep ${name}_coarse $source $sweepNode $vdd -$vdd xw.q xw.qb]
        lappend lines {*}[::ember::snm::ifFlipped ${name}_coarse [concat \
            [::ember::snm::fineSweep $name ${name}_coarse $source $sweepNode 1 xw.q xw.qb] \
            [::ember::snm::confirmFlip $name $source xw.q xw.qb] \
            [list "let flip = (\$${name}_before + \$${name}_after) / 2" "set $name = \"\$&flip\""]]]
    }

    # largest square of hold and read
    lappend lines "alterparam block=4" "reset"
    lappend lines {*}[::ember::snm::squareSweep ${tag}_sq $vdd \
        [list [list ${tag}_sq_hold lh] [list ${tag}_sq_read lr]]]

    # vanishing lobe, searched within 16 mV of each bit-line flip. The sweep
    # above the flip only places the window, so it runs at the coarser step.
    lappend lines "alterparam block=5" "reset"
    foreach state {q1 q0} old {1 0} source {vlwbl vlwblb} other {vlwblb vlwbl} {
        set body [list "alter $other dc = $vdd"]
        lappend body "let anchor = \$${tag}_bl_wtp_$state + $span"
        lappend body "alter $source dc = \$&anchor"
        lappend body {*}[::ember::snm::squareSweep ${tag}_sq_write_$state $vdd \
            [list [list ${tag}_sq_write_$state lw]] $::ember::snm::anchorStep]
        lappend body "if changes = 3"
        foreach line [::ember::snm::lobeBisection ${tag}_sq_wtp_$state ${tag}_sq_write_$state lw \
                $source ${tag}_bl_wtp_$state $old $vdd] {
            lappend body "  $line"
        }
        lappend body "end"
        lappend lines {*}[::ember::snm::ifFlipped ${tag}_bl_wtp_$state $body]
    }
    return $lines
}

proc ::ember::bitcell::control {supplies} {
    set lines [list "set noaskquit"]
    set index 0
    foreach vdd $supplies {
        lappend lines {*}[supplyControl $index $vdd]
        incr index
    }
    lappend lines "echo \"EMBER done\"" "quit"
    return [join $lines \n]\n
}

# Writes the deck of one sample into its run folder
proc ::ember::bitcell::writeDeck {dir cell corner header supplies setName shifts} {
    ::ember::spice::prepare $dir
    set name [dict get $cell name]
    ::ember::writeFile [file join $dir templates.sp] \
        "* gate-source templates of $name\n[templates $cell]"
    ::ember::writeFile [file join $dir shifts.sp] \
        "* threshold shifts of set $setName, in volts\n[::ember::netlist::shiftParams $cell $shifts]"
    set deck [::ember::spice::fill [::ember::spice::template bitcell.sp] [list \
        @CELL@ $name @CORNER@ $corner @SET@ $setName \
        @HEADER@ [file normalize $header] @NETLIST@ [file normalize [dict get $cell path]] \
        @VDD@ [lindex $supplies 0] @BENCH@ [benchCircuits $cell] \
        @CONTROL@ [control $supplies]]]
    ::ember::writeFile [file join $dir deck.sp] $deck
    return [file join $dir deck.sp]
}

# Figures of one deck, in volts, with every consistency check of the sweeps
proc ::ember::bitcell::figures {results supplies} {
    set rows {}
    set points 0
    dict for {name value} $results {
        if {[string match *_points $name] || [string match *_npts $name]} {
            set count [expr {int($value)}]
            if {[string match *_window_points $name]} {
                set count [expr {$count * ($::ember::snm::bisectionSteps + 1)}]
            }
            incr points $count
        }
    }
    set index 0
    foreach vdd $supplies {
        set tag v$index
        set get [list apply {{results tag name} {
            if {![dict exists $results ${tag}_$name]} {
                error "the deck reported no ${tag}_$name"
            }
            return [dict get $results ${tag}_$name]
        }} $results $tag]

        # noise source and bit-line sweep
        foreach condition {hold read} {
            set flipQ1 [flip $get ns_${condition}_q1 1 $vdd]
            set flipQ0 [flip $get ns_${condition}_q0 0 $vdd]
            lappend rows [list $vdd ${condition}_snm_q1 noise $flipQ1]
            lappend rows [list $vdd ${condition}_snm_q0 noise [expr {-$flipQ0}]]
            lappend rows [list $vdd ${condition}_snm noise [::ember::snm::noiseMargin $flipQ1 $flipQ0]]
        }
        foreach state {q1 q0} old {1 0} {
            set noise($state) [flip $get bl_wtp_$state $old $vdd]
            lappend rows [list $vdd wtp_$state noise $noise($state)]
        }
        lappend rows [list $vdd wtp noise [::ember::snm::smaller $noise(q1) $noise(q0)]]

        # largest square
        foreach condition {hold read} {
            if {[{*}$get sq_${condition}_first] <= 0 || [{*}$get sq_${condition}_last] >= 0} {
                error "the $condition butterfly at $vdd V does not end outside both lobes"
            }
            lobes $get sq_$condition "the $condition butterfly" $vdd
            set lobeQ1 [{*}$get sq_${condition}_q1]
            set lobeQ0 [{*}$get sq_${condition}_q0]
            lappend rows [list $vdd ${condition}_snm_q1 square $lobeQ1]
            lappend rows [list $vdd ${condition}_snm_q0 square [expr {-$lobeQ0}]]
            lappend rows [list $vdd ${condition}_snm square [::ember::snm::squareMargin $lobeQ1 $lobeQ0]]
        }
        foreach state {q1 q0} {
            lobes $get sq_write_$state "the write butterfly 16 mV above the flip $state" $vdd
            set anchorLobe [{*}$get sq_write_${state}_$state]
            if {($state eq "q1" && $anchorLobe <= 0) || ($state eq "q0" && $anchorLobe >= 0)} {
                error "the old lobe $state has vanished 16 mV above the bit-line flip at $vdd V"
            }
            if {[{*}$get sq_wtp_${state}_below] > 0} {
                error "the old lobe $state is still present 16 mV below the bit-line flip at $vdd V"
            }
            if {[{*}$get sq_wtp_${state}_window_faults] != 0} {
                error "the lobe window $state at $vdd V cut into a lobe"
            }
            set high [{*}$get sq_wtp_${state}_hi]
            set low [{*}$get sq_wtp_${state}_lo]
            if {$high - $low > 0.00051 || $high < $low} {
                error "the lobe bisection $state at $vdd V did not close to 0.5 mV"
            }
            set square($state) [expr {($high + $low) / 2.0}]
            lappend rows [list $vdd wtp_$state square $square($state)]
        }
        lappend rows [list $vdd wtp square [::ember::snm::smaller $square(q1) $square(q0)]]
        incr index
    }
    return [dict create rows $rows points $points]
}

# One flip from its coarse and fine sweeps. The old state is Q = 1 when
# old is 1, so the state V(Q) - V(QB) must fall across the flip, and rise
# otherwise. The flip is the middle of the fine sweep's largest step.
proc ::ember::bitcell::flip {get name old vdd} {
    set sign [expr {$old ? 1 : -1}]
    foreach sweep [list ${name}_coarse $name] {
        if {[{*}$get ${sweep}_jump] < $vdd / 4.0} {
            error "sweep $sweep at $vdd V does not flip the cell: its largest step is [{*}$get ${sweep}_jump] V"
        }
        if {[{*}$get ${sweep}_count] != 1} {
            error "sweep $sweep at $vdd V has [{*}$get ${sweep}_count] equal largest steps"
        }
        if {$sign * [{*}$get ${sweep}_start] <= 0 || $sign * [{*}$get ${sweep}_end] >= 0} {
            error "sweep $sweep at $vdd V does not run from the old state to the new one"
        }
    }
    set coarseBefore [{*}$get ${name}_coarse_before]
    set coarseAfter [{*}$get ${name}_coarse_after]
    set before [{*}$get ${name}_before]
    set after [{*}$get ${name}_after]
    set low [expr {min($coarseBefore, $coarseAfter)}]
    set high [expr {max($coarseBefore, $coarseAfter)}]
    if {min($before, $after) < $low - 1e-9 || max($before, $after) > $high + 1e-9} {
        error "the fine flip $name at $vdd V lies outside its coarse bracket"
    }
    if {abs(abs($after - $before) - $::ember::snm::fineStep) > 1e-6} {
        error "the fine flip $name at $vdd V is not bracketed to one fine step"
    }
    if {$sign * [{*}$get ${name}_confirm] >= 0} {
        error "the old state still holds just past the flip $name at $vdd V, so the sweep flipped early"
    }
    return [expr {($before + $after) / 2.0}]
}

# A butterfly has a lobe for each state when d changes sign three times
proc ::ember::bitcell::lobes {get name what vdd} {
    set changes [{*}$get ${name}_changes]
    if {$changes != 3} {
        error "$what at $vdd V changes sign $changes times where a lobe for each state needs 3: one state has no margin"
    }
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

# Gap figures of the locked rows, one per supply (and per write direction)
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

# One deck: write, run, read
proc ::ember::bitcell::runSample {dir cell corner header supplies setName shifts} {
    set deck [writeDeck $dir $cell $corner $header $supplies $setName $shifts]
    set started [clock milliseconds]
    set log [::ember::spice::run $dir [file tail $deck]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set result [figures [::ember::spice::results $log] $supplies]
    dict set result seconds $seconds
    dict set result gaps [gaps [dict get $result rows] $supplies]
    return $result
}

proc ::ember::bitcell::sampleRows {cellName corner setName sample result} {
    set lines {}
    foreach row [dict get $result rows] {
        lassign $row vdd metric method value
        lappend lines [join [list $cellName $corner $setName $sample $vdd $metric $method \
            [format %.2f [expr {$value * 1000.0}]]] \t]
    }
    return $lines
}

proc ::ember::bitcell::sampleHeader {} {
    return [join {cell corner set sample vdd_v metric method value_mv} \t]
}
