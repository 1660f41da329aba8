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
