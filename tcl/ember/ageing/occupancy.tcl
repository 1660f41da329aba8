# Occupancy ageing method

namespace eval ::ember::occupancy {
    variable charge 1.602176634e-19
    variable vacuumPermittivity 8.8541878128e-12

    # shift set ages (s)
    variable agedTime 1e8
    variable tenYears 3.156e8

    variable baseSeed 7919

    # The quadrature grid, in decades, reaches six spreads past the widest
    # means that a map may hold.
    variable step 0.25
    variable captureRange {-26.0 22.0}
    variable ratioRange {-12.0 12.0}
    variable meanRange {capture {-14.0 10.0} ratio {-6.0 6.0}}
    variable reach 6.0

    # grids by workload and setting
    variable storedGrids {}

    # Uniforms are multiplied in chunks, because exp(-mean) underflows past
    # a mean of about 745.
    variable poissonChunk 500.0

    # generator state
    variable state {1 1}
}

namespace eval ::ember::occupancy::tcl::mathfunc {}

# 1 - exp(-x)
# Below x = 1 the plain form cancels (it gives 0.0 at x = 1e-17). Above it
# the sinh form overflows (past x = 1421), so each range has its own form.
proc ::ember::occupancy::tcl::mathfunc::oneMinusExp {x} {
    if {$x < 1.0} {
        return [expr {2.0 * sinh(0.5 * $x) * exp(-0.5 * $x)}]
    }
    return [expr {1.0 - exp(-$x)}]
}

proc ::ember::occupancy::oneMinusExp {x} {
    if {![::ember::isNumber $x]} {
        error "1 - exp(-x): x is not a number: '$x'"
    }
    return [expr {oneMinusExp($x)}]
}

# Eq. 1, unchecked
proc ::ember::occupancy::occupied {tauCapture tauEmission time duty frequency} {
    set rate [expr {$duty / $tauCapture + (1.0 - $duty) / $tauEmission}]
    return [expr {oneMinusExp($duty / ($frequency * $tauCapture))
        / oneMinusExp($rate / $frequency) * oneMinusExp($time * $rate)}]
}

# Eq. 1, arguments checked
proc ::ember::occupancy::probability {tauCapture tauEmission time duty frequency} {
    foreach {name value} [list tau_c $tauCapture tau_e $tauEmission t $time DF $duty f $frequency] {
        if {![::ember::isNumber $value]} {
            error "Eq. 1: $name is not a number: '$value'"
        }
    }
    foreach {name value} [list tau_c $tauCapture tau_e $tauEmission f $frequency] {
        if {$value <= 0} {
            error "Eq. 1: $name is $value, which is not above zero"
        }
    }
    if {$time < 0} {
        error "Eq. 1: t is $time, which is below zero"
    }
    if {$duty < 0 || $duty > 1} {
        error "Eq. 1: DF is $duty, outside 0 to 1"
    }
    return [occupied $tauCapture $tauEmission $time $duty $frequency]
}

# The quadrature

# Eq. 1 over the grid
proc ::ember::occupancy::grid {duty time frequency} {
    variable step
    variable captureRange
    variable ratioRange
    variable storedGrids
    probability 1.0 1.0 $time $duty $frequency
    set key [list $duty $time $frequency $step $captureRange $ratioRange]
    if {[dict exists $storedGrids $key]} {
        return [dict get $storedGrids $key]
    }

    # one row per capture node
    lassign $captureRange captureLow captureHigh
    lassign $ratioRange ratioLow ratioHigh
    set captureCount [expr {int(round(($captureHigh - $captureLow) / $step)) + 1}]
    set ratioCount [expr {int(round(($ratioHigh - $ratioLow) / $step)) + 1}]
    set rows {}
    for {set i 0} {$i < $captureCount} {incr i} {
        set tauCapture [expr {10.0 ** ($captureLow + $i * $step)}]
        set row {}
        for {set j 0} {$j < $ratioCount} {incr j} {
            set tauEmission [expr {$tauCapture * 10.0 ** ($ratioLow + $j * $step)}]
            lappend row [occupied $tauCapture $tauEmission $time $duty $frequency]
        }
        lappend rows $row
    }

    set grid [dict create duty $duty time $time frequency $frequency rows $rows]
    dict set storedGrids $key $grid
    return $grid
}

