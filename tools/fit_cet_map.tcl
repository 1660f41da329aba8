#!/usr/bin/env tclsh
# CET map fit for the occupancy method

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ember
package require math::optimize
set usage "usage: tools/fit_cet_map.tcl ?-table TSV? ?-out FILE? ?-starts N?"

set frequency [expr {1.0 / 12e-9}]
set tenYears $::ember::occupancy::tenYears
set exponent [expr {1.0 / 6.0}]
set calibrationDuty 0.5
set spreads {capture_decades 2 ratio_decades 1}

# starting points
set starts {
    {0.5 3.0 1.0 9.0 -2.0}
    {0.5 5.0 0.5 9.5 0.5}
    {0.3 2.0 -2.0 8.0 1.0}
    {0.7 7.0 1.5 10.0 -1.0}
    {0.5 0.0 0.0 6.0 2.0}
    {0.2 9.0 -3.0 4.0 1.0}
}

# map of the fitted polarity
proc mapOf {polarity weight firstCapture firstRatio secondCapture secondRatio} {
    global spreads
    return [dict create spreads $spreads [ember::occupancy::polarityKey $polarity] [dict create weight $weight \
        first [dict create mu_c $firstCapture delta $firstRatio] \
        second [dict create mu_c $secondCapture delta $secondRatio]]]
}

# The simplex moves the logit of the weight and not the weight itself,
# because a step on the weight could leave 0 to 1.
proc objective {logit firstCapture firstRatio secondCapture secondRatio} {
    global targets grids tenYears calibrationDuty fitting
    set weight [expr {1.0 / (1.0 + exp(-$logit))}]

    # A mean past its range scores 1e3 plus the distance and skips the
    # quadrature, because the grid reaches only six spreads past the range.
    lassign [dict get $::ember::occupancy::meanRange capture] captureLow captureHigh
    lassign [dict get $::ember::occupancy::meanRange ratio] ratioLow ratioHigh
    set outside 0.0
    foreach value [list $firstCapture $secondCapture] {
        set outside [expr {$outside + max(0.0, $captureLow - $value, $value - $captureHigh)}]
    }
    foreach value [list $firstRatio $secondRatio] {
        set outside [expr {$outside + max(0.0, $ratioLow - $value, $value - $ratioHigh)}]
    }
    if {$outside > 0} {
        return [expr {1e3 + $outside}]
    }

    # sum of squared residuals
    set residuals [ember::occupancy::residuals [mapOf $fitting $weight $firstCapture $firstRatio \
        $secondCapture $secondRatio] $fitting $targets $grids $tenYears $calibrationDuty]
    set sum 0.0
    dict for {name residual} $residuals {
        set sum [expr {$sum + $residual * $residual}]
    }
    return $sum
}

# objective at given numbers
proc objectiveAt {polarity table numbers} {
    global targets grids frequency tenYears exponent calibrationDuty fitting
    set fitting $polarity
    set targets [ember::occupancy::targets $table $polarity $tenYears $exponent $calibrationDuty]
    set grids [ember::occupancy::targetGrids $targets $frequency]
    lassign $numbers weight firstCapture firstRatio secondCapture secondRatio
    if {$weight <= 0 || $weight >= 1} {
        error "a weight of $weight has no logit"
    }
    return [objective [expr {log($weight / (1.0 - $weight))}] $firstCapture $firstRatio \
        $secondCapture $secondRatio]
}

# least objective, first of equals
proc bestEnd {ends} {
    if {![llength $ends]} {
        error "no fit ended"
    }
    set best {}
    foreach end $ends {
        set value [lindex $end 1]
        if {![ember::isNumber $value]} {
            error "a fit ended with the objective '$value', which is not a number"
        }
        if {![llength $best] || $value < [lindex $best 1]} {
            set best $end
        }
    }
    return $best
}

# three Nelder-Mead rounds a start
proc fit {polarity table startCount} {
    global targets grids frequency tenYears exponent calibrationDuty starts fitting
    set fitting $polarity
    set targets [ember::occupancy::targets $table $polarity $tenYears $exponent $calibrationDuty]
    set grids [ember::occupancy::targetGrids $targets $frequency]

    set ends {}
    foreach start [lrange $starts 0 [expr {$startCount - 1}]] {
        lassign $start weight
        set point [lreplace $start 0 0 [expr {log($weight / (1.0 - $weight))}]]
        set scale {1.0 1.0 0.5 1.0 0.5}
        for {set round 0} {$round < 3} {incr round} {
            set result [math::optimize::nelderMead objective $point -scale $scale -ftol 1e-12 -maxiter 3000]
            set point [dict get $result x]
            set scale {0.3 0.3 0.15 0.3 0.15}
        }
        set value [dict get $result y]
        puts stderr [format "%s start {%s}: objective %.3g after %s steps (%s)" \
            $polarity $start $value [dict get $result nIter] [dict get $result status]]
        lappend ends [list $point $value]
    }

    lassign [lindex [bestEnd $ends] 0] logit firstCapture firstRatio secondCapture secondRatio
    return [list [format %.6f [expr {1.0 / (1.0 + exp(-$logit))}]] \
        [format %.6f $firstCapture] [format %.6f $firstRatio] \
        [format %.6f $secondCapture] [format %.6f $secondRatio]]
}

