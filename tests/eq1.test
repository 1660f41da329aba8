# Eq. 1 of the occupancy method against limits worked out by hand

# 1 - exp(-x) as x - x^2/2 + x^3/6 - ..., summed until a term no longer
# changes the sum
proc eq1Series {x} {
    set sum 0.0
    set term [expr {double($x)}]
    for {set n 1} {$sum + $term != $sum} {incr n} {
        set sum [expr {$sum + $term}]
        set term [expr {-$term * $x / ($n + 1)}]
    }
    return $sum
}

# Below x = 1 the plain 1 - exp(-x) loses digits, so the series is used there
proc eq1OneMinusExp {x} {
    if {$x < 1.0} {
        return [eq1Series $x]
    }
    return [expr {1.0 - exp(-$x)}]
}

proc eq1Near {value hand tolerance} {
    return [expr {abs($value - $hand) <= $tolerance * abs($hand)}]
}

# Error message of a call, or what it gave if it was accepted
proc eq1Refusal {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "accepted: $message"
}

# Sweep points

# Every decade of tau_c from 1e-6 s to 1e10 s, each with tau_e = 3 tau_c
# and tau_e = tau_c / 7
proc eq1Traps {} {
    set traps {}
    for {set decade -6} {$decade <= 10} {incr decade} {
        set tauCapture [expr {10.0 ** $decade}]
        lappend traps [list $tauCapture [expr {3.0 * $tauCapture}]] \
            [list $tauCapture [expr {$tauCapture / 7.0}]]
    }
    return $traps
}

# At DF = 1 the first factor is exactly 1, so P_occ = 1 - exp(-t / tau_c).
# Only rounding is left, hence the relative 1e-12. Each point is
# {tau_c tau_e t hand tolerance swapped}, where swapped is the hand value
# with tau_c and tau_e exchanged.
proc eq1FullPoints {} {
    set points {}
    foreach trap [eq1Traps] {
        lassign $trap tauCapture tauEmission
        foreach ratio {1e-9 0.5 3.0} {
            set time [expr {$ratio * $tauCapture}]
            lappend points [list $tauCapture $tauEmission $time \
                [eq1OneMinusExp [expr {$time / $tauCapture}]] 1e-12 \
                [eq1OneMinusExp [expr {$time / $tauEmission}]]]
        }
    }
    return $points
}

# With a = DF / (f tau_c) and b = R / f, R = DF / tau_c + (1 - DF) / tau_e,
# the first factor is (a / b) (1 + (b - a) / 2 + O(b^2)), which tends to
# DF / (tau_c R). The limit is good to a relative b / 2 at first order, and
# we allow 1e-9 + b. The third factor is taken exactly at t R = 1e-6, 0.5
# and 50.
proc eq1HighPoints {duty frequency} {
    set points {}
    foreach trap [eq1Traps] {
        lassign $trap tauCapture tauEmission
        set rate [expr {$duty / $tauCapture + (1.0 - $duty) / $tauEmission}]
        set limit [expr {$duty / $tauCapture / $rate}]
        set swappedRate [expr {$duty / $tauEmission + (1.0 - $duty) / $tauCapture}]
        set swappedLimit [expr {$duty / $tauEmission / $swappedRate}]
        foreach product {1e-6 0.5 50.0} {
            set time [expr {$product / $rate}]
            lappend points [list $tauCapture $tauEmission $time \
                [expr {$limit * [eq1OneMinusExp [expr {$time * $rate}]]}] \
                [expr {1e-9 + $rate / $frequency}] \
                [expr {$swappedLimit * [eq1OneMinusExp [expr {$time * $swappedRate}]]}]]
        }
    }
    return $points
}

# Eq. 1 at every point, as the point count, the miss count and the first
# three misses with their figures
proc eq1Sweep {points duty frequency} {
    set misses {}
    foreach point $points {
        lassign $point tauCapture tauEmission time hand tolerance
        set value [ember::occupancy::probability $tauCapture $tauEmission $time $duty $frequency]
        if {![eq1Near $value $hand $tolerance]} {
            lappend misses [format "tau_c %.3g tau_e %.3g t %.3g: %.6g against %.6g, tolerance %.2g" \
                $tauCapture $tauEmission $time $value $hand $tolerance]
        }
    }
    return [list points [llength $points] misses [llength $misses] first [lrange $misses 0 2]]
}

