# Occupancy method: trap draws, the kit's oxide, the CET map and the shift sets

set occupancyGoodPath [file join $here cases cet_map_good.tcl]
set occupancyGood [ember::occupancy::readMap $occupancyGoodPath]
set occupancySix [ember::bitcell::describe sram6t]
set occupancyEight [ember::bitcell::describe sram8t]
set occupancyMaps [scratch occupancy_maps]

proc occupancyCase {name} {
    return [file join $::here cases $name]
}

# Error message of a call, or what it gave if it was accepted
proc occupancyRefusal {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "accepted: $message"
}

# Mean and sample variance
proc occupancyMoments {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {$squares / ($count - 1)}]]
}

proc occupancyDevice {cell name} {
    foreach device [dict get $cell devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "cell [dict get $cell name] has no device $name"
}

proc occupancyWithin {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc occupancyMapPath {name} {
    return [file join $::occupancyMaps cet_map_$name.tcl]
}

# The good case map with one piece of text replaced, written as
# cet_map_NAME.tcl in the scratch folder. The old text must occur exactly
# once, so that each copy differs from the good map in one entry.
proc occupancyGarbled {name old new} {
    set text [ember::readFile $::occupancyGoodPath]
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "the good case map does not hold '$old' exactly once"
    }
    set text [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
    return [ember::writeFile [occupancyMapPath $name] $text]
}

# The good case map with one number of a polarity changed, and its
# expected_occupancy and density_per_um2 worked out again from the changed
# entries as the fit tool writes them, so that only the changed number can
# make the reader refuse it
proc occupancyRebalanced {name polarity keys value} {
    set map $::occupancyGood
    dict set map $polarity {*}$keys $value
    set entry [dict get $map $polarity]
    set grid [ember::occupancy::grid [dict get $map calibration_duty] [dict get $map ten_years_s] \
        [dict get $map frequency_hz]]
    set expected [format %.6f [ember::occupancy::expectation $map $polarity $grid]]
    set sheet [ember::occupancy::sheetAmplitude [dict create \
        thickness_m [dict get $entry oxide_m] permittivity [dict get $entry permittivity]]]
    dict set map $polarity expected_occupancy $expected
    dict set map $polarity density_per_um2 \
        [format %.6g [expr {[dict get $entry row_mv] / 1000.0 / ($sheet * $expected) * 1e-12}]]
    return [ember::writeFile [occupancyMapPath $name] $map]
}

proc occupancyReadGarbled {name old new} {
    if {[catch {ember::occupancy::readMap [occupancyGarbled $name $old $new]} message]} {
        return $message
    }
    return accepted
}

# Poisson draws

# 4000 draws at a mean of 1000. The standard error of the mean is
# sqrt(1000 / 4000) = 0.5, so 4 of them allow 2.0. The variance of a sample
# variance is about 2 sigma^4 / (n - 1) (the Poisson's excess kurtosis of
# 1/1000 adds nothing to speak of), a standard error of
# 1000 sqrt(2 / 3999) = 22.4, so 4 of them allow 89.
test occupancy-poisson-1 {mean and variance at a mean of 1000, past the single-product limit} -body {
    ember::occupancy::reseed poisson-1
    set draws {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend draws [ember::occupancy::poisson 1000]
    }
    lassign [occupancyMoments $draws] mean variance
    puts [format "occupancy-poisson-1: 4000 draws at 1000, mean %.3f (allowed 998 to 1002), variance %.1f (allowed 911 to 1089)" \
        $mean $variance]
    list [occupancyWithin $mean 1000 2.0] [occupancyWithin $variance 1000 89.0]
} -result {1 1}

# 20 draws at a mean of 1e5: the standard error of the mean is
# sqrt(1e5 / 20) = 70.7, so 4 of them allow 283. One draw has a standard
# deviation of 316, so each draw must lie within 10 of them (3162).
test occupancy-poisson-2 {a mean of 1e5 holds: no zero, every draw near the mean, the mean right} -body {
    ember::occupancy::reseed poisson-2
    set start [clock milliseconds]
    set draws {}
    for {set i 0} {$i < 20} {incr i} {
        lappend draws [ember::occupancy::poisson 1e5]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lassign [occupancyMoments $draws] mean variance
    puts [format "occupancy-poisson-2: 20 draws at 1e5 in %.1f s, mean %.1f (allowed 99717 to 100283), least %d, greatest %d" \
        $seconds $mean [tcl::mathfunc::min {*}$draws] [tcl::mathfunc::max {*}$draws]]
    set far {}
    foreach draw $draws {
        if {abs($draw - 1e5) > 3162} {
            lappend far $draw
        }
    }
    list [occupancyWithin $mean 1e5 283.0] $far
} -result {1 {}}

# 20000 draws at a mean of 3. Standard errors: mean sqrt(3 / 20000) = 0.0122
# (4 of them allow 0.049), variance sqrt((2 * 9 + 3) / 20000) = 0.0324 from
# sigma^4 and the fourth cumulant (4 of them allow 0.13), and the share of
# zeros, exp(-3) = 0.0498, sqrt(0.0498 * 0.9502 / 20000) = 0.00154 (4 of
# them allow 0.0062).
test occupancy-poisson-3 {a small mean of 3: mean, variance and the share of zeros} -body {
    ember::occupancy::reseed poisson-3
    set draws {}
    set zeros 0
    for {set i 0} {$i < 20000} {incr i} {
        set draw [ember::occupancy::poisson 3]
        lappend draws $draw
        if {$draw == 0} {
            incr zeros
        }
    }
    lassign [occupancyMoments $draws] mean variance
    set share [expr {$zeros / 20000.0}]
    puts [format "occupancy-poisson-3: 20000 draws at 3, mean %.4f, variance %.4f, share of zeros %.5f (exp(-3) = %.5f)" \
        $mean $variance $share [expr {exp(-3.0)}]]
    list [occupancyWithin $mean 3.0 0.049] [occupancyWithin $variance 3.0 0.13] \
        [occupancyWithin $share [expr {exp(-3.0)}] 0.0062]
} -result {1 1 1}

test occupancy-poisson-4 {a mean of zero gives zero} -body {
    ember::occupancy::reseed poisson-4
    list [ember::occupancy::poisson 0] [ember::occupancy::poisson 0.0]
} -result {0 0}

test occupancy-poisson-5 {a negative mean, one just below zero and non-numbers fail} -body {
    lmap mean {-1 -0.001 a Inf {}} {occupancyRefusal ember::occupancy::poisson $mean}
} -result {{a Poisson mean must be a number not below zero, not '-1'} {a Poisson mean must be a number not below zero, not '-0.001'} {a Poisson mean must be a number not below zero, not 'a'} {a Poisson mean must be a number not below zero, not 'Inf'} {a Poisson mean must be a number not below zero, not ''}}

# Seeds

# FNV-1a over 32 bits starts from 2166136261, which is above 2147483646, so
# the empty key gives 2166136261 - 2147483646 + 1 = 18652616. For "a"
# (code 97): 2166136261 xor 97 = 2166136228 (0x811C9DC5 -> 0x811C9DA4).
# Times 16777619 = 2^24 + 403, modulo 2^32:
#   2166136228 * 2^24 mod 2^32 = 0xA4 * 2^24 = 2751463424
#   2166136228 * 403 = 872952899884, mod 2^32 = 872952899884 - 203 * 4294967296 = 1074538796
#   sum 3826002220, seed 3826002220 - 2147483646 + 1 = 1678518575
test occupancy-seed-1 {FNV-1a of the empty key and of "a", by hand} -body {
    list [ember::occupancy::seed ""] [ember::occupancy::seed a]
} -result {18652616 1678518575}

test occupancy-seed-2 {every seed lies from 1 to 2147483646, and a key keeps its seed} -body {
    set outside {}
    set below 0
    foreach sample {1 2 3 7 50 200} {
        for {set i 0} {$i < 2000} {incr i} {
            set seed [ember::occupancy::seed 7919/$sample/x$i]
            if {![string is integer -strict $seed] || $seed < 1 || $seed > 2147483646} {
                lappend outside $seed
            }
        }
    }
    list $outside [expr {[ember::occupancy::seed 7919/7/xpl] == [ember::occupancy::seed 7919/7/xpl]}] \
        [expr {[ember::occupancy::seed 7919/7/xpl] != [ember::occupancy::seed 7919/7/xpr]}]
} -result {{} 1 1}

# Generator

# L'Ecuyer's recurrence written out apart from uniforms, from the state
# {first second}, as the values, the state after them and the count of
# differences below 1
proc occupancyLecuyer {first second count} {
    set values {}
    set wrapped 0
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {(40014 * $first) % 2147483563}]
        set second [expr {(40692 * $second) % 2147483399}]
        set z [expr {$first - $second}]
        if {$z < 1} {
            set z [expr {$z + 2147483562}]
            incr wrapped
        }
        lappend values [expr {$z * 4.656613057391769e-10}]
    }
    return [list $values [list $first $second] $wrapped]
}

# The first value from the state {12345 67890}, by hand:
#   x1 = 40014 * 12345 = 493972830, below 2147483563
#   x2 = 40692 * 67890 = 2762579880, less 2147483399 gives 615096481
#   z  = 493972830 - 615096481 = -121123651, below 1, so 2026359911
#   u  = 2026359911 * 4.656613057391769e-10 = 0.9435974020537823
# The difference taken the other way round gives 1 - u, about 0.0564.
test occupancy-generator-1 {from a fixed state, uniforms gives L'Ecuyer's combined generator} -setup {
    set savedState $ember::occupancy::state
} -body {
    set ember::occupancy::state {12345 67890}
    set values [ember::occupancy::uniforms 8]
    lassign [occupancyLecuyer 12345 67890 8] expected state wrapped
    list [expr {[lindex $values 0] == 0.9435974020537823}] [expr {$values eq $expected}] \
        [expr {$ember::occupancy::state eq $state}] [expr {$wrapped > 0 && $wrapped < 8}]
} -cleanup {
    set ember::occupancy::state $savedState
} -result {1 1 1 1}

# Amplitudes and the kit's oxide

# Hand figure of the mean amplitude of the 6T pull-up (xpl, PMOS,
# W 0.15 um, L 0.13 um) with the PMOS TOXO of 1.9704 nm:
#   C_ox = 3.9 * 8.8541878128e-12 F/m / 1.9704e-9 m = 1.75250e-2 F/m^2
#   W L  = 0.15e-6 m * 0.13e-6 m = 1.95e-14 m^2
#   eta  = 1.602176634e-19 C / (1.75250e-2 F/m^2 * 1.95e-14 m^2) = 4.688e-4 V = 0.469 mV
# The NMOS TOXO of 2.2404 nm in its place gives 13.7% more, so 0.5% tells
# the two apart.
set occupancyPullUpHand [expr {1.602176634e-19 / (3.9 * 8.8541878128e-12 / 1.9704e-9 * 0.15e-6 * 0.13e-6)}]

proc occupancyOxideMap {polarity oxide} {
    return [dict create [ember::occupancy::polarityKey $polarity] [dict create \
        oxide_m [dict get $oxide thickness_m] permittivity [dict get $oxide permittivity] density_per_um2 7000]]
}

test occupancy-amplitude-1 {the 6T pull-up has a mean amplitude of 0.469 mV, within 0.5% of the hand figure} -body {
    set device [occupancyDevice $occupancySix xpl]
    lassign [ember::netlist::geometry $device] width length
    set amplitude [dict get [ember::occupancy::deviceMeans \
        [occupancyOxideMap p [ember::kit::oxide p]] [dict get $device polarity] $width $length] amplitude]
    set wrong [dict get [ember::occupancy::deviceMeans \
        [occupancyOxideMap p [ember::kit::oxide n]] p $width $length] amplitude]
    puts [format "occupancy-amplitude-1: xpl %.5f mV, by hand %.5f mV, with the NMOS oxide %.5f mV" \
        [expr {$amplitude * 1e3}] [expr {$occupancyPullUpHand * 1e3}] [expr {$wrong * 1e3}]]
    list [dict get $device polarity] [format %.4g $width] [format %.4g $length] \
        [expr {abs($amplitude / $occupancyPullUpHand - 1.0) <= 0.005}] \
        [expr {abs($wrong / $occupancyPullUpHand - 1.0) <= 0.005}]
} -result {p 1.5e-07 1.3e-07 1 0}

# q TOXO / (eps0 eps_r) = 1.602176634e-19 * 1.9704e-9 / (8.8541878128e-12 * 3.9) = 9.1422e-18 V m^2
test occupancy-amplitude-2 {the sheet amplitude of the PMOS oxide, by hand} -body {
    set sheet [ember::occupancy::sheetAmplitude {thickness_m 1.9704e-9 permittivity 3.9}]
    expr {abs($sheet / 9.1422e-18 - 1.0) <= 1e-4}
} -result 1

# count = density * W L = 23505.1 / um^2 * 0.0195 um^2 = 458.349 for the
# good case map's PMOS
test occupancy-amplitude-3 {deviceMeans of the good case map: amplitude by hand and trap count} -body {
    set means [ember::occupancy::deviceMeans $occupancyGood p 0.15e-6 0.13e-6]
    list [format %.6g [dict get $means count]] \
        [expr {abs([dict get $means amplitude] / $occupancyPullUpHand - 1.0) <= 0.005}]
} -result {458.349 1}

test occupancy-oxide-1 {the kit's typical cards give TOXO 2.2404 nm (n) and 1.9704 nm (p), permittivity 3.9} -body {
    lmap polarity {n p} {
        set oxide [ember::kit::oxide $polarity]
        list [format %.5g [dict get $oxide thickness_m]] [format %.4g [dict get $oxide permittivity]]
    }
} -result {{2.2404e-09 3.9} {1.9704e-09 3.9}}

# The case card has an RF card ahead of the PMOS one, and the case corners
# have mos_ss and mos_tt_mismatch ahead of mos_tt, whose factors are 1.1 (n)
# and 0.95 (p): 2.5 nm * 1.1 = 2.75 nm, 2.0 nm * 0.95 = 1.9 nm.
test occupancy-oxide-2 {own files: the named card and the mos_tt factor are taken} -body {
    lmap polarity {n p} {
        set oxide [ember::kit::oxide $polarity [occupancyCase oxide_card.lib] [occupancyCase oxide_corners.lib]]
        list [format %.5g [dict get $oxide thickness_m]] [format %.4g [dict get $oxide permittivity]]
    }
} -result {{2.75e-09 3.9} {1.9e-09 4.1}}

test occupancy-oxide-3 {a card without toxo fails, though it has toxovo and a later card has toxo} -body {
    ember::kit::oxide n [occupancyCase oxide_card_no_toxo.lib] [occupancyCase oxide_corners.lib]
} -returnCodes error -result "model card sg13g2_lv_nmos_psp in oxide_card_no_toxo.lib has no toxo"

test occupancy-oxide-4 {a file without the card fails} -body {
    ember::kit::oxide p [occupancyCase oxide_card_no_toxo.lib] [occupancyCase oxide_corners.lib]
} -returnCodes error -result "oxide_card_no_toxo.lib has no model card sg13g2_lv_pmos_psp"

test occupancy-oxide-5 {a factor that mos_tt does not set fails, though mos_ss sets it} -body {
    ember::kit::oxide p [occupancyCase oxide_card.lib] [occupancyCase oxide_corners_no_factor.lib]
} -returnCodes error -result "section mos_tt of oxide_corners_no_factor.lib sets no sg13g2_lv_pmos_toxo"

test occupancy-oxide-6 {a TOXO number that is not a number fails} -body {
    ember::kit::oxide n [occupancyCase oxide_card_garbled.lib] [occupancyCase oxide_corners.lib]
} -returnCodes error -result "model card sg13g2_lv_nmos_psp in oxide_card_garbled.lib has toxo '2.2404e-O9', which is not a positive number"

test occupancy-oxide-7 {a factor that is not a number fails} -body {
    ember::kit::oxide n [occupancyCase oxide_card.lib] [occupancyCase oxide_corners_garbled.lib]
} -returnCodes error -result "sg13g2_lv_nmos_toxo in section mos_tt of oxide_corners_garbled.lib is not a number: 1.0O00"

test occupancy-oxide-8 {a TOXO number of zero fails} -body {
    ember::kit::oxide p [occupancyCase oxide_card_garbled.lib] [occupancyCase oxide_corners.lib]
} -returnCodes error -match glob -result "model card sg13g2_lv_pmos_psp in oxide_card_garbled.lib has toxo '0.0'*"

# A zero factor makes the thickness zero just as a zero number does, and
# every amplitude with it.
test occupancy-oxide-9 {a factor of zero fails} -body {
    ember::kit::oxide p [occupancyCase oxide_card.lib] [occupancyCase oxide_corners_garbled.lib]
} -returnCodes error -match glob -result "*sg13g2_lv_pmos_toxo*"

test occupancy-oxide-10 {polarity x fails, and so does a missing file} -body {
    list [occupancyRefusal ember::kit::oxide x] \
        [occupancyRefusal ember::kit::oxide n [occupancyCase oxide_no_such_card.lib] [occupancyCase oxide_corners.lib]]
} -match glob -result {{no model card is known for polarity 'x': the polarities are n and p} {model file */oxide_no_such_card.lib cannot be read}}

# Trap draws

proc occupancyDrawMap {weight} {
    set map $::occupancyGood
    dict set map nmos weight $weight
    dict set map nmos density_per_um2 20000
    return $map
}

# Moments of log10 tau_c, log10(tau_e / tau_c) and eta over a trap list,
# with the trap count and the share of etas above the given mean
proc occupancyTrapMoments {traps amplitude} {
    set captures {}
    set ratios {}
    set etas {}
    set above 0
    foreach {eta tauCapture tauEmission} $traps {
        lappend captures [expr {log10($tauCapture)}]
        lappend ratios [expr {log10($tauEmission / $tauCapture)}]
        lappend etas $eta
        if {$eta > $amplitude} {
            incr above
        }
    }
    set count [llength $etas]
    return [list $count [occupancyMoments $captures] [occupancyMoments $ratios] \
        [occupancyMoments $etas] [expr {double($above) / $count}]]
}

test occupancy-traps-1 {a key gives the same traps whatever was drawn before, another key other traps} -body {
    set first [ember::occupancy::drawTraps $occupancyGood p 0.15e-6 0.13e-6 424242]
    ember::occupancy::reseed elsewhere
    ember::occupancy::uniforms 3
    expr {srand(99)}
    expr {rand() + rand()}
    set again [ember::occupancy::drawTraps $occupancyGood p 0.15e-6 0.13e-6 424242]
    set other [ember::occupancy::drawTraps $occupancyGood p 0.15e-6 0.13e-6 424243]
    list [expr {[llength $first] % 3}] [expr {[llength $first] > 0}] [expr {$first eq $again}] [expr {$first ne $other}]
} -result {0 1 1 1}

# One 1 um x 1 um device at 20000 traps/um^2, so about n = 20000 traps.
# Each mean is allowed 4 standard errors, sd / sqrt(n), and each spread 4
# standard errors of a standard deviation, sd / sqrt(2 n).
test occupancy-traps-2 {weight 1 draws the first component only: means 7 and 1, spreads 2 and 1} -body {
    set map [occupancyDrawMap 1.0]
    lassign [occupancyTrapMoments [ember::occupancy::drawTraps $map n 1e-6 1e-6 31337] 0] \
        count capture ratio
    lassign $capture captureMean captureVariance
    lassign $ratio ratioMean ratioVariance
    puts [format "occupancy-traps-2: %d traps, log10 tau_c %.4f sd %.4f, ratio %.4f sd %.4f" \
        $count $captureMean [expr {sqrt($captureVariance)}] $ratioMean [expr {sqrt($ratioVariance)}]]
    list [occupancyWithin $captureMean 7.0 [expr {4 * 2.0 / sqrt($count)}]] \
        [occupancyWithin [expr {sqrt($captureVariance)}] 2.0 [expr {4 * 2.0 / sqrt(2 * $count)}]] \
        [occupancyWithin $ratioMean 1.0 [expr {4 * 1.0 / sqrt($count)}]] \
        [occupancyWithin [expr {sqrt($ratioVariance)}] 1.0 [expr {4 * 1.0 / sqrt(2 * $count)}]]
} -result {1 1 1 1}

test occupancy-traps-3 {weight 0 draws the second component only: means 9 and -2} -body {
    set map [occupancyDrawMap 0.0]
    lassign [occupancyTrapMoments [ember::occupancy::drawTraps $map n 1e-6 1e-6 60221] 0] \
        count capture ratio
    lassign $capture captureMean
    lassign $ratio ratioMean
    puts [format "occupancy-traps-3: %d traps, log10 tau_c %.4f, ratio %.4f" $count $captureMean $ratioMean]
    list [occupancyWithin $captureMean 9.0 [expr {4 * 2.0 / sqrt($count)}]] \
        [occupancyWithin $ratioMean -2.0 [expr {4 * 1.0 / sqrt($count)}]]
} -result {1 1}

# Weight 0.6 mixes the means to 0.6 * 7 + 0.4 * 9 = 7.8 and
# 0.6 * 1 + 0.4 * (-2) = -0.2. The mixture adds 0.6 * 0.4 * 2^2 = 0.96 to
# the capture variance of 4 and 0.6 * 0.4 * 3^2 = 2.16 to the ratio
# variance of 1. A weight of 0.4 would move the capture mean by 0.4, six
# times the allowance.
test occupancy-traps-4 {weight 0.6 mixes the components in that share} -body {
    set map [occupancyDrawMap 0.6]
    lassign [occupancyTrapMoments [ember::occupancy::drawTraps $map n 1e-6 1e-6 27183] 0] \
        count capture ratio
    lassign $capture captureMean
    lassign $ratio ratioMean
    puts [format "occupancy-traps-4: %d traps, log10 tau_c %.4f (7.8), ratio %.4f (-0.2)" $count $captureMean $ratioMean]
    list [occupancyWithin $captureMean 7.8 [expr {4 * sqrt(4.96) / sqrt($count)}]] \
        [occupancyWithin $ratioMean -0.2 [expr {4 * sqrt(3.16) / sqrt($count)}]]
} -result {1 1}

# An exponential eta has a standard deviation equal to its mean, and a
# share exp(-1) = 0.368 above the mean, with a standard error of
# sqrt(0.368 * 0.632 / n).
test occupancy-traps-5 {eta is exponential with the charge-sheet mean} -body {
    set map [occupancyDrawMap 0.6]
    set amplitude [dict get [ember::occupancy::deviceMeans $map n 1e-6 1e-6] amplitude]
    lassign [occupancyTrapMoments [ember::occupancy::drawTraps $map n 1e-6 1e-6 16180] $amplitude] \
        count capture ratio eta share
    lassign $eta etaMean etaVariance
    puts [format "occupancy-traps-5: %d traps, eta mean %.4e V (%.4e), sd %.4e V, share above the mean %.4f (%.4f)" \
        $count $etaMean $amplitude [expr {sqrt($etaVariance)}] $share [expr {exp(-1.0)}]]
    list [occupancyWithin $etaMean $amplitude [expr {4 * $amplitude / sqrt($count)}]] \
        [occupancyWithin $share [expr {exp(-1.0)}] [expr {4 * sqrt(exp(-1.0) * (1 - exp(-1.0)) / $count)}]]
} -result {1 1}

test occupancy-traps-6 {polarity x fails} -body {
    ember::occupancy::drawTraps $occupancyGood x 0.15e-6 0.13e-6 1
} -returnCodes error -result "unknown polarity 'x': the polarities are n and p"

# Device shifts

test occupancy-device-1 {the shift is the sum of eta times P_occ, one value a time in the order given} -body {
    set traps {2e-3 1e-2 5e3 5e-4 3e6 4e7}
    set times {3.156e8 1e4 1e8}
    set shifts [ember::occupancy::deviceShift $traps 0.5 $times 83333333.33]
    set hand [lmap time $times {
        expr {2e-3 * [ember::occupancy::probability 1e-2 5e3 $time 0.5 83333333.33]
            + 5e-4 * [ember::occupancy::probability 3e6 4e7 $time 0.5 83333333.33]}
    }]
    list [llength $shifts] [lmap shift $shifts value $hand {expr {abs($shift - $value) <= 1e-15}}] \
        [expr {[lindex $shifts 1] < [lindex $shifts 2] && [lindex $shifts 2] < [lindex $shifts 0]}]
} -result {3 {1 1 1} 1}

test occupancy-device-2 {DF 0 gives no shift, DF 0.001 some, and no traps none} -body {
    set traps [ember::occupancy::drawTraps $occupancyGood n 0.45e-6 0.13e-6 5150]
    list [ember::occupancy::deviceShift $traps 0 {1e8 3.156e8} 83333333.33] \
        [lmap shift [ember::occupancy::deviceShift $traps 0.001 {1e8 3.156e8} 83333333.33] {expr {$shift > 0}}] \
        [ember::occupancy::deviceShift {} 0.5 {1e8 3.156e8} 83333333.33]
} -result {{0.0 0.0} {1 1} {0.0 0.0}}

test occupancy-device-3 {a time below zero or not a number, a DF past 1 and a frequency of zero fail} -body {
    set traps {2e-3 1e-2 5e3}
    list [occupancyRefusal ember::occupancy::deviceShift $traps 0.5 {1e8 -1} 83333333.33] \
        [occupancyRefusal ember::occupancy::deviceShift $traps 0.5 {a} 83333333.33] \
        [occupancyRefusal ember::occupancy::deviceShift $traps 1.001 {1e8} 83333333.33] \
        [occupancyRefusal ember::occupancy::deviceShift $traps 0.5 {1e8} 0]
} -result {{a shift time must be a number not below zero, not '-1'} {a shift time must be a number not below zero, not 'a'} {Eq. 1: DF is 1.001, outside 0 to 1} {Eq. 1: f is 0, which is not above zero}}

# Shift sets, all from the good case map so that none waits on the fit

proc occupancySet {cell sample {profile nominal}} {
    return [ember::occupancy::shifts $cell $profile $sample "" $::occupancyGood]
}

# one time's shifts of some devices, in a fixed order
proc occupancyPick {shifts time names} {
    return [lmap name $names {dict get $shifts $time $name}]
}

test occupancy-sets-1 {a set holds 1e8 s and ten years, each with every device} -body {
    set aged [occupancySet $occupancySix 1]
    list [dict keys $aged] [lsort [dict keys [dict get $aged 1e8]]] [lsort [dict keys [dict get $aged 3.156e8]]]
} -result {{1e8 3.156e8} {xal xar xnl xnr xpl xpr} {xal xar xnl xnr xpl xpr}}

test occupancy-sets-2 {two calls give the same set} -body {
    expr {[occupancySet $occupancySix 7] eq [occupancySet $occupancySix 7]}
} -result 1

test occupancy-sets-3 {sample 7 alone equals sample 7 of a run of samples 1 to 10} -body {
    set alone [occupancySet $occupancySix 7]
    set run {}
    for {set sample 1} {$sample <= 10} {incr sample} {
        dict set run $sample [occupancySet $occupancySix $sample]
    }
    expr {[dict get $run 7] eq $alone}
} -result 1

test occupancy-sets-5 {samples 7 and 8 differ on every stressed device} -body {
    set sampleSeven [occupancySet $occupancySix 7]
    set sampleEight [occupancySet $occupancySix 8]
    lmap name {xpl xnl xpr xnr} {expr {[dict get $sampleSeven 3.156e8 $name] != [dict get $sampleEight 3.156e8 $name]}}
} -result {1 1 1 1}

test occupancy-sets-6 {the 6T and the 8T share the shifts of their common core in one sample} -body {
    set core {xpl xnl xal xpr xnr xar}
    set sixShifts [occupancySet $occupancySix 7]
    set eightShifts [occupancySet $occupancyEight 7]
    list [expr {[occupancyPick $sixShifts 1e8 $core] eq [occupancyPick $eightShifts 1e8 $core]}] \
        [expr {[occupancyPick $sixShifts 3.156e8 $core] eq [occupancyPick $eightShifts 3.156e8 $core]}] \
        [expr {[dict get $eightShifts 3.156e8 xrd] > 0}]
} -result {1 1 1}

test occupancy-sets-7 {word-line devices at DF 0 get no shift, the others some, more at ten years} -body {
    set aged [occupancySet $occupancyEight 7]
    list [occupancyPick $aged 1e8 {xal xar xra}] [occupancyPick $aged 3.156e8 {xal xar xra}] \
        [lmap name {xpl xnl xpr xnr xrd} {
            expr {[dict get $aged 1e8 $name] > 0 && [dict get $aged 3.156e8 $name] > [dict get $aged 1e8 $name]}
        }]
} -result {{0.0 0.0 0.0} {0.0 0.0 0.0} {1 1 1 1 1}}

# Q = 1 for life leaves the Q-side pull-down and the QB-side pull-up at DF 0
test occupancy-sets-8 {a stored 1 shifts only the stressed pair of the 6T} -body {
    set aged [occupancySet $occupancySix 7 stored1]
    list [occupancyPick $aged 3.156e8 {xnl xpr xal xar}] \
        [lmap name {xpl xnr} {expr {[dict get $aged 3.156e8 $name] > 0}}]
} -result {{0.0 0.0 0.0 0.0} {1 1}}

test occupancy-sets-9 {sample 1 is the first, and samples 0, -1, 1.5 and a fail} -body {
    list [dict size [occupancySet $occupancySix 1]] \
        {*}[lmap sample {0 -1 1.5 a} {occupancyRefusal occupancySet $occupancySix $sample}]
} -result {2 {an occupancy sample is a whole number from 1, not '0'} {an occupancy sample is a whole number from 1, not '-1'} {an occupancy sample is a whole number from 1, not '1.5'} {an occupancy sample is a whole number from 1, not 'a'}}

test occupancy-sets-11 {sample 200 is the last, and 201 fails by name} -body {
    list [ember::occupancy::sampleNumber 200] [dict size [occupancySet $occupancySix 200]] \
        [occupancyRefusal ember::occupancy::sampleNumber 201] [occupancyRefusal occupancySet $occupancySix 201]
} -result {200 2 {occupancy sample 201 is above the limit of 200 samples} {occupancy sample 201 is above the limit of 200 samples}}

test occupancy-count-1 {a count of 200 samples gives a row per device, and 201 fails before any draw} -body {
    set rows [ember::occupancy::summary $occupancySix nominal 200 $occupancyGood]
    list [lsort [lmap row $rows {lindex $row 0}]] \
        [occupancyRefusal ember::occupancy::summary $occupancySix nominal 201 $occupancyGood] \
        [occupancyRefusal ember::occupancy::summary $occupancySix nominal 201 {}]
} -result {{xal xar xnl xnr xpl xpr} {occupancy: the sample count 201 is above the limit of 200 samples} {occupancy: the sample count 201 is above the limit of 200 samples}}

test occupancy-sets-10 {a device with m=2 fails} -body {
    set cell $occupancySix
    set devices [dict get $cell devices]
    set device [lindex $devices 0]
    dict set device params {w=0.15u l=0.13u ng=1 m=2}
    dict set cell devices [lreplace $devices 0 0 $device]
    occupancySet $cell 1
} -returnCodes error -result "device xpl of sram6t has m=2: the trap draw takes one device an instance"

# Compound Poisson

# 10000 NMOS devices of 0.15 x 0.13 um from the good case map, every trap
# at one P of 0.4, so each shift is 0.4 times the sum of a Poisson number
# of exponential etas. The closed form is a mean of N eta P and a variance
# of N E[eta^2] P^2 = 2 N eta^2 P^2.
test occupancy-compound-1 {mean and variance of the shift against the compound Poisson closed form} -body {
    set occupancy 0.4
    set means [ember::occupancy::deviceMeans $occupancyGood n 0.15e-6 0.13e-6]
    set count [dict get $means count]
    set amplitude [dict get $means amplitude]
    set shifts {}
    for {set i 1} {$i <= 10000} {incr i} {
        set sum 0.0
        foreach {eta tauCapture tauEmission} [ember::occupancy::drawTraps $occupancyGood n 0.15e-6 0.13e-6 \
                [ember::occupancy::seed compound/$i]] {
            set sum [expr {$sum + $eta}]
        }
        lappend shifts [expr {$sum * $occupancy}]
    }
    lassign [occupancyMoments $shifts] mean variance
    set closedMean [expr {$count * $amplitude * $occupancy}]
    set closedVariance [expr {2.0 * $count * $amplitude ** 2 * $occupancy ** 2}]
    puts [format "occupancy-compound-1: 10000 devices, N %.2f, mean %.5f mV against %.5f mV (%+.3f%%),\
        variance %.5f mV^2 against %.5f mV^2 (%+.2f%%)" $count \
        [expr {$mean * 1e3}] [expr {$closedMean * 1e3}] [expr {($mean / $closedMean - 1.0) * 100}] \
        [expr {$variance * 1e6}] [expr {$closedVariance * 1e6}] [expr {($variance / $closedVariance - 1.0) * 100}]]
    list [expr {abs($mean / $closedMean - 1.0) <= 0.01}] [expr {abs($variance / $closedVariance - 1.0) <= 0.05}]
} -result {1 1}

# The map reader

test occupancy-map-1 {the good case map reads, its comments dropped} -body {
    list [dict keys $occupancyGood] [dict get $occupancyGood nmos weight] [dict get $occupancyGood pmos density_per_um2] \
        [dict get $occupancyGood pmos residuals_pct time_1e8]
} -result {{frequency_hz ten_years_s growth_exponent calibration_duty spreads nmos pmos} 0.6 23505.1 -0.0500}

test occupancy-map-2 {a map without the NMOS weight fails naming it} -body {
    occupancyReadGarbled no_weight "    weight 0.6\n" ""
} -result "CET map [occupancyMapPath no_weight] nmos has no weight"

test occupancy-map-3 {a weight just past each end of 0 to 1 fails} -body {
    list [occupancyReadGarbled weight_low "weight 0.6" "weight -0.001"] \
        [occupancyReadGarbled weight_high "weight 0.55" "weight 1.001"]
} -result [list "CET map [occupancyMapPath weight_low] has nmos weight -0.001, outside 0 to 1" \
    "CET map [occupancyMapPath weight_high] has pmos weight 1.001, outside 0 to 1"]

test occupancy-map-4 {weights of exactly 0 and 1 are accepted} -body {
    list [dict get [ember::occupancy::readMap [occupancyRebalanced weight_zero nmos weight 0]] nmos weight] \
        [dict get [ember::occupancy::readMap [occupancyRebalanced weight_one pmos weight 1]] pmos weight]
} -result {0 1}

test occupancy-map-5 {a spread of 0 or -1 fails} -body {
    list [occupancyReadGarbled capture_zero "capture_decades 2" "capture_decades 0"] \
        [occupancyReadGarbled capture_negative "capture_decades 2" "capture_decades -1"] \
        [occupancyReadGarbled ratio_zero "ratio_decades 1" "ratio_decades 0"] \
        [occupancyReadGarbled ratio_negative "ratio_decades 1" "ratio_decades -1"]
} -result [list "CET map [occupancyMapPath capture_zero] has spreads capture_decades 0, which is not above zero" \
    "CET map [occupancyMapPath capture_negative] has spreads capture_decades -1, which is not above zero" \
    "CET map [occupancyMapPath ratio_zero] has spreads ratio_decades 0, which is not above zero" \
    "CET map [occupancyMapPath ratio_negative] has spreads ratio_decades -1, which is not above zero"]

test occupancy-map-6 {a mu_c just past either end of -14 to 10 fails} -body {
    list [occupancyReadGarbled capture_high "first \{mu_c 7.0" "first \{mu_c 10.001"] \
        [occupancyReadGarbled capture_low "second \{mu_c 10.0" "second \{mu_c -14.001"]
} -result [list "CET map [occupancyMapPath capture_high] has nmos first mu_c 10.001, outside -14.0 to 10.0" \
    "CET map [occupancyMapPath capture_low] has pmos second mu_c -14.001, outside -14.0 to 10.0"]

test occupancy-map-7 {mu_c at 10 and at -14 is accepted} -body {
    list [dict get [ember::occupancy::readMap [occupancyRebalanced capture_top nmos {first mu_c} 10]] nmos first mu_c] \
        [dict get [ember::occupancy::readMap [occupancyRebalanced capture_bottom pmos {second mu_c} -14]] pmos second mu_c]
} -result {10 -14}

test occupancy-map-8 {a delta just past either end of -6 to 6 fails} -body {
    list [occupancyReadGarbled delta_high "delta 1.0" "delta 6.001"] \
        [occupancyReadGarbled delta_low "delta -1.5" "delta -6.001"]
} -result [list "CET map [occupancyMapPath delta_high] has nmos first delta 6.001, outside -6.0 to 6.0" \
    "CET map [occupancyMapPath delta_low] has pmos second delta -6.001, outside -6.0 to 6.0"]

test occupancy-map-9 {a non-number fails naming its entry} -body {
    list [occupancyReadGarbled permittivity_text "2.2404e-9\n    permittivity 3.9" "2.2404e-9\n    permittivity 3.9e"] \
        [occupancyReadGarbled capture_text "mu_c 9.0" "mu_c nine"] \
        [occupancyReadGarbled residual_text "duty_70   0.3000" "duty_70   0.3%"] \
        [occupancyReadGarbled frequency_text "frequency_hz 83333333.33" "frequency_hz 83.3MHz"]
} -result [list "CET map [occupancyMapPath permittivity_text] has nmos permittivity '3.9e', which is not a number" \
    "CET map [occupancyMapPath capture_text] has nmos second mu_c 'nine', which is not a number" \
    "CET map [occupancyMapPath residual_text] has pmos residuals_pct duty_70 '0.3%', which is not a number" \
    "CET map [occupancyMapPath frequency_text] has frequency_hz '83.3MHz', which is not a number"]

test occupancy-map-10 {an unknown key fails naming it, at the top, in a polarity and in a component} -body {
    list [occupancyReadGarbled top_unknown "calibration_duty 0.5\n" "calibration_duty 0.5\nversion 2\n"] \
        [occupancyReadGarbled polarity_unknown "density_per_um2 23505.1" "density_per_um2 23505.1\n    colour red"] \
        [occupancyReadGarbled component_unknown "first {mu_c 7.0 delta 1.0}" "first {mu_c 7.0 delta 1.0 sigma 2}"]
} -result [list "CET map [occupancyMapPath top_unknown] has an unknown entry version" \
    "CET map [occupancyMapPath polarity_unknown] pmos has an unknown entry colour" \
    "CET map [occupancyMapPath component_unknown] nmos first has an unknown entry sigma"]

test occupancy-map-11 {a file that is not a dict fails naming its line, by an odd count or an open brace} -body {
    list [occupancyReadGarbled odd_count "calibration_duty 0.5\n" "calibration_duty 0.5 0.6\n"] \
        [occupancyReadGarbled open_brace "spreads \{" "spreads \{\{"]
} -result [list "CET map [occupancyMapPath odd_count] is not a list of names and values from line 6: calibration_duty 0.5 0.6" \
    "CET map [occupancyMapPath open_brace] is not a list of names and values from line 9: spreads \{\{"]

test occupancy-map-12 {a missing file fails} -body {
    ember::occupancy::readMap [occupancyCase cet_map_no_such_file.tcl]
} -returnCodes error -result "CET map [occupancyCase cet_map_no_such_file.tcl] cannot be read"

test occupancy-map-13 {a frequency of zero and a calibration DF just past 1 fail} -body {
    list [occupancyReadGarbled frequency_zero "frequency_hz 83333333.33" "frequency_hz 0"] \
        [occupancyReadGarbled duty_high "calibration_duty 0.5" "calibration_duty 1.001"]
} -result [list "CET map [occupancyMapPath frequency_zero] has frequency_hz 0, which is not above zero" \
    "CET map [occupancyMapPath duty_high] has calibration_duty 1.001, outside 0 to 1"]

test occupancy-map-14 {a residuals_pct entry with no residuals fails} -body {
    set text [ember::readFile $occupancyGoodPath]
    regsub {(nmos \{.*?residuals_pct )\{[^\}]*\}} $text {\1{}} text
    occupancyRefusal ember::occupancy::readMap [ember::writeFile [occupancyMapPath no_residuals] $text]
} -result "CET map [occupancyMapPath no_residuals] has no list of names and values under nmos residuals_pct"

# A second nmos block, as an edit or a merge can leave behind, would hide
# the first one.
test occupancy-map-15 {an entry given twice fails} -body {
    occupancyReadGarbled nmos_twice "\npmos \{" "\nnmos \{\n    weight 0.6\n    first \{mu_c 8.0 delta 1.0\}\n    second \{mu_c 9.0 delta -2.0\}\n    oxide_m 2.2404e-9\n    permittivity 3.9\n    row_mv 33.75\n    expected_occupancy 0.45\n    density_per_um2 7000\n    residuals_pct \{duty_50 0.0000\}\n\}\n\npmos \{"
} -result "CET map [occupancyMapPath nmos_twice] has nmos twice"

# The line numbers count the comment lines that the reader drops, so the
# pmos block opens on line 35 of the good case map. An inner brace left
# open takes the closing brace of its block, and the block's own line is
# named.
test occupancy-map-16 {the first line that breaks the list is named, past comment lines and inside a block} -body {
    list [occupancyReadGarbled quote_open "ten_years_s 3.156e8" "ten_years_s \"3.156e8"] \
        [occupancyReadGarbled value_missing "growth_exponent 0.1666666667" "growth_exponent"] \
        [occupancyReadGarbled pmos_brace "pmos \{" "pmos \{\{"] \
        [occupancyReadGarbled inner_brace "first \{mu_c 6.5 delta 0.5\}" "first \{mu_c 6.5 delta 0.5"] \
        [occupancyReadGarbled brace_closed "    \}\n\}\n\npmos" "    \}\n\}\n\}\n\npmos"]
} -result [list "CET map [occupancyMapPath quote_open] is not a list of names and values from line 4: ten_years_s \"3.156e8" \
    "CET map [occupancyMapPath value_missing] is not a list of names and values from line 5: growth_exponent" \
    "CET map [occupancyMapPath pmos_brace] is not a list of names and values from line 35: pmos \{\{" \
    "CET map [occupancyMapPath inner_brace] is not a list of names and values from line 35: pmos \{" \
    "CET map [occupancyMapPath brace_closed] is not a list of names and values from line 34: \}"]

test occupancy-map-17 {a path given without its folder is named in full} -body {
    set folder [pwd]
    cd $occupancyMaps
    try {
        occupancyRefusal ember::occupancy::readMap [file tail [occupancyGarbled relative "weight 0.55" "weight 1.001"]]
    } finally {
        cd $folder
    }
} -result "CET map [occupancyMapPath relative] has pmos weight 1.001, outside 0 to 1"

# The map against itself

# Mean shift at the calibration point from a map's own entries, in mV
proc occupancyMapShift {map polarity} {
    set entry [dict get $map $polarity]
    set grid [ember::occupancy::grid [dict get $map calibration_duty] [dict get $map ten_years_s] \
        [dict get $map frequency_hz]]
    set sheet [expr {1.602176634e-19 * [dict get $entry oxide_m] / (8.8541878128e-12 * [dict get $entry permittivity])}]
    return [expr {[dict get $entry density_per_um2] * 1e12 * $sheet
        * [ember::occupancy::expectation $map $polarity $grid] * 1e3}]
}

# The good case map with density_per_um2 of one polarity times a factor,
# read back: "accepted" with the mean shift in mV, or "refused" with the
# shift taken from the message, both to two decimals
proc occupancyScaledDensity {polarity factor} {
    set density [dict get $::occupancyGood $polarity density_per_um2]
    set scaled [format %.8g [expr {$density * $factor}]]
    set name density_${polarity}_$factor
    set path [occupancyGarbled $name "density_per_um2 $density" "density_per_um2 $scaled"]
    if {[catch {ember::occupancy::readMap $path} message]} {
        if {![regexp {mean shift of ([0-9.]+) mV} $message -> shift] || $message ne "CET map $path $polarity has\
                density_per_um2 $scaled, which gives a mean shift of $shift mV at DF 0.5 and 3.156e8 s, more than 1% off\
                row_mv [dict get $::occupancyGood $polarity row_mv]"} {
            return "unexpected: $message"
        }
        return [list refused [format %.2f $shift]]
    }
    return [list accepted [format %.2f [occupancyMapShift $message $polarity]]]
}

# The good case map gives 33.750 and 68.570 mV back from its own entries.
# A density 0.99% above or below is accepted, and one 1.01% above or below
# is refused, with the shift it gives, for the NMOS 33.75 * 1.0099 = 34.08,
# 33.75 * 0.9901 = 33.42, 33.75 * 1.0101 = 34.09 and 33.75 * 0.9899 = 33.41 mV,
# and for the PMOS 69.25, 67.89, 69.26 and 67.88 mV from 68.57 mV.
test occupancy-consistency-1 {a density just inside 1% either way is accepted, one just past it is refused} -body {
    set good [lmap polarity {nmos pmos} {format %.3f [occupancyMapShift $occupancyGood $polarity]}]
    list $good {*}[lmap polarity {nmos pmos} {
        lmap factor {1.0099 0.9901 1.0101 0.9899} {occupancyScaledDensity $polarity $factor}
    }]
} -result {{33.750 68.570} {{accepted 34.08} {accepted 33.42} {refused 34.09} {refused 33.41}} {{accepted 69.25} {accepted 67.89} {refused 69.26} {refused 67.88}}}

test occupancy-consistency-2 {a row_mv changed past 1% either way is refused naming it} -body {
    list [occupancyReadGarbled row_high "row_mv 33.75" "row_mv 34.10"] \
        [occupancyReadGarbled row_low "row_mv 68.57" "row_mv 67.85"]
} -result [list "CET map [occupancyMapPath row_high] nmos has density_per_um2 8667.89, which gives a mean shift of 33.750 mV at DF 0.5 and 3.156e8 s, more than 1% off row_mv 34.10" \
    "CET map [occupancyMapPath row_low] pmos has density_per_um2 23505.1, which gives a mean shift of 68.570 mV at DF 0.5 and 3.156e8 s, more than 1% off row_mv 67.85"]

# The quadrature gives 0.374574 (NMOS) and 0.319096 (PMOS) to six decimals.
# 0.374574 * 1.0101 = 0.378357 and 0.319096 * 0.9899 = 0.315873 lie just
# past 1%, and 0.374574 * 1.0099 = 0.378282 and 0.319096 * 0.9901 = 0.315937
# just inside.
test occupancy-consistency-3 {an expected_occupancy just past 1% either way is refused, one just inside accepted} -body {
    list [occupancyReadGarbled expected_high "expected_occupancy 0.374574" "expected_occupancy 0.378357"] \
        [occupancyReadGarbled expected_low "expected_occupancy 0.319096" "expected_occupancy 0.315873"] \
        [occupancyReadGarbled expected_inside_high "expected_occupancy 0.374574" "expected_occupancy 0.378282"] \
        [occupancyReadGarbled expected_inside_low "expected_occupancy 0.319096" "expected_occupancy 0.315937"]
} -result [list "CET map [occupancyMapPath expected_high] nmos has expected_occupancy 0.378357, more than 1% off 0.374574 from the quadrature at DF 0.5 and 3.156e8 s" \
    "CET map [occupancyMapPath expected_low] pmos has expected_occupancy 0.315873, more than 1% off 0.319096 from the quadrature at DF 0.5 and 3.156e8 s" \
    accepted accepted]

# 1108.92 for 11089.2 gives a tenth of the row, 3.375 mV.
test occupancy-consistency-4 {the committed map with a tenfold typo in the NMOS density fails naming the path and the key} -body {
    ember::occupancy::readMap [occupancyCase cet_map_density_typo.tcl]
} -returnCodes error -result "CET map [occupancyCase cet_map_density_typo.tcl] nmos has density_per_um2 1108.92, which gives a mean shift of 3.375 mV at DF 0.5 and 3.156e8 s, more than 1% off row_mv 33.75"

# A capture spread of 2.1 decades takes the PMOS mu_c of 10 to 22.6, past
# the grid's end at 22 by more than one step.
test occupancy-consistency-5 {a spread that takes a mean past the quadrature grid fails naming the path} -body {
    occupancyReadGarbled capture_wide "capture_decades 2" "capture_decades 2.1"
} -result "CET map [occupancyMapPath capture_wide]: pmos second mu_c 10.0 with a spread of 2.1 decades reaches past the quadrature grid"

# The committed map

set occupancyTable [ember::dutytable::read]

test occupancy-committed-1 {the committed map reads, at ten years of 3.156e8 s, DF 0.5 and f = 1 / 12 ns} -body {
    set map [ember::occupancy::readMap]
    list [string match */data/cet_map.tcl [ember::occupancy::mapPath]] \
        [dict get $map ten_years_s] [dict get $map calibration_duty] \
        [expr {abs([dict get $map frequency_hz] * 12e-9 - 1.0) <= 1e-9}]
} -result {1 3.156e8 0.5 1}

test occupancy-committed-2 {the map's oxide figures are the kit's} -body {
    set map [ember::occupancy::readMap]
    lmap polarity {n p} {
        set oxide [ember::kit::oxide $polarity]
        set entry [dict get $map [ember::occupancy::polarityKey $polarity]]
        list [expr {[dict get $entry oxide_m] == [dict get $oxide thickness_m]}] \
            [expr {[dict get $entry permittivity] == [dict get $oxide permittivity]}]
    }
} -result {{1 1} {1 1}}

test occupancy-committed-3 {row_mv is the duty table's 50% row: 33.75 mV NMOS and 68.57 mV PMOS} -body {
    set map [ember::occupancy::readMap]
    list [dict get $map nmos row_mv] [dict get $map pmos row_mv] \
        [ember::mv [ember::occupancy::calibrationRow $occupancyTable n 0.5]] \
        [ember::mv [ember::occupancy::calibrationRow $occupancyTable p 0.5]]
} -result {33.75 68.57 33.75 68.57}

# Every stored residual, in percent, recomputed from the stored numbers and
# told apart from the stored text by more than half a unit of its fourth
# decimal. The result lists every target that misses or is missing.
proc occupancyResidualMisses {polarity} {
    set map [ember::occupancy::readMap]
    set tenYears [dict get $map ten_years_s]
    set duty [dict get $map calibration_duty]
    set targets [ember::occupancy::targets $::occupancyTable $polarity $tenYears [dict get $map growth_exponent] $duty]
    set grids [ember::occupancy::targetGrids $targets [dict get $map frequency_hz]]
    set residuals [ember::occupancy::residuals $map $polarity $targets $grids $tenYears $duty]
    set stored [dict get $map [ember::occupancy::polarityKey $polarity] residuals_pct]
    set misses {}
    dict for {name fraction} $residuals {
        set percent [expr {$fraction * 100.0}]
        if {![dict exists $stored $name]} {
            lappend misses "$name: recomputed [format %.6f $percent], not stored"
        } elseif {abs($percent - [dict get $stored $name]) > 0.00005 + 1e-12} {
            lappend misses "$name: recomputed [format %.6f $percent], stored [dict get $stored $name]"
        }
    }
    foreach name [dict keys $stored] {
        if {![dict exists $residuals $name]} {
            lappend misses "$name: stored, but no such target"
        }
    }
    puts "occupancy-targets $polarity: recomputed residuals in percent\
        [join [lmap {name fraction} $residuals {format "%s %.4f" $name [expr {$fraction * 100.0}]}] {, }]"
    return $misses
}

test occupancy-targets-1 {NMOS: every stored residual is recomputed to its printed digits} -body {
    occupancyResidualMisses n
} -result {}

test occupancy-targets-2 {PMOS: every stored residual is recomputed to its printed digits} -body {
    occupancyResidualMisses p
} -result {}

# density = row / (q TOXO / (eps0 eps_r) * E[P_occ]), per um^2. The result
# lists every polarity whose recomputed figure differs from the stored one.
test occupancy-targets-3 {density_per_um2 follows from row_mv, the sheet amplitude and expected_occupancy} -body {
    set map [ember::occupancy::readMap]
    set misses {}
    foreach key {nmos pmos} {
        set entry [dict get $map $key]
        set sheet [ember::occupancy::sheetAmplitude [dict create \
            thickness_m [dict get $entry oxide_m] permittivity [dict get $entry permittivity]]]
        set density [format %.6g [expr {[dict get $entry row_mv] / 1000.0
            / ($sheet * [dict get $entry expected_occupancy]) * 1e-12}]]
        puts "occupancy-targets-3 $key: density recomputed $density, stored [dict get $entry density_per_um2] per um^2"
        if {$density ne [dict get $entry density_per_um2]} {
            lappend misses "$key: recomputed $density, stored [dict get $entry density_per_um2]"
        }
    }
    return $misses
} -result {}

test occupancy-targets-4 {expected_occupancy is E[P_occ] at the calibration point, to its 6 decimals} -body {
    set map [ember::occupancy::readMap]
    set grid [ember::occupancy::grid [dict get $map calibration_duty] [dict get $map ten_years_s] [dict get $map frequency_hz]]
    set misses {}
    foreach key {nmos pmos} {
        set expected [format %.6f [ember::occupancy::expectation $map $key $grid]]
        if {$expected ne [dict get $map $key expected_occupancy]} {
            lappend misses "$key: recomputed $expected, stored [dict get $map $key expected_occupancy]"
        }
    }
    return $misses
} -result {}

# Quadrature

test occupancy-quadrature-1 {halving the step moves E[P_occ] of the committed map by less than 1e-6} -setup {
    set savedStep $ember::occupancy::step
} -body {
    set map [ember::occupancy::readMap]
    set workload [list [dict get $map calibration_duty] [dict get $map ten_years_s] [dict get $map frequency_hz]]
    set result {}
    foreach polarity {nmos pmos} {
        set ember::occupancy::step $savedStep
        set coarse [ember::occupancy::expectation $map $polarity [ember::occupancy::grid {*}$workload]]
        set ember::occupancy::step [expr {$savedStep / 2.0}]
        set grid [ember::occupancy::grid {*}$workload]
        set fine [ember::occupancy::expectation $map $polarity $grid]
        puts [format "occupancy-quadrature-1 %s: E\[P_occ\] %.10f at a step of %g, %.10f at %g, change %.2e" \
            $polarity $coarse $savedStep $fine $ember::occupancy::step [expr {$fine - $coarse}]]
        lappend result [llength [dict get $grid rows]] [expr {abs($fine - $coarse) < 1e-6}]
    }
    return $result
} -cleanup {
    set ember::occupancy::step $savedStep
} -result {385 1 385 1}