# normal weights near a mean
proc ::ember::occupancy::weights {mean spread low count description} {
    variable step
    variable reach
    set first [expr {max(0, int(ceil(($mean - $reach * $spread - $low) / $step)))}]
    set last [expr {min($count - 1, int(floor(($mean + $reach * $spread - $low) / $step)))}]
    if {$low + $first * $step > $mean - $reach * $spread + $step
            || $low + $last * $step < $mean + $reach * $spread - $step} {
        error "$description $mean with a spread of $spread decades reaches past the quadrature grid"
    }

    set weights {}
    set sum 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set z [expr {($low + $i * $step - $mean) / $spread}]
        set weight [expr {exp(-0.5 * $z * $z)}]
        lappend weights $weight
        set sum [expr {$sum + $weight}]
    }
    return [list $first [lmap weight $weights {expr {$weight / $sum}}]]
}

# E[P_occ] of one polarity
proc ::ember::occupancy::expectation {map polarity grid} {
    variable captureRange
    variable ratioRange
    set spreads [dict get $map spreads]
    set captureSpread [dict get $spreads capture_decades]
    set ratioSpread [dict get $spreads ratio_decades]
    set rows [dict get $grid rows]
    set entry [dict get $map $polarity]
    set weight [dict get $entry weight]

    set total 0.0
    foreach component {first second} share [list $weight [expr {1.0 - $weight}]] {
        if {$share == 0} {
            continue
        }
        lassign [weights [dict get $entry $component mu_c] $captureSpread \
            [lindex $captureRange 0] [llength $rows] "$polarity $component mu_c"] captureFirst captureWeights
        lassign [weights [dict get $entry $component delta] $ratioSpread \
            [lindex $ratioRange 0] [llength [lindex $rows 0]] "$polarity $component delta"] ratioFirst ratioWeights
        set ratioLast [expr {$ratioFirst + [llength $ratioWeights] - 1}]

        set sum 0.0
        set index $captureFirst
        foreach captureWeight $captureWeights {
            set inner 0.0
            foreach value [lrange [lindex $rows $index] $ratioFirst $ratioLast] ratioWeight $ratioWeights {
                set inner [expr {$inner + $value * $ratioWeight}]
            }
            set sum [expr {$sum + $captureWeight * $inner}]
            incr index
        }
        set total [expr {$total + $share * $sum}]
    }
    return $total
}

# The map file

proc ::ember::occupancy::mapPath {} {
    return [file join $::ember::root data cet_map.tcl]
}

