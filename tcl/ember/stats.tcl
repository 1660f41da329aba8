# Sample statistics

namespace eval ::ember::stats {}

proc ::ember::stats::numbers {values what} {
    foreach value $values {
        if {![::ember::isNumber $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

# Mean and sample standard deviation of a set of figures. A set of fewer
# than two has no standard deviation, and tcllib would return an empty one.
proc ::ember::stats::moments {values what} {
    numbers $values $what
    if {[llength $values] < 2} {
        error "$what: [llength $values] [expr {[llength $values] == 1 ? "figure has" : "figures have"}] no standard deviation, at least 2 are needed"
    }
    return [list [::math::statistics::mean $values] [::math::statistics::stdev $values]]
}

# The 3-sigma point is taken from the moments, because a set of 200 samples
# holds no figure as far out as its 0.135% tail.
proc ::ember::stats::describe {values what side} {
    if {$side ni {low high}} {
        error "$what: side '$side' is neither low nor high"
    }
    lassign [moments $values $what] mean sd
    set sigma3 [expr {$side eq "low" ? $mean - 3.0 * $sd : $mean + 3.0 * $sd}]
    return [dict create count [llength $values] mean $mean sd $sd \
        min [::math::statistics::min $values] max [::math::statistics::max $values] sigma3 $sigma3]
}

# Empirical CDF as {value fraction} steps, equal figures in one step
proc ::ember::stats::cdf {values what} {
    numbers $values $what
    if {![llength $values]} {
        error "$what: an empty set has no CDF"
    }
    set count [llength $values]
    set steps {}
    set seen 0
    foreach value [lsort -real $values] {
        set fraction [expr {[incr seen] / double($count)}]
        if {[llength $steps] && [lindex $steps end 0] == $value} {
            lset steps end 1 $fraction
        } else {
            lappend steps [list $value $fraction]
        }
    }
    return $steps
}

# Histogram as {low high count} rows of equal width over [min, max]. Every
# bin is closed below and open above except the last, which holds the
# maximum. A set with no spread gives one bin, which tcllib cannot build.
proc ::ember::stats::bins {values what count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$what: bin count '$count' is not a whole number from 1"
    }
    numbers $values $what
    if {![llength $values]} {
        error "$what: an empty set has no histogram"
    }
    set min [expr {double([::math::statistics::min $values])}]
    set max [expr {double([::math::statistics::max $values])}]
    if {$min == $max || $count == 1} {
        return [list [list $min $max [llength $values]]]
    }

    set width [expr {($max - $min) / $count}]
    set edges {}
    for {set i 1} {$i < $count} {incr i} {
        lappend edges [expr {$min + $i * $width}]
    }
    set rows {}
    foreach low [linsert $edges 0 $min] high [linsert $edges end $max] \
        number [::math::statistics::histogram-alt $edges $values] {
        lappend rows [list $low $high $number]
    }
    return $rows
}
