# The CI sample: one list in the Makefile, and the signoff configurations that judge it

set root [file dirname $here]

# A child make starts clean, whether or not the tests run under make's jobserver
set cleanMake [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL]

# A Makefile function or variable as make expands it, for the given scope
proc makeValue {text {scope ""} args} {
    set arguments [list {*}$::cleanMake make --no-print-directory -C $::root {*}$args]
    if {$scope ne ""} {
        lappend arguments SCOPE=$scope
    }
    lappend arguments "--eval=ember-show: ; @echo $text" ember-show
    return [string trim [exec {*}$arguments 2>@1]]
}

# Commands that make would run for a target from an empty build
proc makeCommands {target {scope ""}} {
    set arguments [list {*}$::cleanMake make --no-print-directory -C $::root -B -n]
    if {$scope ne ""} {
        lappend arguments SCOPE=$scope
    }
    return [split [exec {*}$arguments $target 2>@1] \n]
}

# Samples per corner and cell in make's plan, which must run 1 to N
proc occupancyPlan {lines} {
    set found {}
    foreach line $lines {
        if {![string match "*-set occupancy*" $line]} {
            continue
        }
        if {![regexp {bitcell -corner (\S+) -cell (\S+) -set occupancy -sample ([1-9][0-9]*)$} $line -> corner cell sample]} {
            error "make's plan has a garbled occupancy deck: $line"
        }
        dict lappend found [list $corner $cell] $sample
    }
    if {![dict size $found]} {
        error "make's plan has no occupancy decks"
    }
    return [dict map {place samples} $found {
        set sorted [lsort -integer $samples]
        set count [llength $sorted]
        if {[lindex $sorted 0] != 1 || [lindex $sorted end] != $count || [llength [lsort -unique $sorted]] != $count} {
            error "make's plan runs occupancy samples $sorted of [lindex $place 1] at [lindex $place 0], not 1 to $count"
        }
        set count
    }]
}

test sample-1 {the sample runs occupancy samples 1 to 3 at every corner, the whole product 50} -body {
    set sample [occupancyPlan [makeCommands build/bitcell/samples.tsv sample]]
    set full [occupancyPlan [makeCommands build/bitcell/samples.tsv]]
    list [lsort -unique [dict values $sample]] [dict size $sample] \
        [dict get $full {tt sram6t}] [dict get $full {tt sram8t}] [dict get $full {ss sram8t}] [dict get $full {fs sram6t}]
} -result {3 10 50 50 50 50}

test sample-2 {SAMPLES still overrides both scopes} -body {
    list [lsort -unique [dict values [occupancyPlan [makeCommands build/bitcell/samples.tsv sample]]]] \
        [makeValue {$(call occupancy_count,tt) $(call occupancy_count,ss)} sample SAMPLES=7] \
        [makeValue {$(call occupancy_count,tt) $(call occupancy_count,ss)} full SAMPLES=7]
} -result {3 {7 7} {7 7}}

test sample-3 {the sample keeps every cell at its pair corners and the corner cells elsewhere} -body {
    list [makeValue {$(call lib_cells,tt)} sample] [makeValue {$(call lib_cells,tt_eol)} sample] \
        [makeValue {$(call lib_cells,ss)} sample] [makeValue {$(call lib_cells,ff_eol)} sample] \
        [makeValue {$(call lib_cells,ss)}]
} -result {{sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1} {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1} {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1} {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1} {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1}}

test sample-4 {a scope other than full or sample stops make} -body {
    list [catch {makeValue {x} nokit} message] [string match "*SCOPE is 'nokit', and must be full or sample*" $message]
} -result {1 1}

test sample-5 {the bit-cell benches of CI run the Makefile's sample count, the full ones the default counts} -body {
    set count [makeValue {$(SAMPLE_COUNT)}]
    set sample [ember::readFile [file join $root signoff bitcells.toml]]
    set full [ember::readFile [file join $root signoff bitcells-full.toml]]
    list $count [regexp -all -inline -line {^command = "tclsh bin/ember bench \S+ -samples (\d+)"$} $sample] \
        [regexp -all -line {^command = "tclsh bin/ember bench \S+"$} $full] \
        [regexp -all -line {^command = } $full]
} -result {3 {{command = "tclsh bin/ember bench sram6t -samples 3"} 3 {command = "tclsh bin/ember bench sram8t -samples 3"} 3} 2 2}

