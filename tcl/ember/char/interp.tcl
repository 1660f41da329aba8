# Linear interpolation in one and two dimensions

namespace eval ::ember::interp {}

proc ::ember::interp::axis {values what} {
    if {[llength $values] < 2} {
        error "$what has [llength $values] points, and interpolation needs at least 2"
    }
    set previous ""
    foreach value $values {
        if {![::ember::isNumber $value]} {
            error "$what: '$value' is not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "$what is not strictly rising: $value follows $previous"
        }
        set previous $value
    }
    return $values
}

# Index of the interval that holds x. A point on the last grid value takes
# the last interval, because there is none above it.
proc ::ember::interp::interval {values x what} {
    if {![::ember::isNumber $x]} {
        error "$what: '$x' is not a number"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$x < $first || $x > $last} {
        error "$what: $x lies outside $first to $last, and there is no extrapolation"
    }
    for {set i 0} {$i < [llength $values] - 2} {incr i} {
        if {$x < [lindex $values $i+1]} {
            break
        }
    }
    return $i
}

proc ::ember::interp::between {x0 x1 y0 y1 x} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

proc ::ember::interp::linear {xs ys x} {
    axis $xs "x axis"
    if {[llength $ys] != [llength $xs]} {
        error "[llength $ys] values for an x axis of [llength $xs] points"
    }
    foreach value $ys {
        if {![::ember::isNumber $value]} {
            error "value '$value' is not a number"
        }
    }
    set i [interval $xs $x "x"]
    return [between [lindex $xs $i] [lindex $xs $i+1] [lindex $ys $i] [lindex $ys $i+1] $x]
}

# table holds one row per xs point and one value per ys point
proc ::ember::interp::bilinear {xs ys table x y} {
    axis $xs "x axis"
    axis $ys "y axis"
    if {[llength $table] != [llength $xs]} {
        error "the table has [llength $table] rows for an x axis of [llength $xs] points"
    }
    set number 0
    foreach row $table {
        incr number
        if {[llength $row] != [llength $ys]} {
            error "row $number of the table has [llength $row] values for a y axis of [llength $ys] points"
        }
        foreach value $row {
            if {![::ember::isNumber $value]} {
                error "row $number of the table: '$value' is not a number"
            }
        }
    }

    set i [interval $xs $x "x"]
    set j [interval $ys $y "y"]
    lassign [lrange $xs $i $i+1] x0 x1
    lassign [lrange $ys $j $j+1] y0 y1
    set low [between $y0 $y1 [lindex $table $i $j] [lindex $table $i $j+1] $y]
    set high [between $y0 $y1 [lindex $table $i+1 $j] [lindex $table $i+1 $j+1] $y]
    return [between $x0 $x1 $low $high $x]
}
