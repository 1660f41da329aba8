# Sample statistics

test stats-moments-1 {mean and sample standard deviation against a hand calculation} -body {
    # mean 40 / 8 = 5; squared deviations 9 1 1 1 0 0 4 16 sum to 32, and 32 / 7 = 4.5714
    lassign [ember::stats::moments {2 4 4 4 5 5 7 9} demo] mean sd
    list [format %.6f $mean] [format %.6f $sd] [format %.6f [expr {sqrt(32.0 / 7.0)}]]
} -result {5.000000 2.138090 2.138090}

test stats-moments-2 {two figures are the fewest that have a standard deviation} -body {
    lassign [ember::stats::moments {1.0 3.0} demo] mean sd
    list $mean [format %.6f $sd]
} -result {2.0 1.414214}

test stats-moments-3 {one figure and an empty set fail} -body {
    list [catch {ember::stats::moments {7} demo} message] $message \
        [catch {ember::stats::moments {} demo} message] $message
} -result {1 {demo: 1 figure has no standard deviation, at least 2 are needed} 1 {demo: 0 figures have no standard deviation, at least 2 are needed}}

test stats-moments-4 {a figure that is not a number fails} -body {
    list [catch {ember::stats::moments {1 abc 3} demo} message] $message \
        [catch {ember::stats::moments {1 nan 3} demo} message] $message
} -result {1 {demo: 'abc' is not a number} 1 {demo: 'nan' is not a number}}

# Figures of a described set, six decimals
proc statsRounded {summary} {
    dict map {name value} $summary {format %.6f $value}
}

test stats-describe-1 {mean, sample standard deviation and 3-sigma points against a hand calculation} -body {
    # The mean is 36 / 3 = 12. The squared deviations 4 0 4 sum to 8, and 8 / 2 = 4, so sd is 2.
    # Low: 12 - 3 * 2 = 6. High: 12 + 3 * 2 = 18. The population sd, sqrt(8 / 3),
    # would give 7.101021 and 16.898979.
    list [statsRounded [ember::stats::describe {10 14 12} demo low]] \
        [format %.6f [dict get [ember::stats::describe {10 14 12} demo high] sigma3]]
} -result {{count 3.000000 mean 12.000000 sd 2.000000 min 10.000000 max 14.000000 sigma3 6.000000} 18.000000}

test stats-describe-2 {the side picks the tail whichever order the figures come in} -body {
    # mean 2, sd sqrt(2) = 1.414214, 3 sd = 4.242641
    lmap {values side} {{1 3} low {3 1} low {1 3} high {3 1} high} {
        set summary [ember::stats::describe $values demo $side]
        list [dict get $summary min] [dict get $summary max] [format %.6f [dict get $summary sigma3]]
    }
} -result {{1.0 3.0 -2.242641} {1.0 3.0 -2.242641} {1.0 3.0 6.242641} {1.0 3.0 6.242641}}

test stats-describe-3 {one sample, an empty set, a figure that is not a number and an unknown side fail} -body {
    lmap {values side} {{7} low {} low {1 x 3} low {1 3} middle {1 3} {}} {
        list [catch {ember::stats::describe $values "read_snm at tt" $side} message] $message
    }
} -result {{1 {read_snm at tt: 1 figure has no standard deviation, at least 2 are needed}} {1 {read_snm at tt: 0 figures have no standard deviation, at least 2 are needed}} {1 {read_snm at tt: 'x' is not a number}} {1 {read_snm at tt: side 'middle' is neither low nor high}} {1 {read_snm at tt: side '' is neither low nor high}}}

test stats-cdf-1 {equal figures make one step} -body {
    ember::stats::cdf {3 2 1 2.0} demo
} -result {{1 0.25} {2 0.75} {3 1.0}}

test stats-cdf-2 {one figure, and a set with no spread, give one step at 1} -body {
    list [ember::stats::cdf {7.5} demo] [ember::stats::cdf {4.25 4.25 4.25} demo]
} -result {{{7.5 1.0}} {{4.25 1.0}}}

test stats-cdf-3 {an empty set and a figure that is not a number fail} -body {
    list [catch {ember::stats::cdf {} fresh} message] $message \
        [catch {ember::stats::cdf {1 2 inf} fresh} message] $message
} -result {1 {fresh: an empty set has no CDF} 1 {fresh: 'inf' is not a number}}

test stats-bins-1 {a set with no spread fills one bin whatever the count} -body {
    list [ember::stats::bins {5 5 5} demo 4] [ember::stats::bins {5} demo 1]
} -result {{{5.0 5.0 3}} {{5.0 5.0 1}}}

test stats-bins-2 {the maximum lands in the last bin and a figure on an inner edge in the bin above it} -body {
    # width (4 - 1) / 3 = 1, edges at 2 and 3
    list [ember::stats::bins {4 1 2 4 3.5} demo 3] [ember::stats::bins {4 1} demo 1]
} -result {{{1.0 2.0 1} {2.0 3.0 1} {3.0 4.0 3}} {{1.0 4.0 2}}}

test stats-bins-3 {every figure lands in exactly one bin} -body {
    set values {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    set total 0
    foreach row [ember::stats::bins $values demo 7] {
        incr total [lindex $row 2]
    }
    set total
} -result 10

test stats-bins-4 {a bin count of zero or one that is not a whole number, an empty set and a figure that is not a number fail} -body {
    lmap {values count} {{1 2} 0 {1 2} -1 {1 2} 2.5 {1 2} x {} 3 {1 y} 3} {
        list [catch {ember::stats::bins $values wtp $count} message] $message
    }
} -result {{1 {wtp: bin count '0' is not a whole number from 1}} {1 {wtp: bin count '-1' is not a whole number from 1}} {1 {wtp: bin count '2.5' is not a whole number from 1}} {1 {wtp: bin count 'x' is not a whole number from 1}} {1 {wtp: an empty set has no histogram}} {1 {wtp: 'y' is not a number}}}
