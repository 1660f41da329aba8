#!/usr/bin/env tclsh
# Copies the source documents listed in a folder's README.md into tests/fixtures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ember
set usage "usage: tools/copy_sources.tcl SOURCES ?OUT?"

proc readBytes {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc writeBytes {path bytes} {
    set channel [open $path wb]
    try {
        puts -nonewline $channel $bytes
    } finally {
        close $channel
    }
}

# Lower case, words joined by hyphens
proc readableName {title} {
    set name [string trim [regsub -all {[^a-z0-9]+} [string tolower $title] -] -]
    if {$name eq ""} {
        error "title '$title' has no letter or digit to name its copy by"
    }
    return $name
}

# Cells of a markdown table line, or nothing if the line is not one
proc tableCells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    set cells {}
    foreach cell [split [string range $line 1 end-1] |] {
        lappend cells [string trim $cell]
    }
    return [list $cells]
}

# Rows {line title authors file} of the table headed "title | authors | file"
proc indexRows {index} {
    set lines [split [::ember::readFile $index] \n]
    set start -1
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set cells [lindex [tableCells [lindex $lines $number]] 0]
        if {[string tolower $cells] eq "title authors file"} {
            set start $number
            break
        }
    }
    if {$start < 0} {
        error "$index has no table with the columns title, authors and file"
    }
    set rule [lindex [tableCells [lindex $lines $start+1]] 0]
    if {[llength $rule] != 3 || [lsearch -not -regexp $rule {^:?-+:?$}] >= 0} {
        error "line [expr {$start + 2}] of $index is not the rule under the table's header"
    }

    set rows {}
    for {set number [expr {$start + 2}]} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        set found [tableCells $line]
        if {![llength $found]} {
            break
        }
        set cells [lindex $found 0]
        if {[llength $cells] != 3 || "" in $cells} {
            error "line [expr {$number + 1}] of $index does not give a title, authors and a file: $line"
        }
        lappend rows [list [expr {$number + 1}] {*}$cells]
    }
    if {![llength $rows]} {
        error "the table of $index lists no document"
    }
    return $rows
}

proc copySources {sources out} {
    set index [file join $sources README.md]
    if {![file isfile $index] || ![file readable $index]} {
        error "the index $index cannot be read"
    }

    # check every row before anything is written
    set copies {}
    set names {}
    foreach row [indexRows $index] {
        lassign $row number title authors file
        if {[file tail $file] ne $file} {
            error "line $number of $index names $file, which is not a file of that folder"
        }
        set path [file join $sources $file]
        if {![file isfile $path] || ![file readable $path]} {
            error "line $number of $index names $file, which cannot be read"
        }
        set body [readBytes $path]

        # a document that does not carry its own title points at a mixed-up row
        if {[string first $title [encoding convertfrom utf-8 $body]] < 0} {
            error "line $number of $index gives the title '$title', which the text of $file does not contain"
        }
        set name [readableName $title]
        if {$name in $names} {
            error "line $number of $index gives a second document the name $name"
        }
        lappend names $name
        set note "<!-- a copy, made by tools/copy_sources.tcl, of \"$title\" by $authors -->\n"
        lappend copies [file join $out $name.md] [encoding convertto utf-8 $note]$body
    }

    file mkdir $out
    foreach {path bytes} $copies {
        writeBytes $path $bytes
        puts "wrote $path"
    }
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
lassign $argv sources out
if {$out eq ""} {
    set out [file join $root tests fixtures]
}
if {[catch {copySources $sources $out} message]} {
    puts stderr "copy_sources: $message"
    exit 1
}
