# Linear and bilinear interpolation

proc interpNear {expected actual} {
    return [expr {[ember::isNumber $actual] && abs($expected - $actual) <= 1e-9}]
}
customMatch close interpNear

proc interpRefusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

set interpXs {0.1 0.4 1.0 2.5}
set interpValues {1.0 3.0 4.0 6.0}

# No two corners are equal and no cell is a plane (1 + 4.5 is not 2 + 3)
set interpYs {0.001 0.01 0.1}
set interpTable {
    {1.0 2.0 5.0}
    {3.0 4.5 9.0}
    {4.0 7.0 13.0}
    {6.0 10.0 20.0}
}

# one dimension

test interp-linear-1 {a point in the first interval, a third of the way} -body {
    # 1 + (0.2 - 0.1) / 0.3 * 2 = 5/3
    ember::interp::linear $interpXs $interpValues 0.2
} -match close -result [expr {5.0 / 3.0}]

test interp-linear-2 {a point in the last interval, two thirds of the way} -body {
    # 4 + (2.0 - 1.0) / 1.5 * 2 = 16/3
    ember::interp::linear $interpXs $interpValues 2.0
} -match close -result [expr {16.0 / 3.0}]

test interp-linear-3 {the two ends and an inner grid point give their own values} -body {
    lmap x {0.1 0.4 2.5} {ember::interp::linear $interpXs $interpValues $x}
} -result {1.0 3.0 6.0}

test interp-linear-4 {a point just past either end fails} -body {
    list [interpRefusal {ember::interp::linear $interpXs $interpValues 2.5001}] \
        [interpRefusal {ember::interp::linear $interpXs $interpValues 0.0999}]
} -result {{x: 2.5001 lies outside 0.1 to 2.5, and there is no extrapolation} {x: 0.0999 lies outside 0.1 to 2.5, and there is no extrapolation}}

test interp-linear-5 {an axis with a repeated or a falling point fails} -body {
    list [interpRefusal {ember::interp::linear {0.1 0.4 0.4 2.5} $interpValues 0.2}] \
        [interpRefusal {ember::interp::linear {0.1 1.0 0.4 2.5} $interpValues 0.2}]
} -result {{x axis is not strictly rising: 0.4 follows 0.4} {x axis is not strictly rising: 0.4 follows 1.0}}

test interp-linear-6 {values that do not match the axis fail} -body {
    list [interpRefusal {ember::interp::linear $interpXs {1.0 3.0 4.0} 0.2}] \
        [interpRefusal {ember::interp::linear $interpXs {1.0 3.0 4.0 6.0 7.0} 0.2}]
} -result {{3 values for an x axis of 4 points} {5 values for an x axis of 4 points}}

test interp-linear-7 {a garbled point, value or axis fails} -body {
    list [interpRefusal {ember::interp::linear $interpXs $interpValues abc}] \
        [interpRefusal {ember::interp::linear $interpXs {1.0 nan 4.0 6.0} 0.2}] \
        [interpRefusal {ember::interp::linear {0.1 x 1.0 2.5} $interpValues 0.2}] \
        [interpRefusal {ember::interp::linear {0.1} {1.0} 0.1}]
} -result {{x: 'abc' is not a number} {value 'nan' is not a number} {x axis: 'x' is not a number} {x axis has 1 points, and interpolation needs at least 2}}

# two dimensions

test interp-bilinear-1 {off the grid in both axes, halfway in the first cell} -body {
    # (1 + 2 + 3 + 4.5) / 4
    ember::interp::bilinear $interpXs $interpYs $interpTable 0.25 0.0055
} -match close -result 2.625

test interp-bilinear-2 {off the grid in both axes, a quarter into an inner cell} -body {
    # at x 0.4: 4.5 + 0.25 * 4.5 = 5.625; at x 1.0: 7 + 0.25 * 6 = 8.5
    # 5.625 + 0.25 * (8.5 - 5.625) = 6.34375
    ember::interp::bilinear $interpXs $interpYs $interpTable 0.55 0.0325
} -match close -result 6.34375

test interp-bilinear-3 {off the grid in both axes, two thirds into the last cell} -body {
    # at x 1.0: 7 + 2/3 * 6 = 11; at x 2.5: 10 + 2/3 * 10 = 50/3
    # 11 + 2/3 * (50/3 - 11) = 133/9
    ember::interp::bilinear $interpXs $interpYs $interpTable 2.0 0.07
} -match close -result [expr {133.0 / 9.0}]

test interp-bilinear-4 {on a grid line of x and off the grid in y} -body {
    ember::interp::bilinear $interpXs $interpYs $interpTable 0.4 0.0325
} -match close -result 5.625

test interp-bilinear-5 {the four corners of the table give their own values} -body {
    lmap point {{0.1 0.001} {0.1 0.1} {2.5 0.001} {2.5 0.1}} {
        ember::interp::bilinear $interpXs $interpYs $interpTable {*}$point
    }
} -result {1.0 5.0 6.0 20.0}

test interp-bilinear-6 {a point just past the grid on either axis fails} -body {
    list [interpRefusal {ember::interp::bilinear $interpXs $interpYs $interpTable 2.5001 0.01}] \
        [interpRefusal {ember::interp::bilinear $interpXs $interpYs $interpTable 0.4 0.1001}] \
        [interpRefusal {ember::interp::bilinear $interpXs $interpYs $interpTable 0.4 0.0009}]
} -result {{x: 2.5001 lies outside 0.1 to 2.5, and there is no extrapolation} {y: 0.1001 lies outside 0.001 to 0.1, and there is no extrapolation} {y: 0.0009 lies outside 0.001 to 0.1, and there is no extrapolation}}

test interp-bilinear-7 {a table short of a row or of a value fails} -body {
    list [interpRefusal {ember::interp::bilinear $interpXs $interpYs [lrange $interpTable 0 2] 0.2 0.01}] \
        [interpRefusal {ember::interp::bilinear $interpXs $interpYs [lreplace $interpTable 2 2 {4.0 7.0}] 0.2 0.01}]
} -result {{the table has 3 rows for an x axis of 4 points} {row 3 of the table has 2 values for a y axis of 3 points}}

test interp-bilinear-8 {a garbled value or an axis that is not rising fails} -body {
    list [interpRefusal {ember::interp::bilinear $interpXs $interpYs [lreplace $interpTable 1 1 {3.0 - 9.0}] 0.2 0.01}] \
        [interpRefusal {ember::interp::bilinear $interpXs {0.001 0.1 0.01} $interpTable 0.2 0.01}]
} -result {{row 2 of the table: '-' is not a number} {y axis is not strictly rising: 0.01 follows 0.1}}
