# Mapping a small design with a written Liberty (Yosys) and timing it (OpenSTA)

namespace eval ::ember::mapping {
    variable design designs/predecoder.v
    variable top predecoder

    # input slew (ns) and output load (pF) of the timed design
    variable slew 0.1
    variable load 0.005

    # The word warning or error anywhere in a line voids a run, because the
    # tools put text before it (ABC's lines reach the Yosys log as "ABC:
    # Warning: ...") or a number after it (OpenSTA's "Warning 1294:").
    # Plurals and longer words (0 warnings, error_flag) are not the word.
    variable failures {{(?i)\ywarning\y} {(?i)\yerror\y}}

    # Exact lines that do not void a run, each with its reason
    variable exceptions {
        {^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$}
        {scorr in the default ABC script of Yosys finds no latch in the predecoder and returns without changing the network}
    }
}

proc ::ember::mapping::template {name} {
    set path [file join $::ember::root $name]
    if {![file readable $path]} {
        error "no script $name"
    }
    return [::ember::readFile $path]
}

proc ::ember::mapping::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not installed"
    }
}

# Lines of a tool's log that void its run
proc ::ember::mapping::problems {text} {
    variable failures
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![excepted $line]} {
            foreach pattern $failures {
                if {[regexp -- $pattern $line]} {
                    lappend found $line
                    break
                }
            }
        }
    }
    return $found
}

proc ::ember::mapping::excepted {line} {
    variable exceptions
    foreach {pattern reason} $exceptions {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Yosys maps the design; the result names the netlist and its cells
proc ::ember::mapping::map {dir liberty} {
    variable design
    variable top
    tool yosys
    if {![file readable $liberty]} {
        error "mapping: Liberty $liberty cannot be read"
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set netlist [file join $dir netlist.v]
    file delete -force $netlist

    # Yosys keeps an ABC process open between calls when it runs its own
    # yosys-abc, and one such call hung in CI waiting for ABC's prompt. ABC
    # under another name is started once per call instead, and synth leaves
    # all mapping to that one abc call.
    tool yosys-abc
    set abc [::ember::writeFile [file join $dir abc.sh] \
        "#!/bin/sh\nexec [list [lindex [auto_execok yosys-abc] 0]] \"\$@\"\n"]
    file attributes $abc -permissions 0755
    set script [::ember::spice::fill [template yosys/map.ys] [list \
        @DESIGN@ [file join $::ember::root $design] @TOP@ $top @ABC@ $abc \
        @LIBERTY@ [file normalize $liberty] @NETLIST@ $netlist]]
    ::ember::writeFile [file join $dir map.ys] $script
    set log [file join $dir map.log]
    # Yosys keeps a cache of converted libraries under TMPDIR, which runs
    # side by side fight over, so every run gets its own.
    set scratch [file join $dir tmp]
    file mkdir $scratch
    set status [catch {exec env TMPDIR=$scratch yosys -q -l $log -s [file join $dir map.ys] 2>@1} message]
    set text [expr {[file exists $log] ? [::ember::readFile $log] : ""}]
    if {$status} {
        error "mapping: yosys failed on $liberty: [string trim $message]"
    }
    set found [problems $text]
    if {[llength $found]} {
        error "mapping: yosys reported on $liberty: [join $found {; }]"
    }
    if {![file exists $netlist]} {
        error "mapping: yosys wrote no netlist for $liberty"
    }
    return [dict create netlist $netlist cells [cells $netlist]]
}

# Instances of a mapped netlist by cell name, as name -> count
proc ::ember::mapping::cells {netlist} {
    set counts {}
    foreach line [split [::ember::readFile $netlist] \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s*\($} $line -> cell instance] && $cell ni {module input output wire assign}} {
            dict incr counts $cell
        }
    }
    if {![dict size $counts]} {
        error "mapping: $netlist holds no cell instance"
    }
    return $counts
}

# OpenSTA times the mapped netlist; the result gives the latest and
# earliest data arrival in ns
proc ::ember::mapping::timeDesign {dir liberty netlist} {
    variable top
    variable slew
    variable load
    tool sta
    file mkdir $dir
    set dir [file normalize $dir]
    set script [::ember::spice::fill [template sta/time.tcl] [list \
        @LIBERTY@ [file normalize $liberty] @NETLIST@ [file normalize $netlist] @TOP@ $top \
        @SLEW@ $slew @LOAD@ $load]]
    ::ember::writeFile [file join $dir time.tcl] $script
    set log [file join $dir time.log]
    set status [catch {exec sta -no_init -no_splash -exit [file join $dir time.tcl] > $log 2>@1} message]
    set text [expr {[file exists $log] ? [::ember::readFile $log] : ""}]
    if {$status} {
        error "timing: OpenSTA failed on $liberty: [string trim $message]\n[::ember::spice::tail $text]"
    }
    set found [problems $text]
    if {[llength $found]} {
        error "timing: OpenSTA reported on $liberty: [join $found {; }]"
    }
    if {![regexp -line {^EMBER timed$} $text]} {
        error "timing: OpenSTA did not reach the end of its script on $liberty"
    }
    # each path prints its arrival twice, the second time negated in the slack sum
    set arrivals [regexp -all -inline -line {^\s*([0-9][0-9.eE+-]*)\s+data arrival time$} $text]
    if {[llength $arrivals] != 4} {
        error "timing: OpenSTA gave [expr {[llength $arrivals] / 2}] data arrival times on $liberty, not 2"
    }
    set latest [lindex $arrivals 1]
    set earliest [lindex $arrivals 3]
    foreach value [list $latest $earliest] {
        if {![::ember::isNumber $value] || $value <= 0} {
            error "timing: OpenSTA gave a data arrival of '$value' ns on $liberty"
        }
    }
    return [dict create latest $latest earliest $earliest log $log]
}

# Map and time with one library, as printed lines
proc ::ember::mapping::check {dir liberty} {
    set mapped [map [file join $dir map] $liberty]
    set timed [timeDesign [file join $dir time] $liberty [dict get $mapped netlist]]
    set cells [join [lmap {cell count} [dict get $mapped cells] {string cat "$count $cell"}] {, }]
    return [list "[file tail $liberty]: mapped to $cells" \
        [format "[file tail $liberty]: latest arrival %.4f ns, earliest %.4f ns" \
            [dict get $timed latest] [dict get $timed earliest]]]
}