# CET map as a dict
proc ::ember::occupancy::readMap {{path ""}} {
    variable meanRange
    if {$path eq ""} {
        set path [mapPath]
    }
    set path [file normalize $path]
    if {![file readable $path]} {
        error "CET map $path cannot be read"
    }

    # text without comment lines
    set lines {}
    set number 0
    foreach line [split [::ember::readFile $path] \n] {
        incr number
        if {![regexp {^\s*#} $line]} {
            lappend lines $number $line
        }
    }
    set map [join [lmap {number line} $lines {set line}] \n]
    if {[catch {dict size $map}]} {
        lassign [breakingLine $lines] number line
        error "CET map $path is not a list of names and values from line $number: $line"
    }

    # top level
    checkKeys $map {frequency_hz ten_years_s growth_exponent calibration_duty spreads nmos pmos} $path
    foreach key {frequency_hz ten_years_s growth_exponent} {
        positive [dict get $map $key] $key $path
    }
    fraction [dict get $map calibration_duty] calibration_duty $path
    checkKeys [dict get $map spreads] {capture_decades ratio_decades} "$path spreads"
    foreach key {capture_decades ratio_decades} {
        positive [dict get $map spreads $key] "spreads $key" $path
    }

    # each polarity
    foreach polarity {nmos pmos} {
        set entry [dict get $map $polarity]
        checkKeys $entry {weight first second oxide_m permittivity row_mv expected_occupancy
            density_per_um2 residuals_pct} "$path $polarity"
        fraction [dict get $entry weight] "$polarity weight" $path
        foreach component {first second} {
            checkKeys [dict get $entry $component] {mu_c delta} "$path $polarity $component"
            foreach {key range} [list mu_c [dict get $meanRange capture] delta [dict get $meanRange ratio]] {
                set value [dict get $entry $component $key]
                number $value "$polarity $component $key" $path
                lassign $range low high
                if {$value < $low || $value > $high} {
                    error "CET map $path has $polarity $component $key $value, outside $low to $high"
                }
            }
        }
        foreach key {oxide_m permittivity row_mv expected_occupancy density_per_um2} {
            positive [dict get $entry $key] "$polarity $key" $path
        }
        set residuals [dict get $entry residuals_pct]
        if {[catch {dict size $residuals}] || ![dict size $residuals]} {
            error "CET map $path has no list of names and values under $polarity residuals_pct"
        }
        checkUnique $residuals "$path $polarity residuals_pct"
        dict for {key value} $residuals {
            number $value "$polarity residuals_pct $key" $path
        }
    }

    checkCalibration $map $path
    return $map
}

# first breaking line
proc ::ember::occupancy::breakingLine {lines} {
    set text ""
    set start {}
    foreach {number line} $lines {
        if {$start eq "" && [string trim $line] ne ""} {
            set start [list $number [string trim $line]]
        }
        append text $line \n
        if {[string is list $text] && [llength $text] % 2 == 0} {
            set start {}
        }
    }
    return $start
}

# A tenfold typo in one entry still reads as a plausible number, so the
# entries must give row_mv back at the calibration point, within 1%.
proc ::ember::occupancy::checkCalibration {map path} {
    set duty [dict get $map calibration_duty]
    set time [dict get $map ten_years_s]
    set grid [grid $duty $time [dict get $map frequency_hz]]
    set quadrature {}
    foreach polarity {nmos pmos} {
        if {[catch {expectation $map $polarity $grid} value]} {
            error "CET map $path: $value"
        }
        dict set quadrature $polarity $value
    }

    foreach polarity {nmos pmos} {
        set entry [dict get $map $polarity]
        set expected [dict get $quadrature $polarity]
        set stored [dict get $entry expected_occupancy]
        if {abs($stored - $expected) > 0.01 * $expected} {
            error [format "CET map %s %s has expected_occupancy %s, more than 1%% off %.6f from the quadrature\
                at DF %s and %s s" $path $polarity $stored $expected $duty $time]
        }

        set sheet [sheetAmplitude [dict create thickness_m [dict get $entry oxide_m] \
            permittivity [dict get $entry permittivity]]]
        set shift [expr {[dict get $entry density_per_um2] * 1e12 * $sheet * $expected}]
        set row [expr {[dict get $entry row_mv] / 1000.0}]
        if {abs($shift - $row) > 0.01 * $row} {
            error [format "CET map %s %s has density_per_um2 %s, which gives a mean shift of %.3f mV\
                at DF %s and %s s, more than 1%% off row_mv %s" $path $polarity \
                [dict get $entry density_per_um2] [expr {$shift * 1e3}] $duty $time [dict get $entry row_mv]]
        }
    }
}

proc ::ember::occupancy::checkKeys {entry keys where} {
    if {[catch {dict size $entry}]} {
        error "CET map $where is not a list of names and values"
    }
    checkUnique $entry $where
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "CET map $where has no $key"
        }
    }
    foreach key [dict keys $entry] {
        if {$key ni $keys} {
            error "CET map $where has an unknown entry $key"
        }
    }
}

# A dict keeps only the last of two equal names, so a repeated name is
# looked for in the list before it is read as a dict.
proc ::ember::occupancy::checkUnique {entry where} {
    set seen {}
    foreach {key value} $entry {
        if {$key in $seen} {
            error "CET map $where has $key twice"
        }
        lappend seen $key
    }
}

proc ::ember::occupancy::number {value name path} {
    if {![::ember::isNumber $value]} {
        error "CET map $path has $name '$value', which is not a number"
    }
}

proc ::ember::occupancy::positive {value name path} {
    number $value $name $path
    if {$value <= 0} {
        error "CET map $path has $name $value, which is not above zero"
    }
}

