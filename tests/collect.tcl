# Joins the records of test files that ran side by side, for tests/all.tcl -collect

# A record as a dict, or an error naming what is wrong with it
proc ::runner::readRecord {path} {
    if {![file readable $path]} {
        error "left no record, so it did not run to its end"
    }
    set record [string trim [ember::readFile $path]]
    if {[catch {dict size $record}]} {
        error "left a record that is not a list of names and values"
    }
    foreach key {files passed failed names missed seconds} {
        if {![dict exists $record $key]} {
            error "left a record without $key"
        }
    }
    foreach key {passed failed} {
        if {![string is integer -strict [dict get $record $key]] || [dict get $record $key] < 0} {
            error "left a record whose $key count is '[dict get $record $key]'"
        }
    }
    return $record
}

# Prints each file's output in file order, then the joined counts, and
# returns the exit code
proc ::runner::collectRecords {dir files} {
    variable misses
    set everyFile [lmap file [lsort [glob -directory $::here *.test]] {file tail $file}]
    if {![llength $files]} {
        set files $everyFile
    }
    set passed 0
    set failed 0
    set missed {}
    set problems {}
    set owners {}

    # each file's output, less its own summary line
    foreach file $files {
        set base [file rootname $file]
        set output ""
        if {[file readable [file join $dir $base.out]]} {
            set output [string trimright [ember::readFile [file join $dir $base.out]] \n]
        }
        set lines [split $output \n]
        if {[regexp {^\d+ passed, \d+ failed$} [lindex $lines end]]} {
            set lines [lrange $lines 0 end-1]
        }
        if {[catch {readRecord [file join $dir $base.record]} record]} {
            puts "== $file"
            if {[llength $lines]} {
                puts [join $lines \n]
            }
            lappend problems "$file $record"
            continue
        }
        puts "== $file: [dict get $record passed] passed, [dict get $record failed] failed,\
            [format %.1f [dict get $record seconds]] s"
        if {[llength $lines]} {
            puts [join $lines \n]
        }
        incr passed [dict get $record passed]
        incr failed [dict get $record failed]
        lappend missed {*}[dict get $record missed]
        foreach name [dict get $record names] {
            if {[dict exists $owners $name]} {
                lappend problems "test $name is defined in [dict get $owners $name] and in $file"
            } else {
                dict set owners $name $file
            }
        }
    }

    # joined counts
    if {[llength $missed]} {
        puts "listed misses that failed, as signoff/pending allows: [join $missed {, }]"
    }
    foreach name [expr {[lsort $files] eq $everyFile ? $misses : {}}] {
        if {![dict exists $owners $name]} {
            lappend problems "miss: row $name names no test"
        }
    }
    foreach problem $problems {
        puts $problem
    }
    incr failed [llength $problems]
    puts "$passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}
