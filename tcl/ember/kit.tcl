# Corners, model sections and the shipped Liberty headers of the kit

namespace eval ::ember::kit {
    variable name ihp-sg13g2

    # corner -> process and the shipped Liberty whose header gives the nominal conditions
    variable corners {
        tt {process tt liberty sg13g2_stdcell_typ_1p20V_25C.lib}
        ss {process ss liberty sg13g2_stdcell_slow_1p08V_125C.lib}
        ff {process ff liberty sg13g2_stdcell_fast_1p32V_m40C.lib}
        sf {process sf liberty sg13g2_stdcell_typ_1p20V_25C.lib}
        fs {process fs liberty sg13g2_stdcell_typ_1p20V_25C.lib}
    }

    # periphery library corners: the kit corner that gives models and
    # header, and the shift set that ages it
    variable libraryCorners {
        tt {corner tt set fresh}
        ss {corner ss set fresh}
        ff {corner ff set fresh}
        tt_eol {corner tt set table}
        ss_eol {corner ss set table}
        ff_eol {corner ff set table}
    }

    # typical model card by polarity
    variable oxideCards {n sg13g2_lv_nmos_psp p sg13g2_lv_pmos_psp}

    # supplies as factors of nominal
    variable supplyFactors {1.0 1.125 1.25}

    variable headerFields {
        nom_voltage nom_temperature time_unit voltage_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

proc ::ember::kit::root {{kit ""}} {
    variable name
    if {$kit eq ""} {
        set kit $name
    }
    if {$kit ne $name} {
        error "kit $kit is not supported: ember-margin runs on $name only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit $kit is not installed under $::env(PDK_ROOT)"
    }
    return $path
}

# The kit's .spiceinit resolves its OSDI files through $PDK, which the default
# environment points at another kit, so every ngspice run gets it set here.
proc ::ember::kit::environment {} {
    variable name
    root
    set ::env(PDK) $name
    set ::env(OMP_NUM_THREADS) 1
}

proc ::ember::kit::spiceinit {} {
    set path [file join [root] libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        error "the kit has no ngspice .spiceinit at $path"
    }
    return $path
}

proc ::ember::kit::modelLibrary {} {
    set path [file join [root] libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $path]} {
        error "the kit has no cornerMOSlv.lib at $path"
    }
    return $path
}

proc ::ember::kit::corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner': the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

proc ::ember::kit::libraryCorner {corner} {
    variable libraryCorners
    if {![dict exists $libraryCorners $corner]} {
        error "unknown library corner '$corner': the library corners are [join [dict keys $libraryCorners] {, }]"
    }
    return [dict get $libraryCorners $corner]
}

# The kit corner of a library corner, whose models and header it takes. A
# kit corner stands for itself, so the bit-cell corners pass through.
proc ::ember::kit::modelCorner {corner} {
    variable corners
    if {[dict exists $corners $corner]} {
        return $corner
    }
    return [dict get [libraryCorner $corner] corner]
}

proc ::ember::kit::section {corner} {
    set section mos_[dict get [corner $corner] process]
    set text [::ember::readFile [modelLibrary]]
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*$" $text]} {
        error "cornerMOSlv.lib has no section $section for corner $corner"
    }
    return $section
}

proc ::ember::kit::libertyFile {corner} {
    set file [dict get [corner $corner] liberty]
    set path [file join [root] libs.ref sg13g2_stdcell lib $file]
    if {![file readable $path]} {
        error "the kit has no shipped Liberty $file for corner $corner"
    }
    return $path
}

proc ::ember::kit::header {corner} {
    return [libertyHeader [libertyFile $corner]]
}

# library attributes ahead of the first cell
proc ::ember::kit::libertyHeader {path} {
    variable headerFields
    if {![file readable $path]} {
        error "Liberty file $path cannot be read"
    }
    set text [::ember::readFile $path]
    set cut [string first "cell (" $text]
    if {$cut > 0} {
        set text [string range $text 0 $cut]
    }
    set fields {}
    foreach field $headerFields {
        if {[regexp -line "^\\s*$field\\s*:\\s*\"?(\[^;\"\]+)\"?\\s*;" $text -> value]} {
            dict set fields $field [string trim $value]
        } elseif {[regexp -line "^\\s*$field\\s*\\(\\s*(\[^)\]+)\\)\\s*;" $text -> value]} {
            dict set fields $field [string map {" " ""} $value]
        } else {
            error "the Liberty header of [file tail $path] has no $field"
        }
    }
    foreach field {nom_voltage nom_temperature} {
        if {![::ember::isNumber [dict get $fields $field]]} {
            error "$field in [file tail $path] is not a number: [dict get $fields $field]"
        }
    }
    return $fields
}