proc ::ember::occupancy::fraction {value name path} {
    number $value $name $path
    if {$value < 0 || $value > 1} {
        error "CET map $path has $name $value, outside 0 to 1"
    }
}

proc ::ember::occupancy::polarityKey {polarity} {
    switch -- $polarity {
        n {return nmos}
        p {return pmos}
    }
    error "unknown polarity '$polarity': the polarities are n and p"
}

# Fit targets

# calibration row (V)
proc ::ember::occupancy::calibrationRow {table polarity calibrationDuty} {
    foreach duty [dict get $table duty] shift [dict get $table $polarity] {
        if {abs($duty - $calibrationDuty) < 1e-9} {
            return $shift
        }
    }
    error "the duty table has no row at DF $calibrationDuty for the calibration"
}

# Each target is {name duty time value}. The duty rows at ten years are
# ratios to the calibration row, and the growth to 1e6 s and 1e8 s follows
# the assumed power law relative to ten years.
proc ::ember::occupancy::targets {table polarity tenYears exponent calibrationDuty} {
    set reference [calibrationRow $table $polarity $calibrationDuty]
    set targets {}
    foreach duty [dict get $table duty] shift [dict get $table $polarity] {
        lappend targets [list duty_[expr {round($duty * 100)}] $duty $tenYears [expr {$shift / $reference}]]
    }
    foreach time {1e6 1e8} {
        lappend targets [list time_$time $calibrationDuty $time [expr {($time / $tenYears) ** $exponent}]]
    }
    return $targets
}

# one grid per target
proc ::ember::occupancy::targetGrids {targets frequency} {
    set grids {}
    foreach target $targets {
        lassign $target name duty time
        dict set grids $name [grid $duty $time $frequency]
    }
    return $grids
}

# relative residual per target
proc ::ember::occupancy::residuals {map polarity targets grids tenYears calibrationDuty} {
    set key [polarityKey $polarity]
    set reference [expectation $map $key [calibrationGrid $grids $targets $tenYears $calibrationDuty]]
    set result {}
    foreach target $targets {
        lassign $target name duty time value
        set model [expr {[expectation $map $key [dict get $grids $name]] / $reference}]
        dict set result $name [expr {$model / $value - 1.0}]
    }
    return $result
}

# grid of the calibration point
proc ::ember::occupancy::calibrationGrid {grids targets tenYears calibrationDuty} {
    foreach target $targets {
        lassign $target name duty time
        if {abs($duty - $calibrationDuty) < 1e-9 && abs($time - $tenYears) <= 1e-9 * $tenYears} {
            return [dict get $grids $name]
        }
    }
    error "no target sits at the calibration point, DF $calibrationDuty at $tenYears s"
}

# Traps and amplitudes

# q / C_ox (V m^2)
proc ::ember::occupancy::sheetAmplitude {oxide} {
    variable charge
    variable vacuumPermittivity
    return [expr {$charge * [dict get $oxide thickness_m]
        / ($vacuumPermittivity * [dict get $oxide permittivity])}]
}

# mean amplitude and trap count
proc ::ember::occupancy::deviceMeans {map polarity width length} {
    set entry [dict get $map [polarityKey $polarity]]
    set area [expr {$width * $length}]
    set oxide [dict create thickness_m [dict get $entry oxide_m] permittivity [dict get $entry permittivity]]
    return [dict create amplitude [expr {[sheetAmplitude $oxide] / $area}] \
        count [expr {[dict get $entry density_per_um2] * $area * 1e12}]]
}

proc ::ember::occupancy::poisson {mean} {
    variable poissonChunk
    if {![::ember::isNumber $mean] || $mean < 0} {
        error "a Poisson mean must be a number not below zero, not '$mean'"
    }

    # Uniforms come in blocks of about a chunk's need, and what a chunk
    # leaves of its block is dropped, so every draw takes a fixed path.
    set count 0
    set left [expr {double($mean)}]
    while {$left > 0} {
        set part [expr {min($left, $poissonChunk)}]
        set left [expr {$left - $part}]
        set limit [expr {exp(-$part)}]
        set block [uniforms [expr {int($part) + 16}]]
        set index 0
        set product [lindex $block 0]
        while {$product > $limit} {
            incr count
            if {[incr index] == [llength $block]} {
                set block [uniforms [expr {int($part) + 16}]]
                set index 0
            }
            set product [expr {$product * [lindex $block $index]}]
        }
    }
    return $count
}

