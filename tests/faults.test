# Deliberate test bugs: each patch says what it is and applies exactly

proc faultPatches {} {
    return [lsort [glob -directory [file join $::here faults] *.patch]]
}

# patch must never wait on a question
proc faultNull {} {
    if {![info exists ::faultNullChannel]} {
        set ::faultNullChannel [open /dev/null r]
    }
    return $::faultNullChannel
}

# What patch says of a dry run from the project's root, and its status
proc faultDryRun {path} {
    set root [file dirname $::here]
    set status [catch {exec patch -p1 --dry-run --batch --fuzz=0 -d $root -i $path <@ [faultNull] 2>@1} output]
    return [list $status $output]
}

test faults-patch-1 {every patch opens by saying that it is a deliberate test bug} -body {
    lmap path [faultPatches] {
        if {[string match "Deliberate test bug:*" [ember::readFile $path]]} continue
        file tail $path
    }
} -result {}

test faults-patch-2 {every patch applies with no offset and no fuzz} -body {
    lmap path [faultPatches] {
        lassign [faultDryRun $path] status output
        if {!$status && ![regexp -nocase {offset|fuzz} $output]} continue
        list [file tail $path] $output
    }
} -result {}

test faults-patch-3 {a patch whose context moved by a line is told apart} -body {
    set dir [scratch faults_offset]
    set path [lindex [faultPatches] 0]
    set text [ember::readFile $path]
    if {![regexp {@@ -(\d+)} $text -> line]} {
        error "[file tail $path] has no hunk"
    }
    set moved [regsub {@@ -(\d+),(\d+) \+(\d+)} $text "@@ -[expr {$line + 1}],\\2 +[expr {$line + 1}]"]
    writeText [file join $dir moved.patch] $moved
    lassign [faultDryRun [file join $dir moved.patch]] status output
    regexp -nocase {offset} $output
} -result 1

test faults-patch-4 {a patch whose context is not in the tree fails the dry run} -body {
    set dir [scratch faults_missing]
    writeText [file join $dir missing.patch] "Deliberate test bug: no such file.\n\n--- a/tcl/ember/nofile.tcl\n+++ b/tcl/ember/nofile.tcl\n@@ -1,1 +1,1 @@\n-a\n+b\n"
    lindex [faultDryRun [file join $dir missing.patch]] 0
} -result 1

# Prerequisites of the pattern rule of one corner's per-cell Liberty, from
# make's database
proc faultLibraryInputs {corner} {
    set root [file dirname $::here]
    # -q exits 1 while anything is out of date, and the database is printed either way
    catch {exec make --no-print-directory -C $root -pqn} database
    foreach line [split $database \n] {
        if {[string match "build/lib/$corner/cells/%.lib: *" $line]} {
            return [lrange [split [lindex [split $line |] 0]] 1 end]
        }
    }
    error "make has no per-cell Liberty rule for $corner"
}

test faults-make-1 {the end-of-life Liberty follows the shift path, the duty table and the template writer} -body {
    set inputs [faultLibraryInputs tt_eol]
    lmap file {tcl/ember/ageing/shifts.tcl tcl/ember/ageing/dutytable.tcl tcl/ember/ageing/profile.tcl
        data/duty_table.tsv tcl/ember/netlist.tcl tcl/ember/char/cells.tcl} {expr {$file in $inputs}}
} -result {1 1 1 1 1 1}

test faults-make-2 {a corner that make does not build has no rule} -body {
    faultLibraryInputs nokit
} -returnCodes error -result {make has no per-cell Liberty rule for nokit}

test faults-make-3 {the merge that a fault's build runs takes exactly the cells of the corner's library rule} -body {
    set root [file dirname $::here]
    catch {exec make --no-print-directory -C $root -pqn} database
    set rule {}
    foreach line [split $database \n] {
        if {[string match "build/lib/tt_eol/ember_margin_tt_eol.lib: *" $line]} {
            set rule [lsearch -all -inline -glob [lrange [split $line] 1 end] *.lib]
        }
    }
    set command [exec make --no-print-directory -C $root -n SCOPE=sample merge-tt_eol]
    set merged [lsearch -all -inline -glob [split $command] build/lib/tt_eol/cells/*]
    list [llength $rule] [expr {$rule eq $merged}] \
        [regexp -all {make SCOPE=sample merge-tt_eol} [ember::readFile [file join $root signoff periphery-tt.toml]]]
} -result {4 1 2}

test faults-make-4 {an edit of a report, plot or check module remakes no library} -body {
    set inputs [concat [faultLibraryInputs tt] [faultLibraryInputs tt_eol]]
    lmap file {tcl/ember/char/ratios.tcl tcl/ember/bitcell/report.tcl tcl/ember/bitcell/plot.tcl tcl/ember/char/mapping.tcl
        tcl/ember/checks/reference.tcl tcl/ember/checks/energy.tcl} {expr {$file in $inputs}}
} -result {0 0 0 0 0 0}
