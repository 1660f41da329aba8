# Stability figures: worst picks and hand calculations

test snm-smaller-1 {the smaller margin is picked in either order} -body {
    list [ember::snm::smaller 0.30 0.25] [ember::snm::smaller 0.25 0.30]
} -result {0.25 0.25}

test snm-smaller-2 {a margin that is not a number fails} -body {
    ember::snm::smaller 0.3 {}
} -returnCodes error -result "margin  is not a number"

test snm-noise-1 {the smaller flip magnitude is the SNM, in either order} -body {
    list [ember::snm::noiseMargin 0.30 -0.25] [ember::snm::noiseMargin 0.25 -0.30]
} -result {0.25 0.25}

test snm-noise-2 {flips that do not bracket zero fail} -body {
    ember::snm::noiseMargin 0.30 0.25
} -returnCodes error -match glob -result "*do not bracket zero: one state has no margin"

test snm-square-1 {the smaller lobe is the SNM, in either order} -body {
    list [ember::snm::squareMargin 0.30 -0.25] [ember::snm::squareMargin 0.25 -0.30]
} -result {0.25 0.25}

test snm-square-2 {lobes of one sign fail} -body {
    ember::snm::squareMargin -0.30 -0.25
} -returnCodes error -match glob -result "*one of each sign"

test snm-gap-1 {the gap is in millivolts and has no sign} -body {
    list [format %.3f [ember::snm::gapMv 0.2561 0.2565]] [format %.3f [ember::snm::gapMv 0.2565 0.2561]]
} -result {0.400 0.400}

test snm-gap-2 {a gap of a missing figure fails} -body {
    ember::snm::gapMv 0.25 nan
} -returnCodes error -result "figure nan is not a number"

# Cells of ideal switches. The hand values follow from the trip points
# (0.5 and 0.45 V) and the conductances (pull-up 1, access 2, pull-down 10):
# a hold lobe is bounded by one trip point and a rail, a read lobe by a trip
# point and the read level 2/12 VDD = 0.2 V, and a write flips when the
# divider (VDD + 2 V_BL)/3 on the pulled node reaches the other trip point.
proc idealFigures {name} {
    set cell [ember::bitcell::describe $name [file join $::here cases $name.sp] \
        {bl BL blb BLB wl WL vdd VDD vss VSS}]
    set dir [scratch snm_$name]
    set header [writeText [file join $dir header.sp] "* ideal devices need no models\n"]
    set result [ember::bitcell::runSample [file join $dir deck] $cell tt $header {1.2} ideal {}]
    set figures {}
    foreach row [dict get $result rows] {
        lassign $row vdd metric method value
        dict set figures $metric $method $value
    }
    return $figures
}

proc near {figures expected} {
    set misses {}
    dict for {metric value} $expected {
        foreach method {noise square} {
            set got [dict get $figures $metric $method]
            if {abs($got - $value) > 0.0005} {
                lappend misses "$metric by $method: $got V against $value V"
            }
        }
    }
    return $misses
}

test snm-hand-1 {both methods give the hand values of the ideal cell to 0.5 mV} -body {
    near [idealFigures ideal_cell] {
        hold_snm_q1 0.5 hold_snm_q0 0.45 hold_snm 0.45
        read_snm_q1 0.3 read_snm_q0 0.25 read_snm 0.25
        wtp_q1 0.075 wtp_q0 0.15 wtp 0.075
    }
} -result {}

test snm-hand-2 {with the trip points swapped the other state and write are worse} -body {
    near [idealFigures ideal_cell_mirrored] {
        hold_snm_q1 0.45 hold_snm_q0 0.5 hold_snm 0.45
        read_snm_q1 0.25 read_snm_q0 0.3 read_snm 0.25
        wtp_q1 0.15 wtp_q0 0.075 wtp 0.075
    }
} -result {}
