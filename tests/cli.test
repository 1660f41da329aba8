# Command line: every error names what was wrong

proc ember {args} {
    set status [catch {exec tclsh [file join $::here .. bin ember] {*}$args} message]
    return [list $status [string trim $message]]
}

test cli-command-1 {no command prints the usage} -body {
    lassign [ember] status message
    list $status [lindex [split $message \n] 0] [string match "*usage: ember COMMAND*ember bitcell -cell*" $message]
} -result {1 {ember: no command given} 1}

test cli-command-2 {an unknown command is named} -body {
    ember bogus
} -result {1 {ember: unknown command bogus (the commands are bitcell, bench, pending, report, plot, reference, playback, delvto, occupancy, char, merge, mapping, netlist, energy, ratios, verdicts, and help)}}

test cli-command-3 {help and -h print the usage and exit 0, and the usage gives the build/ defaults} -body {
    lmap word {help -h} {
        lassign [ember $word] status message
        list $status [lindex [split $message \n] 0] [string match "*defaults to a path under build/ in the current folder*" $message]
    }
} -result {{0 {usage: ember COMMAND ?OPTION VALUE ...?} 1} {0 {usage: ember COMMAND ?OPTION VALUE ...?} 1}}

test cli-options-5 {an option followed by another option name and an empty corner both name what was given} -body {
    set out [file join [scratch cli_empty_corner] run]
    list [ember bitcell -cell -corner tt] [ember bitcell -cell sram6t -corner "" -out $out] [file exists $out]
} -result {{1 {ember: bitcell: option -cell needs a value, but -corner follows it}} {1 {ember: unknown corner '': the corners are tt, ss, ff, sf, fs}} 0}

test cli-options-1 {a missing option is named, with the command's usage line} -body {
    ember bitcell -cell sram6t
} -result {1 {ember: bitcell: option -corner is missing
usage: ember bitcell -cell NAME -corner CORNER ?-set fresh|table|occupancy? ?-sample K? ?-out DIR?}}

test cli-options-2 {an unknown option is named} -body {
    ember bitcell -bogus 1
} -result {1 {ember: bitcell: unknown option -bogus (the options are -cell, -corner, -set, -sample, -out)}}

test cli-options-3 {an option without its value is named} -body {
    ember bitcell -corner tt -cell
} -result {1 {ember: bitcell: option -cell needs a value, and none was given}}

test cli-options-4 {an option given twice and a stray word are named} -body {
    list [ember bitcell -cell sram6t -cell sram8t] [ember bitcell sram6t]
} -result {{1 {ember: bitcell: option -cell is given twice}} {1 {ember: bitcell: unexpected argument sram6t}}}

test cli-bitcell-1 {an unknown corner leaves no run folder behind} -body {
    set out [file join [scratch cli_corner] run]
    list [ember bitcell -cell sram6t -corner xx -out $out] [file exists $out]
} -result {{1 {ember: unknown corner 'xx': the corners are tt, ss, ff, sf, fs}} 0}

test cli-bitcell-2 {an unknown cell leaves no run folder behind} -body {
    set out [file join [scratch cli_cell] run]
    list [ember bitcell -cell nocell -corner tt -out $out] [file exists $out]
} -result {{1 {ember: unknown bit cell nocell: the cells are sram6t, sram8t}} 0}

test cli-bitcell-3 {an unknown shift set is named and leaves no run folder behind} -body {
    set out [file join [scratch cli_set] run]
    list [ember bitcell -cell sram6t -corner tt -set nominal -out $out] [file exists $out]
} -result {{1 {ember: unknown shift set nominal: the sets are fresh, table, occupancy}} 0}

test cli-bitcell-5 {an occupancy set without a sample, or a sample on another set, leaves no run folder behind} -body {
    set dir [scratch cli_sample]
    list [ember bitcell -cell sram6t -corner tt -set occupancy -out [file join $dir a]] \
        [ember bitcell -cell sram6t -corner tt -set table -sample 1 -out [file join $dir b]] \
        [ember bitcell -cell sram6t -corner tt -set fresh -sample 1 -out [file join $dir c]] \
        [glob -nocomplain -directory $dir *]
} -result {{1 {ember: set occupancy needs a sample number}} {1 {ember: set table has no samples, so -sample 1 does not apply}} {1 {ember: set fresh has no samples, so -sample 1 does not apply}} {}}

