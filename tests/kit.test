# Kit access

test kit-name-1 {a kit that the machine lacks is refused by name} -body {
    ember::kit::root nokit
} -returnCodes error -match glob -result "kit nokit is not supported*"

test kit-root-1 {PDK_ROOT must be set} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ember::kit::root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "PDK_ROOT is not set*"

test kit-root-2 {an install without the kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [scratch empty_pdk_root]
} -body {
    ember::kit::root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "kit ihp-sg13g2 is not installed*"

test kit-corner-1 {an unknown corner fails} -body {
    ember::kit::corner nokit
} -returnCodes error -match glob -result "unknown corner 'nokit'*"

test kit-section-1 {each corner maps to its model section} -body {
    lmap corner {tt ss ff sf fs} {ember::kit::section $corner}
} -result {mos_tt mos_ss mos_ff mos_sf mos_fs}

test kit-supply-1 {nominal supplies come from the shipped headers} -body {
    lmap corner {tt ss ff sf fs} {ember::kit::nominalSupply $corner}
} -result {1.2 1.08 1.32 1.2 1.2}

test kit-supply-2 {the three supplies are nominal, +12.5% and +25%} -body {
    list [ember::kit::supplies tt] [ember::kit::supplies ss] [ember::kit::supplies ff]
} -result {{1.2 1.35 1.5} {1.08 1.215 1.35} {1.32 1.485 1.65}}

test kit-temperature-1 {temperatures come from the shipped headers} -body {
    lmap corner {tt ss ff sf fs} {ember::kit::temperature $corner}
} -result {25 125 -40 25 25}

test kit-check-1 {a configured supply within 0.5 mV of the header passes} -body {
    ember::kit::checkSupply tt 1.2004
} -result 1.2

test kit-check-2 {a configured supply just past 0.5 mV from the header fails} -body {
    ember::kit::checkSupply tt 1.2006
} -returnCodes error -match glob -result "*nom_voltage 1.2 V"

test kit-check-3 {a supply below the header fails too} -body {
    ember::kit::checkSupply ss 1.0794
} -returnCodes error -match glob -result "corner ss is configured at 1.0794 V*"

test kit-header-1 {a header without nom_voltage fails} -body {
    ember::kit::libertyHeader [file join $here cases liberty_header_no_nom_voltage.lib]
} -returnCodes error -match glob -result "*has no nom_voltage"

test kit-header-2 {a nom_voltage that is not a number fails} -body {
    ember::kit::libertyHeader [file join $here cases liberty_header_garbled_voltage.lib]
} -returnCodes error -match glob -result "nom_voltage * is not a number: typical"

test kit-header-3 {a missing Liberty file fails} -body {
    ember::kit::libertyHeader [file join $here cases no_such_file.lib]
} -returnCodes error -match glob -result "*cannot be read"

test kit-header-4 {the measurement thresholds are read} -body {
    set header [ember::kit::header tt]
    list [dict get $header slew_lower_threshold_pct_rise] [dict get $header input_threshold_pct_fall] \
        [dict get $header time_unit]
} -result {20 50 1ns}

test kit-header-5 {a nom_temperature that is not a number fails by its own name} -body {
    ember::kit::libertyHeader [file join $here cases liberty_header_garbled_temperature.lib]
} -returnCodes error -result {nom_temperature in liberty_header_garbled_temperature.lib is not a number: hot}

test kit-spice-1 {our model header names the corner's section and temperature} -body {
    set text [ember::kit::spiceHeader ss]
    list [regexp {cornerMOSlv.lib mos_ss} $text] [regexp {\.temp 125} $text]
} -result {1 1}
