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