# FNV-1a of a key
proc ::ember::occupancy::seed {key} {
    set hash 2166136261
    foreach code [scan $key [string repeat %c [string length $key]]] {
        set hash [expr {(($hash ^ $code) * 16777619) & 0xFFFFFFFF}]
    }
    return [expr {$hash % 2147483646 + 1}]
}

# The draws come from L'Ecuyer's combined generator of two multiplicative
# congruential generators (period about 2.3e18), started from two hashes of
# the key. Tcl's rand() has a cycle of 2^31 - 2, on which the streams of a
# few thousand devices already overlap.
proc ::ember::occupancy::reseed {key} {
    variable state
    set state [list [expr {[seed $key] % 2147483562 + 1}] [expr {[seed $key/second] % 2147483398 + 1}]]
    return
}

# uniforms in (0, 1)
proc ::ember::occupancy::uniforms {count} {
    variable state
    lassign $state first second
    set values [lmap i [lrepeat $count 0] {
        set first [expr {40014 * $first % 2147483563}]
        set second [expr {40692 * $second % 2147483399}]
        set difference [expr {$first - $second}]
        if {$difference < 1} {
            incr difference 2147483562
        }
        expr {$difference * 4.656613057391769e-10}
    }]
    set state [list $first $second]
    return $values
}

# One device's traps as a flat list of eta, tau_c and tau_e. The generator
# starts from the device's own key and every trap reads its four uniforms
# in the same order, so a draw never depends on what else is drawn.
proc ::ember::occupancy::drawTraps {map polarity width length key} {
    set entry [dict get $map [polarityKey $polarity]]
    set means [deviceMeans $map $polarity $width $length]
    set amplitude [dict get $means amplitude]
    set captureSpread [dict get $map spreads capture_decades]
    set ratioSpread [dict get $map spreads ratio_decades]
    set weight [dict get $entry weight]
    lassign [list [dict get $entry first mu_c] [dict get $entry first delta]] firstCapture firstRatio
    lassign [list [dict get $entry second mu_c] [dict get $entry second delta]] secondCapture secondRatio

    reseed $key
    set count [poisson [dict get $means count]]
    set traps {}
    foreach {pick radiusDraw angleDraw etaDraw} [uniforms [expr {4 * $count}]] {
        set radius [expr {sqrt(-2.0 * log($radiusDraw))}]
        set angle [expr {6.283185307179586 * $angleDraw}]
        set eta [expr {-$amplitude * log($etaDraw)}]
        if {$pick < $weight} {
            set capture [expr {$firstCapture + $captureSpread * $radius * cos($angle)}]
            set ratio [expr {$firstRatio + $ratioSpread * $radius * sin($angle)}]
        } else {
            set capture [expr {$secondCapture + $captureSpread * $radius * cos($angle)}]
            set ratio [expr {$secondRatio + $ratioSpread * $radius * sin($angle)}]
        }
        set tauCapture [expr {10.0 ** $capture}]
        lappend traps $eta $tauCapture [expr {$tauCapture * 10.0 ** $ratio}]
    }
    return $traps
}

# device shift per time (V)
proc ::ember::occupancy::deviceShift {traps duty times frequency} {
    probability 1.0 1.0 0.0 $duty $frequency
    set shifts {}
    foreach time $times {
        if {![::ember::isNumber $time] || $time < 0} {
            error "a shift time must be a number not below zero, not '$time'"
        }
        set sum 0.0
        if {$duty > 0} {
            foreach {eta tauCapture tauEmission} $traps {
                set sum [expr {$sum + $eta * [occupied $tauCapture $tauEmission $time $duty $frequency]}]
            }
        }
        lappend shifts $sum
    }
    return $shifts
}

# Shift sets

namespace eval ::ember::occupancy {
    # samples 1 to 200, the largest draw of the specification
    variable lastSample 200
}