test sample-6 {periphery-corners judges exactly the Makefile's corner cells, periphery-tt the built cells and periphery-full all seven} -body {
    set cells [makeValue {$(SAMPLE_CORNER_CELLS)}]
    set words {}
    foreach name {periphery-corners periphery-tt periphery-full} {
        set text [ember::readFile [file join $root signoff $name.toml]]
        regexp {\ncells = \[([^\]]*)\]} $text -> list
        lappend words [lmap word [split $list ", \n"] {
            if {$word eq ""} continue
            string trim $word \"
        }]
    }
    list [expr {[lindex $words 0] eq $cells}] [lindex $words 0] \
        [expr {[lindex $words 1] eq [makeValue {$(GRID_CELLS)}]}] [llength [lindex $words 2]]
} -result {1 {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1} 1 7}

test sample-7 {the CI configurations include the locked limits that hold their corners} -body {
    lmap name {bitcells bitcells-full periphery-tt periphery-corners periphery-full} {
        regexp -inline -line {^include = .*$} [ember::readFile [file join $root signoff $name.toml]]
    }
} -result {{{include = "signoff/bitcells.limits.toml"}} {{include = "signoff/bitcells.limits.toml"}} {{include = "signoff/periphery-tt.limits.toml"}} {{include = "signoff/periphery.limits.toml"}} {{include = "signoff/periphery.limits.toml"}}}

test sample-8 {the bench refuses a sample count past 200 or below 1 before it looks for signoff} -body {
    lmap count {0 201 three} {
        catch {exec tclsh [file join $root bin ember] bench sram6t -samples $count} message
        lindex [split $message \n] 0
    }
} -match glob -result {{ember: *'0'*} {ember: *201*} {ember: *'three'*}}

