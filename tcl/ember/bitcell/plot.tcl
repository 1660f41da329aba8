# Plots of the bit-cell samples through gnuplot

namespace eval ::ember::plot {
    # A command list, so that a test can put another program in its place
    variable gnuplot gnuplot
    variable sides {read_snm low hold_snm low wtp low}
    variable pngMagic "\x89PNG\r\n\x1a\n"
}

# A gnuplot string in single quotes, which takes no escapes but ''
proc ::ember::plot::quote {text} {
    return '[string map {' ''} $text]'
}

proc ::ember::plot::single {figures key place} {
    if {![dict exists $figures $key]} {
        error "$place: the $key figure is missing"
    }
    set value [dict get $figures $key]
    if {![::ember::isNumber $value]} {
        error "$place: the $key figure '$value' is not a number"
    }
    return $value
}

proc ::ember::plot::sampleSet {figures key place} {
    if {![dict exists $figures $key]} {
        error "$place: the $key samples are missing"
    }
    set values [::ember::stats::numbers [dict get $figures $key] "$place, $key"]
    if {![llength $values]} {
        error "$place: the $key samples are an empty set"
    }
    return $values
}

# Counts of a set in bins made for a larger one
proc ::ember::plot::counts {values bins} {
    set edges [lmap row [lrange $bins 1 end] {lindex $row 0}]
    if {![llength $edges]} {
        return [llength $values]
    }
    return [::math::statistics::histogram-alt $edges $values]
}

# Two points of a vertical line from the axis to the top of the histogram
proc ::ember::plot::marker {x top} {
    return [format "%.8g 0\n%.8g %.8g\n\n\n" $x $x $top]
}