proc ::ember::kit::nominalSupply {corner} {
    return [dict get [header $corner] nom_voltage]
}

proc ::ember::kit::temperature {corner} {
    return [dict get [header $corner] nom_temperature]
}

proc ::ember::kit::supplies {corner} {
    variable supplyFactors
    set nominal [nominalSupply $corner]
    set result {}
    foreach factor $supplyFactors {
        lappend result [format %.4g [expr {$nominal * $factor}]]
    }
    return $result
}

proc ::ember::kit::checkSupply {corner vdd} {
    set nominal [nominalSupply $corner]
    if {![::ember::isNumber $vdd]} {
        error "supply $vdd of corner $corner is not a number"
    }
    if {abs($vdd - $nominal) > 5e-4} {
        error "corner $corner is configured at $vdd V, but its Liberty header gives nom_voltage $nominal V"
    }
    return $nominal
}

# model lines, equal in effect to signoff's header
proc ::ember::kit::spiceHeader {corner} {
    set lines [list "* models of corner $corner"]
    lappend lines ".lib [modelLibrary] [section $corner]"
    lappend lines ".temp [temperature $corner]"
    return [join $lines \n]\n
}

# Oxide of the typical model card of one polarity, as thickness_m and
# permittivity. The card gives TOXO as a number times a corner factor,
# which the mos_tt section sets.
proc ::ember::kit::oxide {polarity {parameters ""} {corners ""}} {
    variable oxideCards
    if {![dict exists $oxideCards $polarity]} {
        error "no model card is known for polarity '$polarity': the polarities are n and p"
    }
    set model [dict get $oxideCards $polarity]
    if {$parameters eq ""} {
        set parameters [file join [root] libs.tech ngspice models sg13g2_moslv_parm.lib]
    }
    if {$corners eq ""} {
        set corners [modelLibrary]
    }
    foreach path [list $parameters $corners] {
        if {![file readable $path]} {
            error "model file $path cannot be read"
        }
    }

    # the card's lines
    set card ""
    set inside 0
    foreach line [split [::ember::readFile $parameters] \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\s*\\.model\\s+$model\\s" $line]} {
                set inside 1
                append card $line\n
            }
            continue
        }
        if {![regexp {^\s*\+} $line]} {
            break
        }
        append card $line\n
    }
    if {!$inside} {
        error "[file tail $parameters] has no model card $model"
    }

    set values {}
    foreach name {toxo epsroxo} {
        if {![regexp -nocase "\[\\s+\]$name\\s*=\\s*('\[^'\]*'|\\S+)" $card -> value]} {
            error "model card $model in [file tail $parameters] has no $name"
        }
        dict set values $name [string trim $value ']
    }

    # corner factor
    set thickness [dict get $values toxo]
    if {[regexp {^\s*([^*\s]+)\s*\*\s*(\w+)\s*$} $thickness -> number factorName]} {
        set factor [typicalParameter $corners $factorName]
    } else {
        set number $thickness
        set factor 1.0
    }
    if {$factor <= 0} {
        error "section mos_tt of [file tail $corners] sets $factorName to $factor, which is not above zero"
    }
    foreach {name value} [list toxo $number epsroxo [dict get $values epsroxo]] {
        if {![::ember::isNumber $value] || $value <= 0} {
            error "model card $model in [file tail $parameters] has $name '$value', which is not a positive number"
        }
    }
    return [dict create thickness_m [expr {$number * $factor}] permittivity [dict get $values epsroxo]]
}

# A .param of the mos_tt section
proc ::ember::kit::typicalParameter {path name} {
    set inside 0
    foreach line [split [::ember::readFile $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+mos_tt\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.endl} $line]} {
            break
        } elseif {$inside && [regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![::ember::isNumber $value]} {
                error "$name in section mos_tt of [file tail $path] is not a number: $value"
            }
            return $value
        }
    }
    error "section mos_tt of [file tail $path] sets no $name"
}
