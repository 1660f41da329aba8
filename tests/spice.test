# Deck runner and result reading

proc runCase {name} {
    set dir [ember::spice::prepare [scratch spice_$name]]
    file copy -force [file join $::here cases deck_$name.sp] $dir
    return [ember::spice::run $dir deck_$name.sp]
}

test spice-run-1 {a good deck runs and its result is read} -body {
    ember::spice::results [runCase good]
} -result {middle_v 0.6}

test spice-run-8 {a run folder whose name holds a quote and a space runs} -body {
    set dir [ember::spice::prepare [file join [scratch spice_quote] "it's a folder"]]
    file copy [file join $here cases deck_good.sp] $dir
    list [ember::spice::results [ember::spice::run $dir deck_good.sp]] [pwd]
} -result [list {middle_v 0.6} [pwd]]

test spice-run-2 {the run folder gets the kit's .spiceinit with one thread} -body {
    set dir [ember::spice::prepare [scratch spice_init]]
    set text [ember::readFile [file join $dir .spiceinit]]
    list [regexp {psp103.osdi} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1}

test spice-run-3 {a deck with no DC solution fails} -body {
    runCase no_convergence
} -returnCodes error -match glob -result "ngspice reported a failure*"

test spice-run-4 {a failed measure fails} -body {
    runCase failed_measure
} -returnCodes error -match glob -result "ngspice reported a failure*"

test spice-run-5 {a result naming no vector fails} -body {
    runCase missing_number
} -returnCodes error -match glob -result "ngspice reported a failure*"

test spice-run-6 {a deck that stops early fails} -body {
    runCase unfinished
} -returnCodes error -match glob -result "ngspice did not finish*"

test spice-run-7 {a run folder without .spiceinit fails} -body {
    set dir [scratch spice_bare]
    file copy [file join $here cases deck_good.sp] $dir
    ember::spice::run $dir deck_good.sp
} -returnCodes error -match glob -result "*has no .spiceinit"

test spice-run-9 {the runner sets PDK for the kit's .spiceinit} -setup {
    set ::env(PDK) nokit
} -body {
    ember::spice::results [runCase good]
    set ::env(PDK)
} -result ihp-sg13g2

test spice-results-1 {a result line that is not a number fails} -body {
    ember::spice::results "EMBER level_v abc\nEMBER done"
} -returnCodes error -result "unparsed result line: EMBER level_v abc"

test spice-results-4 {a result that is not finite fails} -body {
    list [catch {ember::spice::results "EMBER level_v nan"} message] $message \
        [catch {ember::spice::results "EMBER level_v -inf"} message] $message
} -result {1 {unparsed result line: EMBER level_v nan} 1 {unparsed result line: EMBER level_v -inf}}

test spice-results-2 {a result line without a value fails} -body {
    ember::spice::results "EMBER level_v"
} -returnCodes error -result "unparsed result line: EMBER level_v"

test spice-results-3 {a result reported twice fails} -body {
    ember::spice::results "EMBER a 1\nEMBER a 2"
} -returnCodes error -result "result a is reported twice"

test spice-value-1 {a result is read by name, a missing one fails} -body {
    list [ember::spice::value {a 1 b 2} b] [catch {ember::spice::value {a 1} b} message] $message
} -result {2 1 {the deck reported no b}}

test spice-fill-1 {a placeholder left unfilled fails} -body {
    ember::spice::fill "* deck @CELL@\n@BENCH@" {@CELL@ sram6t}
} -returnCodes error -result "deck template left @BENCH@ unfilled"

test spice-deck-template-1 {a missing template fails} -body {
    ember::spice::deckTemplate nothing.sp
} -returnCodes error -result "no deck template nothing.sp in decks/"

# Decks run side by side

# run folders of the good deck, the last one of the case named
proc batchFolders {name count last} {
    set folders {}
    set top [scratch spice_batch_$name]
    for {set index 1} {$index <= $count} {incr index} {
        set dir [ember::spice::prepare [file join $top $index]]
        set case [expr {$index == $count ? $last : "good"}]
        file copy -force [file join $::here cases deck_$case.sp] [file join $dir deck.sp]
        lappend folders [list $dir deck.sp]
    }
    return $folders
}

test spice-batch-1 {five good decks on two jobs come back in order, each with its log and seconds} -body {
    set results [ember::spice::runMany [batchFolders good 5 good] 2]
    list [llength $results] [lmap result $results {ember::spice::results [lindex $result 0]}] \
        [lmap result $results {expr {[lindex $result 1] > 0 && [lindex $result 1] < 60}}]
} -result {5 {{middle_v 0.6} {middle_v 0.6} {middle_v 0.6} {middle_v 0.6} {middle_v 0.6}} {1 1 1 1 1}}

test spice-batch-2 {one deck that fails fails the batch and is named, though the others pass} -body {
    set folders [batchFolders failing 3 unfinished]
    list [catch {ember::spice::runMany $folders 3} message] [lindex [split $message \n] 0] \
        [string match "*ngspice did not finish*[lindex $folders end 0]*" $message]
} -result {1 {1 of 3 runs failed:} 1}

test spice-batch-3 {a job count of 0, -1 or 1.5 fails, and a folder without .spiceinit fails} -body {
    set bare [scratch spice_batch_bare]
    list {*}[lmap jobs {0 -1 1.5} {catch {ember::spice::runMany {} $jobs}}] \
        [catch {ember::spice::runMany [list [list $bare deck.sp]] 1} message] [string match "*has no .spiceinit" $message]
} -result {1 1 1 1 1}

test spice-batch-4 {a status of a code, milliseconds and the run's token reads, and a garbled or missing one fails} -body {
    set dir [scratch spice_batch_status]
    set results {}
    foreach {name text} {good "0 7214 run-1\n" failed "3 12 run-1\n" one "0\n" word "zero 12 run-1\n" four "0 1 run-1 2\n" empty ""} {
        lappend results [catch {ember::spice::readStatus [writeText [file join $dir $name.status] $text] run-1} message] $message
    }
    list {*}$results [catch {ember::spice::readStatus [file join $dir none.status] run-1} message] $message
} -match glob -result {0 {0 7.214} 0 {3 0.012} 1 {status file */one.status is garbled: 0} 1 {status file */word.status is garbled: zero 12 run-1} 1 {status file */four.status is garbled: 0 1 run-1 2} 1 {status file */empty.status is garbled: } 1 {status file */none.status cannot be read}}

test spice-batch-5 {a status without a token or with another run's token fails and names its file} -body {
    set dir [scratch spice_batch_token]
    set results {}
    foreach {name text} {bare "0 7214\n" other "0 7214 run-2\n" prefix "0 7214 run-10\n"} {
        lappend results [catch {ember::spice::readStatus [writeText [file join $dir $name.status] $text] run-1} message] $message
    }
    set results
} -match glob -result {1 {status file */bare.status has no run token} 1 {status file */other.status belongs to another run: token run-2, not run-1} 1 {status file */prefix.status belongs to another run: token run-10, not run-1}}