test cli-bitcell-6 {a sample that is not a whole number from 1 is refused before any run} -body {
    set dir [scratch cli_sample_number]
    set results {}
    foreach sample {0 -1 1.5 a 00} {
        lappend results [ember bitcell -cell sram6t -corner tt -set occupancy -sample $sample \
            -out [file join $dir $sample]]
    }
    lappend results [glob -nocomplain -directory $dir *]
} -result {{1 {ember: an occupancy sample is a whole number from 1, not '0'}} {1 {ember: an occupancy sample is a whole number from 1, not '-1'}} {1 {ember: an occupancy sample is a whole number from 1, not '1.5'}} {1 {ember: an occupancy sample is a whole number from 1, not 'a'}} {1 {ember: an occupancy sample is a whole number from 1, not '00'}} {}}

test cli-parse-1 {options take their defaults and given values} -body {
    ember::parseOptions demo {-b 2} {{a 0 one} {b 1 ""}}
} -result {a one b 2}

test cli-reference-1 {a limit that is not a positive number fails before any run} -body {
    set out [file join [scratch cli_reference] run]
    list [ember reference -limit abc -out $out] [file exists $out]
} -result {{1 {ember: reference: limit abc mV is not a positive number}} 0}

# A stand-in ngspice that fails at once, found first on PATH, stops the run
# after its folder is made.
proc failingSimulator {dir} {
    set bin [file join $dir bin]
    file mkdir $bin
    writeText [file join $bin ngspice] "#!/bin/sh\necho 'stand-in simulator of tests/cli.test' >&2\nexit 3\n"
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

test cli-bitcell-4 {a failing rerun clears the figures of the earlier run} -body {
    set dir [scratch cli_rerun]
    set out [file join $dir run]
    file mkdir [file join $out deck]
    foreach name {samples.tsv deck.tsv deck/deck.log} {
        writeText [file join $out $name] "from an earlier run\n"
    }
    set path $::env(PATH)
    set ::env(PATH) [failingSimulator $dir]:$path
    try {
        lassign [ember bitcell -cell sram6t -corner tt -out $out] status message
    } finally {
        set ::env(PATH) $path
    }
    list $status [string match "*ngspice failed on*" $message] \
        [lsort [glob -nocomplain -tails -directory $out *]] \
        [glob -nocomplain -directory $out -tails *.partial* deck/*.partial*]
} -result {1 1 {deck header.sp} {}}

# The bit-cell command stops at the stand-in simulator, after the deck and
# its shifts are written, so the shifts of two corners can be compared as
# the decks take them.
proc shiftsWritten {dir corner sample} {
    set out [file join $dir $corner]
    set path $::env(PATH)
    set ::env(PATH) [failingSimulator $dir]:$path
    try {
        lassign [ember bitcell -cell sram6t -corner $corner -set occupancy -sample $sample -out $out] status
    } finally {
        set ::env(PATH) $path
    }
    if {!$status} {
        error "the bit-cell command ran through the stand-in simulator"
    }
    return [ember::readFile [file join $out deck shifts.sp]]
}

test cli-bitcell-7 {the decks of sample 7 at tt and at ss take the same shifts, and sample 07 is sample 7} -body {
    set dir [scratch cli_corners]
    set tt [shiftsWritten $dir tt 7]
    set ss [shiftsWritten $dir ss 07]
    set lines [lmap line [split [string trim $tt] \n] {
        if {![string match ".param dvt_*" $line]} continue
        set line
    }]
    list [llength $lines] [expr {$tt eq $ss}] [llength [lsearch -all $lines "*=0"]]
} -result {6 1 2}

test cli-bitcell-8 {a failing occupancy deck names its sample and the key of its trap seeds} -body {
    set dir [scratch cli_failed_sample]
    set path $::env(PATH)
    set ::env(PATH) [failingSimulator $dir]:$path
    try {
        lassign [ember bitcell -cell sram6t -corner tt -set occupancy -sample 12 -out [file join $dir run]] status message
    } finally {
        set ::env(PATH) $path
    }
    list $status [string match "ember: occupancy sample 12 of sram6t at tt (trap seeds 7919/12/<device>) failed: ngspice failed on*" $message]
} -result {1 1}

test cli-bitcell-9 {sample 201 is refused by name before any run folder or deck is written} -body {
    set dir [scratch cli_sample_last]
    set out [file join $dir run]
    set path $::env(PATH)
    set ::env(PATH) [failingSimulator $dir]:$path
    set previous [pwd]
    cd $dir
    try {
        list [ember bitcell -cell sram6t -corner tt -set occupancy -sample 201 -out $out] \
            [ember bitcell -cell sram6t -corner tt -set occupancy -sample 201] \
            [lsort [glob -nocomplain -tails -directory $dir *]]
    } finally {
        cd $previous
        set ::env(PATH) $path
    }
} -result {{1 {ember: occupancy sample 201 is above the limit of 200 samples}} {1 {ember: occupancy sample 201 is above the limit of 200 samples}} bin}

test cli-occupancy-1 {a count of 201 samples is refused by name} -body {
    ember occupancy -cell sram6t -samples 201
} -result {1 {ember: occupancy: the sample count 201 is above the limit of 200 samples}}

# The exit code of bin/ember and everything it printed. Tcl adds a line of
# its own to the output of a child that exits with an error, which is cut.
proc emberExit {args} {
    if {[catch {exec tclsh [file join $::here .. bin ember] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bin/ember did not exit by itself: $code"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $code 2] [string trim $output]]
    }
    return [list 0 [string trim $output]]
}

test cli-usage-1 {a command that needs options or files, given none, prints its usage line with the error} -body {
    lmap command {bitcell bench pending occupancy char merge mapping netlist} {
        lassign [emberExit $command] code output
        set lines [split $output \n]
        list $command $code [llength $lines] [string match "ember: $command: *" [lindex $lines 0]] \
            [string match "usage: ember $command *" [lindex $lines 1]]
    }
} -result {{bitcell 1 2 1 1} {bench 1 2 1 1} {pending 1 2 1 1} {occupancy 1 2 1 1} {char 1 2 1 1} {merge 1 2 1 1} {mapping 1 2 1 1} {netlist 1 2 1 1}}

test cli-usage-2 {a missing option is named and the usage line follows} -body {
    list [emberExit char -cell sg13g2_inv_4] [emberExit char -corner tt] [emberExit merge -out none.lib a.lib]
} -result {{1 {ember: char: option -corner is missing
usage: ember char -cell NAME -corner CORNER ?-out DIR? ?-runs DIR?   (one periphery cell into DIR/NAME.lib)}} {1 {ember: char: option -cell is missing
usage: ember char -cell NAME -corner CORNER ?-out DIR? ?-runs DIR?   (one periphery cell into DIR/NAME.lib)}} {1 {ember: merge: option -corner is missing
usage: ember merge -corner CORNER ?-out PATH? FILE ...   (one library from per-cell libraries)}}}

test cli-usage-3 {an error that is not about the command line prints no usage} -body {
    set dir [scratch cli_usage_other]
    list [emberExit bitcell -cell sram6t -corner xx -out [file join $dir run]] \
        [emberExit report -in [file join $dir none.tsv]] \
        [emberExit occupancy -cell nocell]
} -match glob -result {{1 {ember: unknown corner 'xx': the corners are tt, ss, ff, sf, fs}} {1 {ember: results table */none.tsv cannot be read}} {1 {ember: unknown bit cell nocell: *}}}