# Points where the tolerance would let through the swapped value or twice the hand value
proc eq1Blind {points} {
    set blind 0
    foreach point $points {
        lassign $point tauCapture tauEmission time hand tolerance swapped
        if {[eq1Near $swapped $hand $tolerance] || [eq1Near [expr {2.0 * $hand}] $hand $tolerance]} {
            incr blind
        }
    }
    return $blind
}

# DF = 1

test eq1-full-1 {DF = 1 gives 1 - exp(-t/tau_c) at 1e8 Hz} -body {
    eq1Sweep [eq1FullPoints] 1.0 1e8
} -result {points 102 misses 0 first {}}

test eq1-full-2 {DF = 1 gives 1 - exp(-t/tau_c) at 1e12 Hz} -body {
    eq1Sweep [eq1FullPoints] 1.0 1e12
} -result {points 102 misses 0 first {}}

test eq1-full-3 {the DF = 1 tolerance sees tau_c and tau_e swapped and a factor of 2 at every point} -body {
    eq1Blind [eq1FullPoints]
} -result 0

# High-frequency limit

test eq1-high-1 {DF 0.5 at 1e8 Hz follows the high-frequency limit} -body {
    eq1Sweep [eq1HighPoints 0.5 1e8] 0.5 1e8
} -result {points 102 misses 0 first {}}

test eq1-high-2 {DF 0.8 at 1e8 Hz follows the high-frequency limit} -body {
    eq1Sweep [eq1HighPoints 0.8 1e8] 0.8 1e8
} -result {points 102 misses 0 first {}}

test eq1-high-3 {DF 0.5 at 1e12 Hz follows the high-frequency limit} -body {
    eq1Sweep [eq1HighPoints 0.5 1e12] 0.5 1e12
} -result {points 102 misses 0 first {}}

test eq1-high-4 {DF 0.8 at 1e12 Hz follows the high-frequency limit} -body {
    eq1Sweep [eq1HighPoints 0.8 1e12] 0.8 1e12
} -result {points 102 misses 0 first {}}

test eq1-high-5 {the limit tolerance sees tau_c and tau_e swapped and a factor of 2 at every point} -body {
    set blind 0
    foreach duty {0.5 0.8} {
        foreach frequency {1e8 1e12} {
            incr blind [eq1Blind [eq1HighPoints $duty $frequency]]
        }
    }
    set blind
} -result 0

# A trap with tau_c = 1 s and tau_e = 3 s at DF 0.5 and 1e8 Hz has the
# limit (1/1) / (1/1 + 1/3) = 0.75 and b = (0.5 + 0.5/3) / 1e8 = 6.7e-9.
# At t = 1e8 s the third factor's argument is 6.7e7 and the factor is 1.
test eq1-high-6 {a long stress gives a finite value at the first factor's limit} -body {
    set value [ember::occupancy::probability 1.0 3.0 1e8 0.5 1e8]
    list [eq1Near $value 0.75 [expr {1e-9 + (0.5 + 0.5 / 3.0) / 1e8}]] [format %.6f $value]
} -result {1 0.750000}

# DF = 0 and the ends of DF

test eq1-duty-1 {DF = 0 gives exactly 0 at every trap, time and frequency} -body {
    set nonzero {}
    foreach frequency {1e8 1e12} {
        foreach trap [eq1Traps] {
            lassign $trap tauCapture tauEmission
            foreach time {1e-3 1.0 1e8} {
                set value [ember::occupancy::probability $tauCapture $tauEmission $time 0.0 $frequency]
                if {$value != 0} {
                    lappend nonzero [list $tauCapture $tauEmission $time $frequency $value]
                }
            }
        }
    }
    set nonzero
} -result {}

test eq1-duty-2 {DF just below 0 is refused, naming DF} -body {
    eq1Refusal ember::occupancy::probability 1.0 3.0 10.0 -1e-9 1e8
} -match glob -result {Eq. 1: DF is -1e-9, *}

test eq1-duty-3 {DF just above 1 is refused, naming DF} -body {
    eq1Refusal ember::occupancy::probability 1.0 3.0 10.0 1.000000001 1e8
} -match glob -result {Eq. 1: DF is 1.000000001, *}

# 1 - exp(-x)

