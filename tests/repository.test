# What git tracks: sources, never results

proc tracked {} {
    set root [file dirname $::here]
    if {[catch {exec git -C $root ls-files} files]} {
        error "git cannot list the files of $root: $files"
    }
    return [split $files \n]
}

proc results {files} {
    set found {}
    foreach file $files {
        if {[string match build/* $file] || [regexp {\.(log|raw|spef)$} $file]} {
            lappend found $file
        }
    }
    return $found
}

test repository-1 {nothing under build/ and no log, raw or spef file is tracked} -body {
    results [tracked]
} -result {}

test repository-2 {the filter finds each kind of result} -body {
    results {build/bitcell/tt/sram6t/fresh/samples.tsv deck/deck.log out.raw top.spef cells/sram6t.sp}
} -result {build/bitcell/tt/sram6t/fresh/samples.tsv deck/deck.log out.raw top.spef}