test cli-plot-1 {the plot command draws each cell, corner and metric at the nominal supply} -body {
    set dir [scratch cli_plot]
    lassign [ember plot -in [file join $here cases report_occupancy.tsv] -out $dir -run "test case"] status message
    list $status [llength [split $message \n]] [lsort [glob -tails -directory $dir *.png]]
} -result {0 3 {hand6t_tt_hold_snm.png hand6t_tt_read_snm.png hand6t_tt_wtp.png}}

test cli-plot-2 {a table without aged figures, or with no row at a nominal supply, draws nothing and fails} -body {
    set dir [scratch cli_plot_missing]
    lassign [ember plot -in [file join $here cases report_hand.tsv] -out $dir -run "test case"] status message
    set text [string map [list \t1.2\t \t1.3\t] [ember::readFile [file join $here cases report_occupancy.tsv]]]
    set path [writeText [file join $dir off_nominal.tsv] $text]
    lassign [ember plot -in $path -out $dir -run "test case"] otherStatus otherMessage
    list $status $message [glob -nocomplain -directory $dir *.png] $otherStatus $otherMessage
} -result [list 1 {ember: hand6t, tt, 1.2 V, read_snm: the table figure is missing} {} 1 \
    "ember: plot: [file join [file dirname $here] build tests cli_plot_missing off_nominal.tsv] holds no figures at a nominal supply"]