test eq1-oneminusexp-1 {x = 1e-17 comes back as 1e-17, where the plain form gives 0} -body {
    list [expr {[ember::occupancy::oneMinusExp 1e-17] == 1e-17}] \
        [expr {[ember::occupancy::oneMinusExp 1e-17] == [eq1Series 1e-17]}] \
        [expr {1.0 - exp(-1e-17)}]
} -result {1 1 0.0}

test eq1-oneminusexp-2 {x = 0.5 matches the series to 1e-15} -body {
    eq1Near [ember::occupancy::oneMinusExp 0.5] [eq1Series 0.5] 1e-15
} -result 1

# 1 - 1/e = 0.6321205588285577
test eq1-oneminusexp-3 {x = 1 matches the series and 1 - 1/e to 1e-15} -body {
    list [eq1Near [ember::occupancy::oneMinusExp 1] [eq1Series 1.0] 1e-15] \
        [eq1Near [ember::occupancy::oneMinusExp 1] 0.6321205588285577 1e-15]
} -result {1 1}

# exp(-1000) is about 5e-435, far below half an ulp of 1
test eq1-oneminusexp-4 {x = 1e3 and x = 1e6 give exactly 1} -body {
    list [ember::occupancy::oneMinusExp 1e3] [ember::occupancy::oneMinusExp 1e6]
} -result {1.0 1.0}

test eq1-oneminusexp-5 {the two forms join at x = 1 to 1e-12} -body {
    set below [ember::occupancy::oneMinusExp [expr {1.0 - 1e-12}]]
    set above [ember::occupancy::oneMinusExp [expr {1.0 + 1e-12}]]
    list [expr {abs($above - $below) <= 1e-12}] \
        [eq1Near $below [eq1Series [expr {1.0 - 1e-12}]] 1e-15]
} -result {1 1}

test eq1-oneminusexp-6 {a garbled x is refused} -body {
    list [eq1Refusal ember::occupancy::oneMinusExp abc] [eq1Refusal ember::occupancy::oneMinusExp ""]
} -result {{1 - exp(-x): x is not a number: 'abc'} {1 - exp(-x): x is not a number: ''}}

# Checked arguments

# tau_c 1 s, tau_e 3 s, t 10 s, DF 0.5 and 1e8 Hz, with one argument replaced
proc eq1Call {name value} {
    set arguments [dict create tau_c 1.0 tau_e 3.0 t 10.0 DF 0.5 f 1e8]
    dict set arguments $name $value
    return [eq1Refusal ember::occupancy::probability {*}[dict values $arguments]]
}

# Which garbles of one argument are refused with a message naming it
proc eq1Garbles {name} {
    lmap value {abc {} nan inf} {
        string match "Eq. 1: $name is not a number: *" [eq1Call $name $value]
    }
}

test eq1-refuse-1 {tau_c as abc, empty, nan or inf is refused, naming tau_c} -body {
    eq1Garbles tau_c
} -result {1 1 1 1}

test eq1-refuse-2 {tau_e as abc, empty, nan or inf is refused, naming tau_e} -body {
    eq1Garbles tau_e
} -result {1 1 1 1}

test eq1-refuse-3 {t as abc, empty, nan or inf is refused, naming t} -body {
    eq1Garbles t
} -result {1 1 1 1}

test eq1-refuse-4 {DF as abc, empty, nan or inf is refused, naming DF} -body {
    eq1Garbles DF
} -result {1 1 1 1}

test eq1-refuse-5 {f as abc, empty, nan or inf is refused, naming f} -body {
    eq1Garbles f
} -result {1 1 1 1}

test eq1-refuse-6 {tau_c, tau_e and f at 0 and -1 are refused, each naming its argument} -body {
    lmap {name value} {tau_c 0 tau_c -1 tau_e 0 tau_e -1 f 0 f -1} {
        eq1Call $name $value
    }
} -result [list {Eq. 1: tau_c is 0, which is not above zero} {Eq. 1: tau_c is -1, which is not above zero} \
    {Eq. 1: tau_e is 0, which is not above zero} {Eq. 1: tau_e is -1, which is not above zero} \
    {Eq. 1: f is 0, which is not above zero} {Eq. 1: f is -1, which is not above zero}]

test eq1-refuse-7 {t just below zero is refused, naming t} -body {
    eq1Call t -1e-12
} -result {Eq. 1: t is -1e-12, which is below zero}

test eq1-accept-1 {t = 0 gives 0} -body {
    eq1Call t 0
} -result {accepted: 0.0}

