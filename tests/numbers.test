# What counts as a number

test numbers-finite-1 {finite doubles are numbers, the largest double too} -body {
    lmap value {1 -2.5 0 1e-400 1e308 1.7976931348623157e308 -1.7976931348623157e308} {ember::isNumber $value}
} -result {1 1 1 1 1 1 1}

test numbers-finite-2 {values that read as Inf or NaN, and words, are not} -body {
    lmap value {1e400 -1e400 1.8e308 nan NaN inf -Inf abc {} {1 2}} {ember::isNumber $value}
} -result {0 0 0 0 0 0 0 0 0 0}

test numbers-finite-3 {Eq. 1 and the Poisson draw refuse a value that overflows to Inf, naming it} -body {
    list [catch {ember::occupancy::probability 1e400 1.0 1.0 0.5 1e8} message] $message \
        [catch {ember::occupancy::probability 1.0 1.0 1.0 0.5 1e400} message] $message \
        [catch {ember::occupancy::poisson 1e400} message] $message
} -result {1 {Eq. 1: tau_c is not a number: '1e400'} 1 {Eq. 1: f is not a number: '1e400'} 1 {a Poisson mean must be a number not below zero, not '1e400'}}