# A sample number is read as decimal, because Tcl reads 08 as bad octal
# and 07 would name a folder other than 7.
proc ::ember::occupancy::sampleNumber {sample} {
    variable lastSample
    if {![regexp {^[0-9]{1,9}$} $sample] || [scan $sample %d] < 1} {
        error "an occupancy sample is a whole number from 1, not '$sample'"
    }
    set number [scan $sample %d]
    if {$number > $lastSample} {
        error "occupancy sample $number is above the limit of $lastSample samples"
    }
    return $number
}

# shifts by time and device
proc ::ember::occupancy::shifts {cell profile sample {times ""} {map ""}} {
    variable agedTime
    variable tenYears
    set sample [sampleNumber $sample]
    if {$times eq ""} {
        set times [list $agedTime $tenYears]
    }
    if {$map eq ""} {
        set map [readMap]
    }
    set frequency [dict get $map frequency_hz]
    set duties [::ember::profile::duties $cell $profile]

    set result [dict create]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set polarity [dict get $device polarity]
        lassign [::ember::netlist::geometry $device] width length
        foreach parameter [dict get $device params] {
            if {[regexp -nocase {^m=(.*)$} $parameter -> multiplier] && $multiplier ne "1"} {
                error "device $name of [dict get $cell name] has m=$multiplier: the trap draw takes one device an instance"
            }
        }

        # The key holds the sample and the instance name only, so every
        # corner and supply, and the 6T and 8T cores, share their traps.
        set traps [drawTraps $map $polarity $width $length [sampleSeedKey $sample]/$name]
        foreach time $times shift [deviceShift $traps [dict get $duties $name] $times $frequency] {
            dict set result $time $name $shift
        }
    }
    return $result
}

# per-device figures over samples
proc ::ember::occupancy::summary {cell profile count {map ""}} {
    variable agedTime
    variable tenYears
    variable lastSample
    if {![string is integer -strict $count] || $count < 2} {
        error "occupancy: the sample count must be a whole number from 2, not '$count'"
    }
    if {$count > $lastSample} {
        error "occupancy: the sample count $count is above the limit of $lastSample samples"
    }
    if {$map eq ""} {
        set map [readMap]
    }
    set times [list $agedTime $tenYears]

    # shifts of every sample
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        dict for {time devices} [shifts $cell $profile $sample $times $map] {
            dict for {name shift} $devices {
                dict lappend values $name,$time $shift
            }
        }
    }

    # one row per device
    set duties [::ember::profile::duties $cell $profile]
    set rows {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        set polarity [dict get $device polarity]
        lassign [::ember::netlist::geometry $device] width length
        set means [deviceMeans $map $polarity $width $length]
        set row [list $name $polarity [dict get $duties $name] [dict get $means count] [dict get $means amplitude]]
        foreach time $times {
            lappend row [::ember::stats::moments [dict get $values $name,$time] "$name at $time s"]
        }
        lappend rows $row
    }
    return $rows
}

proc ::ember::occupancy::command {arguments} {
    variable agedTime
    variable tenYears
    set option [::ember::parseOptions occupancy $arguments {
        {cell 1 ""} {samples 0 50} {profile 0 nominal}
    }]
    set cell [::ember::bitcell::describe [dict get $option cell]]
    set count [dict get $option samples]
    set rows [summary $cell [dict get $option profile] $count]

    puts "# occupancy shifts of [dict get $cell name] over samples 1 to $count, profile [dict get $option profile], in mV"
    puts [join [list device polarity duty traps_mean amplitude_mv \
        mean_${agedTime}_s sd_${agedTime}_s mean_${tenYears}_s sd_${tenYears}_s] \t]
    foreach row $rows {
        lassign $row name polarity duty meanTraps amplitude agedMoments tenYearsMoments
        puts [join [list $name $polarity $duty [format %.1f $meanTraps] [::ember::mv $amplitude %.4f] \
            {*}[lmap value [concat $agedMoments $tenYearsMoments] {::ember::mv $value}]] \t]
    }
}

# key of a sample's trap seeds, before the instance name
proc ::ember::occupancy::sampleSeedKey {sample} {
    variable baseSeed
    return $baseSeed/[sampleNumber $sample]
}
