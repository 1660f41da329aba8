# Calibration of the occupancy method

# Mean shift of 10000 devices at DF 0.5 and ten years, in volts, with the
# seeds from fixed keys, one a device. The mean does not depend on the
# area, so we draw devices smaller than the cell's to draw fewer traps:
# 0.09 x 0.13 um for the NMOS (129.7 traps on average) and 0.04 x 0.13 um
# for the PMOS (142.0). A device shift has the compound-Poisson variance
# 2 N eta^2 E[P^2], and the quadrature gives E[P^2] = 0.2201 (NMOS) and
# 0.2099 (PMOS), against E[P]^2 = 0.0857 and 0.0754. The relative standard
# error of the mean, sqrt(2 E[P^2] / (10000 N)) / E[P], is then 0.199% and
# 0.198%, so the bound of 1% is five standard errors wide.
proc occupancyCalibrationMean {polarity width length} {
    set map [ember::occupancy::readMap]
    set frequency [dict get $map frequency_hz]
    set time [dict get $map ten_years_s]
    set key [ember::occupancy::polarityKey $polarity]
    set sum 0.0
    for {set i 1} {$i <= 10000} {incr i} {
        set traps [ember::occupancy::drawTraps $map $polarity $width $length calibration/$key/$i]
        set sum [expr {$sum + [ember::occupancy::deviceShift $traps 0.5 [list $time] $frequency]}]
    }
    set mean [expr {$sum / 10000.0}]
    set row [expr {[dict get $map $key row_mv] / 1000.0}]
    set count [dict get [ember::occupancy::deviceMeans $map $polarity $width $length] count]
    puts [format "occupancy-calibration %s: mean of 10000 devices of %g x %g um (%.1f traps) %.4f mV,\
        table row %.4f mV (%+.3f%%)" $key [expr {$width * 1e6}] [expr {$length * 1e6}] $count \
        [expr {$mean * 1e3}] [expr {$row * 1e3}] [expr {($mean / $row - 1.0) * 100}]]
    return [expr {abs($mean / $row - 1.0) <= 0.01}]
}

test occupancy-calibration-1 {NMOS at DF 0.5 and ten years: the mean of 10000 devices is within 1% of 33.75 mV} -body {
    occupancyCalibrationMean n 0.09e-6 0.13e-6
} -result 1

test occupancy-calibration-2 {PMOS at DF 0.5 and ten years: the mean of 10000 devices is within 1% of 68.57 mV} -body {
    occupancyCalibrationMean p 0.04e-6 0.13e-6
} -result 1