test eq1-accept-2 {DF exactly 0 gives 0} -body {
    eq1Call DF 0
} -result {accepted: 0.0}

# 1 - exp(-10) = 0.9999546000702375
test eq1-accept-3 {DF exactly 1 gives 1 - exp(-t/tau_c)} -body {
    set value [string range [eq1Call DF 1] [string length "accepted: "] end]
    eq1Near $value [expr {1.0 - exp(-10.0)}] 1e-12
} -result 1

# Traps that cycle within a period

# End-of-stress occupancy after a whole number of periods, started empty, by
# the two-state recursion that Eq. 1 solves: capture only during the stress
# part DF/f, emission only during the relaxed part (1 - DF)/f.
proc eq1Recursion {tauCapture tauEmission cycles duty frequency} {
    set stress [expr {$duty / $frequency}]
    set relax [expr {(1.0 - $duty) / $frequency}]
    set occupancy 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$cycle > 0} {
            set occupancy [expr {$occupancy * exp(-$relax / $tauEmission)}]
        }
        set occupancy [expr {1.0 - (1.0 - $occupancy) * exp(-$stress / $tauCapture)}]
    }
    return $occupancy
}

# f tau from 0.01 to 10 at the workload frequency, where the first factor
# is neither its high-frequency limit nor 1. The recursion loses no digits
# there (its smallest exponent is 0.005), so the bound is a relative 1e-12.
proc eq1Cycling {} {
    set frequency [expr {1.0 / 12e-9}]
    set misses {}
    set points 0
    foreach captureProduct {0.01 0.1 1 10} {
        foreach emissionProduct {0.01 0.1 1 10} {
            foreach duty {0.3 0.5 0.9} {
                foreach cycles {1 3 100} {
                    set tauCapture [expr {$captureProduct / $frequency}]
                    set tauEmission [expr {$emissionProduct / $frequency}]
                    set time [expr {$cycles / $frequency}]
                    set value [ember::occupancy::probability $tauCapture $tauEmission $time $duty $frequency]
                    set hand [eq1Recursion $tauCapture $tauEmission $cycles $duty $frequency]
                    incr points
                    if {abs($value - $hand) > 1e-12 * $hand} {
                        lappend misses [format "f tau_c %g, f tau_e %g, DF %g, %d periods: %.12g against %.12g" \
                            $captureProduct $emissionProduct $duty $cycles $value $hand]
                    }
                }
            }
        }
    }
    return [list $points [lrange $misses 0 2]]
}

test eq1-cycling-1 {traps with f tau from 0.01 to 10 follow the two-state recursion period by period} -body {
    eq1Cycling
} -result {144 {}}

test eq1-cycling-2 {at low frequency the first factor is 1, so P_occ is the third factor alone} -body {
    set misses {}
    foreach frequency {1e2 1e4} {
        foreach duty {0.3 0.5 0.9} {
            # DF/(f tau_c) of 30 or more leaves exp(-x) below 1e-13 of the first factor
            set tauCapture [expr {$duty / (30.0 * $frequency) / 10.0}]
            set tauEmission [expr {3.0 * $tauCapture}]
            set rate [expr {$duty / $tauCapture + (1.0 - $duty) / $tauEmission}]
            set time [expr {0.2 / $rate}]
            set value [ember::occupancy::probability $tauCapture $tauEmission $time $duty $frequency]
            set hand [eq1OneMinusExp [expr {$time * $rate}]]
            if {abs($value - $hand) > 1e-12 * $hand} {
                lappend misses "f $frequency, DF $duty: $value against $hand"
            }
        }
    }
    set misses
} -result {}

test eq1-cycling-3 {the recursion tells the high-frequency limit from Eq. 1 at f tau = 1} -body {
    # The first factor's high-frequency limit (DF/tau_c) / (DF/tau_c + (1-DF)/tau_e)
    # differs from the recursion by several percent here, so a first factor
    # written as its limit would fail eq1-cycling-1.
    set frequency [expr {1.0 / 12e-9}]
    set tau [expr {1.0 / $frequency}]
    set hand [eq1Recursion $tau [expr {3.0 * $tau}] 100 0.5 $frequency]
    set limit [expr {(0.5 / $tau) / (0.5 / $tau + 0.5 / (3.0 * $tau))}]
    expr {abs($limit - $hand) / $hand > 0.02}
} -result 1