proc bounds {name} {
    lassign [dict get $::ember::occupancy::meanRange $name] low high
    return "[format %g $low] to [format %g $high]"
}

# Every figure of a block is computed from the rounded numbers, so that
# the file agrees with itself when the numbers are read back.
proc polarityBlock {polarity table numbers} {
    global frequency tenYears exponent calibrationDuty spreads
    lassign $numbers weight firstCapture firstRatio secondCapture secondRatio
    set key [ember::occupancy::polarityKey $polarity]
    set oxide [ember::kit::oxide $polarity]
    set map [mapOf $polarity {*}$numbers]
    set targets [ember::occupancy::targets $table $polarity $tenYears $exponent $calibrationDuty]
    set grids [ember::occupancy::targetGrids $targets $frequency]
    set residuals [ember::occupancy::residuals $map $polarity $targets $grids $tenYears $calibrationDuty]
    set expected [format %.6f [ember::occupancy::expectation $map $key \
        [ember::occupancy::calibrationGrid $grids $targets $tenYears $calibrationDuty]]]
    set row [ember::occupancy::calibrationRow $table $polarity $calibrationDuty]
    set density [format %.6g [expr {$row / ([ember::occupancy::sheetAmplitude $oxide] * $expected) * 1e-12}]]

    set lines [list "$key \{" "    weight $weight" \
        "    first \{mu_c $firstCapture delta $firstRatio\}" \
        "    second \{mu_c $secondCapture delta $secondRatio\}" \
        "    oxide_m [dict get $oxide thickness_m]" \
        "    permittivity [dict get $oxide permittivity]" \
        "    row_mv [ember::mv $row]" \
        "    expected_occupancy $expected" \
        "    density_per_um2 $density" \
        "    residuals_pct \{"]
    dict for {name residual} $residuals {
        lappend lines [format "        %-9s %.4f" $name [expr {$residual * 100.0}]]
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]
}

# text of the map file
proc mapText {table fitted} {
    global frequency tenYears exponent calibrationDuty spreads
    set text "# generated by tools/fit_cet_map.tcl from the duty table and the kit's typical model cards
# The CET map of the occupancy method. Per polarity, each of two components has log10 tau_c
# normal with mean mu_c and log10(tau_e / tau_c) normal with mean delta, in decades of seconds.
frequency_hz [format %.10g $frequency]
ten_years_s $tenYears
growth_exponent [format %.10g $exponent]
calibration_duty $calibrationDuty

# The spreads are fixed, not fitted. A fitted capture spread would trade
# against mu_c, because both set how fast the shift grows from 1e6 s to ten
# years, so it stays at 2 decades. A fitted ratio spread would trade
# against delta, because both set how steeply the duty rows rise, so it
# stays at 1 decade. The quadrature holds mu_c within [bounds capture] and delta
# within [bounds ratio] (decades).
#
# The upper bound of mu_c is a choice and not a fit. The targets do not say
# how many traps lie out of reach of ten years, so a fit can always move
# more of them there and raise n_T. We hold the mean capture time of a
# component within 1e10 s, thirty times the ten-year span, and a component
# that ends on this bound sets n_T by it.
spreads \{
    capture_decades [dict get $spreads capture_decades]
    ratio_decades [dict get $spreads ratio_decades]
\}
"
    foreach polarity {n p} {
        append text "\n[polarityBlock $polarity $table [dict get $fitted $polarity]]\n"
    }
    return $text
}

proc main {arguments} {
    global root starts usage
    set option [ember::parseOptions fit_cet_map $arguments [list \
        [list table 0 [file join $root data duty_table.tsv]] \
        [list out 0 [file join $root data cet_map.tcl]] {starts 0 6}]]
    set startCount [dict get $option starts]
    if {![string is integer -strict $startCount] || $startCount < 1 || $startCount > [llength $starts]} {
        error "-starts must be from 1 to [llength $starts]\n$usage"
    }
    set table [ember::dutytable::read [dict get $option table]]

    set fitted {}
    foreach polarity {n p} {
        dict set fitted $polarity [fit $polarity $table $startCount]
    }
    ember::writeFile [dict get $option out] [mapText $table $fitted]
    puts "CET map written to [dict get $option out]"
}

# stop here when sourced
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

if {[catch {main $argv} message]} {
    if {![string match "fit_cet_map: *" $message]} {
        set message "fit_cet_map: $message"
    }
    puts stderr $message
    exit 1
}