# One PNG of a cell, corner and metric at the nominal supply. The figures
# dict holds fresh and table (square method, one figure each), agedSquare
# and agedNoise (occupancy samples at the aged time) and tenYears (square
# method). The PNG, its script and its data are written to dir.
proc ::ember::plot::samples {dir run cell corner vdd metric figures} {
    variable sides
    set agedTime $::ember::occupancy::agedTime
    set tenYears $::ember::occupancy::tenYears

    # names and the run
    foreach {label name} [list cell $cell corner $corner metric $metric] {
        if {![regexp {^\w+$} $name]} {
            error "plot: $label '$name' is not a plain name"
        }
    }
    if {![dict exists $sides $metric]} {
        error "plot: metric $metric is not one of [join [dict keys $sides] {, }]"
    }
    if {![::ember::isNumber $vdd]} {
        error "plot: supply '$vdd' V is not a number"
    }
    if {[string trim $run] eq "" || [regexp {[[:cntrl:]]} $run]} {
        error "plot: the run name '$run' must be one line of text"
    }
    set side [dict get $sides $metric]
    set place "$cell, $corner, [format %g $vdd] V, $metric"

    # figures and their statistics
    set fresh [single $figures fresh $place]
    set table [single $figures table $place]
    set square [sampleSet $figures agedSquare $place]
    set noise [sampleSet $figures agedNoise $place]
    set decade [sampleSet $figures tenYears $place]
    set summary [::ember::stats::describe $square "$place, agedSquare" $side]
    set agedSteps [::ember::stats::cdf $square "$place, agedSquare"]
    set decadeSteps [::ember::stats::cdf $decade "$place, tenYears"]
    set freshSteps [::ember::stats::cdf [list $fresh] "$place, fresh"]

    # histogram rows, both methods over the same bins
    set largest [expr {max([llength $square], [llength $noise])}]
    set count [expr {max(1, min(30, int(ceil(sqrt($largest)))))}]
    set bins [::ember::stats::bins [concat $square $noise] "$place, samples at $agedTime s" $count]
    set data "# bin centre, square count, noise count, bin width (mV)\n"
    set top 1
    foreach row $bins squareCount [counts $square $bins] noiseCount [counts $noise $bins] {
        lassign $row low high
        # A set with no spread makes a bin of no width, which gets 1 mV so
        # that its bars show.
        set width [expr {$high > $low ? $high - $low : 1.0}]
        append data [format "%.8g %d %d %.8g\n" [expr {($low + $high) / 2.0}] $squareCount $noiseCount $width]
        set top [expr {max($top, $squareCount, $noiseCount)}]
    }
    append data \n\n

    # markers, with room above them for the key
    foreach x [list $fresh $table [dict get $summary mean] [dict get $summary sigma3]] {
        append data [marker $x [expr {$top * 1.05}]]
    }

    # CDF steps from zero at the left edge to one at the right edge
    set all [concat $fresh $square $decade]
    set low [::math::statistics::min $all]
    set high [::math::statistics::max $all]
    set pad [expr {$high > $low ? 0.05 * ($high - $low) : 1.0}]
    set left [expr {$low - $pad}]
    set right [expr {$high + $pad}]
    foreach steps [list $freshSteps $agedSteps $decadeSteps] {
        append data [format "%.8g 0\n" $left]
        foreach step $steps {
            append data [format "%.8g %.8g\n" {*}$step]
        }
        append data [format "%.8g 1\n\n\n" $right]
    }

    # script
    set name ${cell}_${corner}_$metric
    set title [quote "$place, $run"]
    set script [string map [list \
        @TITLE@ $title @DATA@ [quote $name.dat] @PNG@ [quote $name.png] \
        @TOP@ [format %.8g [expr {$top * 1.5}]] @LEFT@ [format %.8g $left] @RIGHT@ [format %.8g $right] \
        @XLABEL@ [quote "$metric (mV)"] \
        @SQUARE@ [quote "square, $agedTime s"] @NOISE@ [quote "noise, $agedTime s"] \
        @FRESH@ [quote "fresh (square)"] @TABLE@ [quote "table (square)"] \
        @MEAN@ [quote "mean at $agedTime s (square)"] \
        @SIGMA3@ [quote "3-sigma $side at $agedTime s (square)"] \
        @AGED@ [quote "$agedTime s"] @DECADE@ [quote "ten years, $tenYears s"] \
    ] {# @TITLE@
set encoding utf8

# pngcairo where this gnuplot has it
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo noenhanced size 1400,720 font ",10"
} else {
    set terminal png noenhanced size 1400,720
}
set output @PNG@
set multiplot layout 1,2 title @TITLE@

# histogram of the aged samples
set title 'occupancy samples'
set xlabel @XLABEL@
set ylabel 'samples'
set yrange [0:@TOP@]
set offsets graph 0.05, graph 0.05, 0, 0
set key default
set key inside top center horizontal maxcols 2 box opaque
set grid
plot @DATA@ index 0 using ($1 - $4 / 4):2:($4 / 2) with boxes fill solid 0.6 lc rgb '#1f5fa8' title @SQUARE@, \
     '' index 0 using ($1 + $4 / 4):3:($4 / 2) with boxes fill pattern 4 lc rgb '#c0392b' title @NOISE@, \
     '' index 1 with lines lw 2 dt 1 lc rgb '#000000' title @FRESH@, \
     '' index 2 with lines lw 2 dt 2 lc rgb '#2e8b57' title @TABLE@, \
     '' index 3 with lines lw 2 dt 1 lc rgb '#7d3c98' title @MEAN@, \
     '' index 4 with lines lw 2 dt 3 lc rgb '#e67e22' title @SIGMA3@

# CDF of the square method
set title 'empirical CDF, square method'
set ylabel 'fraction of samples'
set offsets 0, 0, 0, 0
set xrange [@LEFT@:@RIGHT@]
set yrange [0:1.05]
set key default
set key inside top left vertical box opaque
plot @DATA@ index 5 with steps lw 2 lc rgb '#000000' title @FRESH@, \
     '' index 6 with steps lw 2 lc rgb '#1f5fa8' title @AGED@, \
     '' index 7 with steps lw 2 lc rgb '#c0392b' title @DECADE@

unset multiplot
}]

    set dir [file normalize $dir]
    file mkdir $dir
    ::ember::writeFile [file join $dir $name.dat] $data
    ::ember::writeFile [file join $dir $name.gp] $script
    return [run $dir $name.gp $name.png]
}

proc ::ember::plot::run {dir script png} {
    variable gnuplot
    variable pngMagic
    if {![llength $gnuplot] || [auto_execok [lindex $gnuplot 0]] eq ""} {
        error "gnuplot is not installed (no command '[lindex $gnuplot 0]')"
    }

    # An old PNG must not pass for a new one
    set path [file join $dir $png]
    file delete -force $path
    set errors [file join $dir [file rootname $script].err]
    set here [pwd]
    cd $dir
    # The script is UTF-8, which gnuplot in the C locale cannot convert and
    # warns about, so it runs in C.UTF-8 whatever the caller's locale.
    try {
        set status [catch {exec env LC_ALL=C.UTF-8 {*}$gnuplot $script 2>$errors} message]
    } finally {
        cd $here
    }
    set errorText [expr {[file exists $errors] ? [string trim [::ember::readFile $errors]] : ""}]

    # result
    if {$status} {
        error [string trimright "gnuplot failed on [file join $dir $script]: $message\n$errorText"]
    }
    if {[regexp -line {^.*line \d+: warning:.*$} $errorText warning]} {
        error "gnuplot warned on [file join $dir $script]: $warning"
    }
    if {![file exists $path]} {
        error "gnuplot left no $png in $dir"
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    if {$head ne $pngMagic} {
        error "gnuplot left $path, which is not a PNG"
    }
    return $path
}