test sample-9 {the core count ignores OMP_NUM_THREADS and keeps the CPU affinity} -body {
    set full [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    set count [exec {*}$cleanMake OMP_NUM_THREADS=1 make --no-print-directory -C $root \
        "--eval=ember-show: ; @echo \$(CORE_COUNT)" ember-show]
    set pinned [exec {*}$cleanMake OMP_NUM_THREADS=1 taskset -c 0 make --no-print-directory -C $root \
        "--eval=ember-show: ; @echo \$(CORE_COUNT)" ember-show]
    list [expr {$count == $full}] $pinned
} -result {1 1}

# The plan rule of the Makefile, run in a scratch folder of its own
proc planRun {dir args} {
    exec {*}$::cleanMake make --no-print-directory -f [file join $::root Makefile] -C $dir {*}$args \
        build/bitcell/plan.txt 2>@1
    return [file join $dir build bitcell plan.txt]
}

test sample-10 {the plan file is rewritten only when the sample counts change} -body {
    set dir [scratch sample_plan]
    set path [planRun $dir]
    set first [ember::readFile $path]
    file mtime $path 1000000000
    planRun $dir
    set kept [file mtime $path]
    planRun $dir SAMPLES=7
    list $first $kept [expr {[file mtime $path] > 1000000000}] [ember::readFile $path]
} -result {{tt:50 ss:50 ff:50 sf:50 fs:50
} 1000000000 1 {tt:7 ss:7 ff:7 sf:7 fs:7
}}

test sample-11 {the cell lists of a corner change only with the cells, so a merged library follows them} -body {
    set dir [scratch sample_cells]
    set results {}
    foreach {target override} {
        build/lib/tt/cells.txt LEFT_OUT_tt=sg13g2_buf_8
        build/lib/tt_eol/corner_cells.txt SAMPLE_CORNER_CELLS=sg13g2_inv_4
    } {
        set make [list {*}$cleanMake make --no-print-directory -f [file join $root Makefile] -C $dir]
        exec {*}$make $target 2>@1
        set path [file join $dir $target]
        set first [string trim [ember::readFile $path]]
        file mtime $path 1000000000
        exec {*}$make $target 2>@1
        set kept [file mtime $path]
        exec {*}$make $override $target 2>@1
        lappend results $first $kept [expr {[file mtime $path] > 1000000000}] [string trim [ember::readFile $path]]
    }
    set results
} -result {{sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1} 1000000000 1 {sg13g2_inv_4 sg13g2_nand2_1 sg13g2_nand3_1} {sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1} 1000000000 1 sg13g2_inv_4}

test sample-12 {the scope comes from the command line or the goal sample, never from the environment} -body {
    set fromEnvironment [exec env SCOPE=sample {*}$cleanMake make --no-print-directory -C $root \
        "--eval=ember-show: ; @echo \$(SCOPE) \$(call occupancy_count,tt)" ember-show]
    set fromGoal [exec {*}$cleanMake make --no-print-directory -C $root -B -n sample 2>@1]
    list $fromEnvironment [dict size [occupancyPlan [split $fromGoal \n]]] \
        [catch {exec {*}$cleanMake make --no-print-directory -C $root -n SCOPE=full sample 2>@1} message] \
        [string match "*the goal sample cannot run with SCOPE=full*" $message]
} -result {{full 50} 10 1 1}

test sample-13 {SAMPLES must be a whole number from 1 to 200} -body {
    set results {}
    foreach value {1 200 0 201 abc 2.5} {
        lappend results $value [catch {makeValue {$(call occupancy_count,ss)} sample SAMPLES=$value} message]
    }
    list $results [string match "*SAMPLES is '2.5', and must be a whole number from 1 to 200*" $message]
} -result {{1 0 200 0 0 1 201 1 abc 1 2.5 1} 1}

test sample-14 {an edit of a report, the plots or the sign-off report remakes no bit-cell deck} -body {
    catch {exec {*}$cleanMake make --no-print-directory -C $root -pqn 2>@1} database
    set inputs {}
    foreach line [split $database \n] {
        if {[string match "build/bitcell/tt/sram6t/fresh/samples.tsv: *" $line]} {
            set inputs [lrange [split [lindex [split $line |] 0]] 1 end]
        }
    }
    list [llength $inputs] [lmap file {tcl/ember/verdicts.tcl tcl/ember/bitcell/report.tcl tcl/ember/bitcell/tables.tcl
        tcl/ember/bitcell/plot.tcl tcl/ember/bitcell/bitcell.tcl tcl/ember/bitcell/snm.tcl tcl/ember/spice.tcl} {
        expr {$file in $inputs}
    }]
} -match glob -result {* {0 0 0 0 1 1 1}}

test sample-15 {an end-of-life corner of any name follows the shift path and the duty table, a fresh one does not} -body {
    list [expr {[makeValue {$(words $(call corner_inputs,tt_eol))}] > 1}] \
        [makeValue {$(filter data/duty_table.tsv,$(call corner_inputs,ss_eol))}] [makeValue {"<$(call corner_inputs,ss)>"}]
} -result {1 data/duty_table.tsv <>}

# [[corner]] names with a lib in one configuration
proc cornersWithLib {name} {
    set corners {}
    foreach block [lrange [split [ember::readFile [file join $::root signoff $name.toml]] \[] 1 end] {
        if {[regexp {^\[corner\]\]\s*\nname = "([^"]+)"\s*\nlib = } "\[$block" -> corner]} {
            lappend corners $corner
        }
    }
    return $corners
}

test sample-16 {every library corner has its libraries in the periphery configurations and no row that says it is not built} -body {
    set corners [makeValue {$(LIB_CORNERS)}]
    set pair [makeValue {$(SAMPLE_PAIR)}]
    set pending [ember::readFile [file join $root signoff pending]]
    set results {}
    foreach corner $corners {
        lappend results $corner [expr {$corner in [cornersWithLib periphery-corners]}] \
            [expr {$corner in [cornersWithLib periphery-full]}] \
            [expr {$corner ni $pair || $corner in [cornersWithLib periphery-tt]}] \
            [regexp -line "^periphery\[^:\]*:liberty:$corner/present\\s" $pending]
    }
    set results
} -result {tt 1 1 1 0 tt_eol 1 1 1 0}

# Occupancy sample counts of the whole product

# Places outside 50 to 200 samples, the specification's draw, or not planned
proc occupancyCountFaults {plan corners cells} {
    set faults {}
    foreach corner $corners {
        foreach cell $cells {
            if {![dict exists $plan [list $corner $cell]]} {
                lappend faults "$cell at $corner has no occupancy samples"
                continue
            }
            set count [dict get $plan [list $corner $cell]]
            if {$count < 50 || $count > 200} {
                lappend faults "$cell at $corner runs $count occupancy samples"
            }
        }
    }
    dict for {place count} $plan {
        lassign $place corner cell
        if {$corner ni $corners || $cell ni $cells} {
            lappend faults "$cell at $corner is planned but is not a bit cell at a corner of the kit"
        }
    }
    return $faults
}

# Plan lines as make prints them, with counts per corner and cell
proc plannedDecks {counts} {
    set lines {}
    foreach {corner cell count} $counts {
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend lines "tclsh bin/ember bitcell -corner $corner -cell $cell -set occupancy -sample $sample"
        }
    }
    return $lines
}

set kitCorners [dict keys $ember::kit::corners]
set bitCells [dict keys $ember::bitcell::cells]

test occupancy-plan-1 {the whole product runs 50 to 200 occupancy samples at every corner and for both cells} -body {
    occupancyCountFaults [occupancyPlan [makeCommands build/bitcell/samples.tsv]] $kitCorners $bitCells
} -result {}

test occupancy-plan-2 {49 and 201 samples are faults, 50 and 200 are not} -body {
    set plan [occupancyPlan [plannedDecks {tt sram6t 49 tt sram8t 50 ss sram6t 200 ss sram8t 201}]]
    list $plan [occupancyCountFaults $plan {tt ss} {sram6t sram8t}]
} -result {{{tt sram6t} 49 {tt sram8t} 50 {ss sram6t} 200 {ss sram8t} 201} {{sram6t at tt runs 49 occupancy samples} {sram8t at ss runs 201 occupancy samples}}}

test occupancy-plan-3 {a corner or cell that the plan leaves out is a fault, as is one the kit does not have} -body {
    set plan [occupancyPlan [plannedDecks {tt sram6t 50 tt sram8t 50 ss sram6t 50 nokit sram6t 50}]]
    occupancyCountFaults $plan {tt ss} {sram6t sram8t}
} -result {{sram8t at ss has no occupancy samples} {sram6t at nokit is planned but is not a bit cell at a corner of the kit}}

test occupancy-plan-4 {an empty plan, a garbled sample and a gap in the samples fail} -body {
    set gap [lreplace [plannedDecks {tt sram6t 4}] 1 1]
    list [catch {occupancyPlan {}} message] $message \
        [catch {occupancyPlan {{tclsh bin/ember bitcell -corner tt -cell sram6t -set occupancy -sample 07}}} message] $message \
        [catch {occupancyPlan [concat [plannedDecks {tt sram6t 2}] {{tclsh bin/ember bitcell -corner tt -cell sram6t -set occupancy -sample}}]} message] $message \
        [catch {occupancyPlan $gap} message] $message \
        [catch {occupancyPlan [concat [plannedDecks {tt sram6t 3}] [plannedDecks {tt sram6t 1}]]} message] $message
} -result {1 {make's plan has no occupancy decks} 1 {make's plan has a garbled occupancy deck: tclsh bin/ember bitcell -corner tt -cell sram6t -set occupancy -sample 07} 1 {make's plan has a garbled occupancy deck: tclsh bin/ember bitcell -corner tt -cell sram6t -set occupancy -sample} 1 {make's plan runs occupancy samples 1 3 4 of sram6t at tt, not 1 to 3} 1 {make's plan runs occupancy samples 1 1 2 3 of sram6t at tt, not 1 to 4}}
