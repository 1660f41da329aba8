# Sample statistics

namespace eval ::ember::stats {}

# Mean and sample standard deviation of a set of figures. A set of fewer
# than two has no standard deviation, and tcllib would return an empty one.
proc ::ember::stats::moments {values what} {
    foreach value $values {
        if {![::ember::isNumber $value]} {
            error "$what: '$value' is not a number"
        }
    }
    if {[llength $values] < 2} {
        error "$what: [llength $values] [expr {[llength $values] == 1 ? "figure has" : "figures have"}] no standard deviation, at least 2 are needed"
    }
    return [list [::math::statistics::mean $values] [::math::statistics::stdev $values]]
}
