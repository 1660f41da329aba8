# Largest square, flip sweeps and write trip point

namespace eval ::ember::snm {
    # sweep steps and windows (V)
    variable coarseStep 0.01
    variable fineStep 0.0005
    variable squareStep 0.001
    variable anchorStep 0.002
    variable squareOverrun 0.05
    variable bisectionSpan 0.016
    variable bisectionSteps 6
    variable lobeMargin 0.02
    variable sqrt2 1.4142135624
}

# worse of two margins
proc ::ember::snm::smaller {a b} {
    foreach value [list $a $b] {
        if {![::ember::isNumber $value]} {
            error "margin $value is not a number"
        }
    }
    return [expr {$a <= $b ? $a : $b}]
}

proc ::ember::snm::gapMv {a b} {
    foreach value [list $a $b] {
        if {![::ember::isNumber $value]} {
            error "figure $value is not a number"
        }
    }
    return [expr {abs($a - $b) * 1000.0}]
}

# noise-source margin
proc ::ember::snm::noiseMargin {flipQ1 flipQ0} {
    if {$flipQ1 <= 0 || $flipQ0 >= 0} {
        error "noise-source flips $flipQ1 and $flipQ0 V do not bracket zero: one state has no margin"
    }
    return [smaller $flipQ1 [expr {-$flipQ0}]]
}

# largest-square margin
proc ::ember::snm::squareMargin {lobeQ1 lobeQ0} {
    if {$lobeQ1 <= 0 || $lobeQ0 >= 0} {
        error "butterfly lobes $lobeQ1 and $lobeQ0 V do not have one of each sign"
    }
    return [smaller $lobeQ1 [expr {-$lobeQ0}]]
}

# The checks hold two decks to 0.5 mV of each other, so their flips and
# bisections must resolve far below that. A 0.5 mV step would put every
# difference on a 0.5 mV grid.
proc ::ember::snm::checkResolution {} {
    variable fineStep 0.00005
    variable bisectionSteps 10
}

# lobe bisection width
proc ::ember::snm::bisectionWidth {} {
    variable bisectionSpan
    variable bisectionSteps
    return [expr {2.0 * $bisectionSpan / (1 << $bisectionSteps)}]
}

proc ::ember::snm::number {value} {
    return [format %.6g $value]
}

proc ::ember::snm::echo {name expression} {
    return "echo \"EMBER $name \$&$expression\""
}

# A window count stands for the sweep below the span and for each bisection
# step, because the deck echoes it once.
proc ::ember::snm::pointCount {results} {
    variable bisectionSteps
    set points 0
    dict for {name value} $results {
        if {![string match *_points $name]} {
            continue
        }
        set count [expr {int($value)}]
        if {[string match *_window_points $name]} {
            set count [expr {$count * ($bisectionSteps + 1)}]
        }
        incr points $count
    }
    return $points
}

# Flip sweeps

# The flip is the largest step of V(node) - V(other) between neighbouring
# points, not a VDD/2 crossing, because a node can drift through VDD/2 on the
# old branch before the fold.
proc ::ember::snm::flipSweep {tag source sweepNode from to step node other} {
    set lines [list "dc $source $from $to [number $step]"]
    lappend lines "let state = v($node) - v($other)"
    lappend lines "let points = length(state)"
    lappend lines "let jumps = abs(state\[1,points-1\] - state\[0,points-2\])"
    lappend lines "let jump = vecmax(jumps)"
    # counts and indices come out of mean() a hair off an integer, so round them
    lappend lines "let count = floor(mean(jumps ge jump) * (points - 1) + 0.5)"
    lappend lines "let index = floor(mean(vector(points - 1) * (jumps ge jump)) * (points - 1) + 0.5)"
    lappend lines "let before = v($sweepNode)\[index\]"
    lappend lines "let after = v($sweepNode)\[index + 1\]"
    lappend lines "let width = abs(after - before)"
    lappend lines "let start = state\[0\]"
    lappend lines "let end = state\[points - 1\]"
    foreach name {points jump count before after width start end} {
        lappend lines [echo ${tag}_$name $name]
    }
    lappend lines "set ${tag}_before = \"\$&before\""
    lappend lines "set ${tag}_after = \"\$&after\""
    lappend lines "let flipped = count = 1"
    lappend lines "set ${tag}_flipped = \"\$&flipped\""
    return $lines
}

# Lines after a sweep run only when it has one largest step, so that a cell
# without the state reaches the checks in readFlip rather than a nutmeg error.
proc ::ember::snm::ifFlipped {tag lines} {
    set result [list "if \$${tag}_flipped"]
    foreach line $lines {
        lappend result "  $line"
    }
    lappend result "end"
    return $result
}

proc ::ember::snm::coarseSweep {tag source sweepNode from to node other} {
    variable coarseStep
    set step [expr {$to > $from ? $coarseStep : -$coarseStep}]
    return [flipSweep ${tag}_coarse $source $sweepNode [number $from] [number $to] $step $node $other]
}

# fine sweep over the bracket
proc ::ember::snm::fineSweep {tag source sweepNode down node other} {
    variable fineStep
    set step [expr {$down ? -$fineStep : $fineStep}]
    return [flipSweep $tag $source $sweepNode "\$${tag}_coarse_before" "\$${tag}_coarse_after" \
        $step $node $other]
}

# An operating point just past the flip is solved from the old state's
# nodeset. If the old state still holds there, a convergence aid threw the
# sweep over early, and readFlip refuses the flip.
proc ::ember::snm::confirmFlip {tag source node other} {
    set lines [list "alter $source dc = \$${tag}_after" "op"]
    lappend lines "let confirm = v($node) - v($other)"
    lappend lines [echo ${tag}_confirm confirm]
    return $lines
}

# coarse, fine and confirming runs
proc ::ember::snm::flipSweeps {tag source sweepNode from to node other {then {}}} {
    set lines [coarseSweep $tag $source $sweepNode $from $to $node $other]
    lappend lines {*}[ifFlipped ${tag}_coarse [concat \
        [fineSweep $tag $source $sweepNode [expr {$to < $from}] $node $other] \
        [confirmFlip $tag $source $node $other] $then]]
    return $lines
}

# flip voltage of a sweep
proc ::ember::snm::readFlip {results tag old vdd} {
    variable fineStep
    set sign [expr {$old ? 1 : -1}]
    foreach sweep [list ${tag}_coarse $tag] {
        set jump [::ember::spice::value $results ${sweep}_jump]
        if {$jump < $vdd / 4.0} {
            error "sweep $sweep at $vdd V does not flip the cell: its largest step is $jump V"
        }
        set count [::ember::spice::value $results ${sweep}_count]
        if {$count != 1} {
            error "sweep $sweep at $vdd V has $count equal largest steps"
        }
        if {$sign * [::ember::spice::value $results ${sweep}_start] <= 0
                || $sign * [::ember::spice::value $results ${sweep}_end] >= 0} {
            error "sweep $sweep at $vdd V does not run from the old state to the new one"
        }
    }
    set coarseBefore [::ember::spice::value $results ${tag}_coarse_before]
    set coarseAfter [::ember::spice::value $results ${tag}_coarse_after]
    set before [::ember::spice::value $results ${tag}_before]
    set after [::ember::spice::value $results ${tag}_after]
    set low [expr {min($coarseBefore, $coarseAfter)}]
    set high [expr {max($coarseBefore, $coarseAfter)}]
    if {min($before, $after) < $low - 1e-9 || max($before, $after) > $high + 1e-9} {
        error "the fine flip $tag at $vdd V lies outside its coarse bracket"
    }
    if {abs([::ember::spice::value $results ${tag}_width] - $fineStep) > 1e-3 * $fineStep} {
        error "the fine flip $tag at $vdd V is not bracketed to one fine step of [::ember::mv $fineStep %.6g] mV"
    }
    if {$sign * [::ember::spice::value $results ${tag}_confirm] >= 0} {
        error "the old state still holds just past the flip $tag at $vdd V, so the sweep flipped early"
    }
    return [expr {($before + $after) / 2.0}]
}

# Largest square

# In the rotated frame d = (w_A - w_B)/sqrt2 runs through + - + - from end to
# end, and the two middle parts are the lobes.
proc ::ember::snm::squareSweep {tag vdd pairs {step ""}} {
    variable squareStep
    variable squareOverrun
    variable sqrt2
    if {$step eq ""} {
        set step $squareStep
    }
    set reach [expr {$vdd / $sqrt2 + $squareOverrun}]
    set lines [list "dc vu [number -$reach] [number $reach] [number $step]"]
    lappend lines "let points = length(v([lindex $pairs 0 1]_d))"
    lappend lines [echo ${tag}_points points]
    foreach pair $pairs {
        lassign $pair prefix node
        set d v(${node}_d)
        lappend lines "let first = $d\[0\]"
        lappend lines "let last = $d\[length($d)-1\]"
        lappend lines [echo ${prefix}_first first] [echo ${prefix}_last last]
        # lobes only when all three sign changes are there
        lappend lines "let positive = $d gt 0"
        lappend lines "let changes = floor(mean(abs(positive\[1,points-1\] - positive\[0,points-2\])) * (points - 1) + 0.5)"
        lappend lines [echo ${prefix}_changes changes]
        lappend lines "if changes = 3"
        lappend lines "  meas dc ${prefix}_first_fall when $d=0 fall=1"
        lappend lines "  meas dc ${prefix}_first_rise when $d=0 rise=1"
        lappend lines "  meas dc ${prefix}_second_fall when $d=0 fall=2"
        lappend lines "  meas dc ${prefix}_q0 min $d from=\$&${prefix}_first_fall to=\$&${prefix}_first_rise"
        lappend lines "  meas dc ${prefix}_q1 max $d from=\$&${prefix}_first_rise to=\$&${prefix}_second_fall"
        foreach name {first_fall first_rise second_fall q0 q1} {
            lappend lines "  [echo ${prefix}_$name ${prefix}_$name]"
            lappend lines "  set ${prefix}_$name = \"\$&${prefix}_$name\""
        }
        lappend lines "end"
    }
    return $lines
}

# lobe count
proc ::ember::snm::readLobeCount {results prefix what vdd} {
    set changes [::ember::spice::value $results ${prefix}_changes]
    if {$changes != 3} {
        error "$what at $vdd V changes sign $changes times where a lobe for each state needs 3: one state has no margin"
    }
}

# both lobes, q0 negative
proc ::ember::snm::readLobes {results prefix what vdd} {
    if {[::ember::spice::value $results ${prefix}_first] <= 0
            || [::ember::spice::value $results ${prefix}_last] >= 0} {
        error "$what at $vdd V does not end outside both lobes"
    }
    readLobeCount $results $prefix $what $vdd
    return [list [::ember::spice::value $results ${prefix}_q1] [::ember::spice::value $results ${prefix}_q0]]
}

# vanishing-lobe bisection
proc ::ember::snm::lobeBisection {tag prefix node source anchor oldState vdd} {
    variable squareStep
    variable bisectionSpan
    variable bisectionSteps
    variable lobeMargin
    variable squareOverrun
    variable sqrt2
    set reach [number [expr {$vdd / $sqrt2 + $squareOverrun}]]
    set d v(${node}_d)
    if {$oldState == 1} {
        set left "\$${prefix}_first_rise - $lobeMargin"
        set right "\$${prefix}_second_fall + $lobeMargin"
        set size "vecmax($d)"
        set endsWrong "(left_end > 0) | (right_end > 0)"
    } else {
        set left "\$${prefix}_first_fall - $lobeMargin"
        set right "\$${prefix}_first_rise + $lobeMargin"
        set size "-vecmin($d)"
        set endsWrong "(left_end < 0) | (right_end < 0)"
    }
    set lines {}

    # window within the sweep
    lappend lines "let window_left = $left"
    lappend lines "let window_left = (window_left - $reach + abs(window_left + $reach)) / 2"
    lappend lines "let window_right = $right"
    lappend lines "let window_right = (window_right + $reach - abs(window_right - $reach)) / 2"
    lappend lines "set ${tag}_window_left = \"\$&window_left\""
    lappend lines "set ${tag}_window_right = \"\$&window_right\""
    lappend lines "let high = \$$anchor + $bisectionSpan"
    lappend lines "let low = \$$anchor - $bisectionSpan"
    lappend lines "set ${tag}_high = \"\$&high\""
    lappend lines "set ${tag}_low = \"\$&low\""
    lappend lines "set ${tag}_bad = 0"
    set sweep [list \
        "dc vu \$${tag}_window_left \$${tag}_window_right [number $squareStep]" \
        "let side = $size" \
        "let left_end = $d\[0\]" \
        "let right_end = $d\[length($d)-1\]" \
        "if $endsWrong" \
        "  set ${tag}_bad = 1" \
        "end"]

    # lobe gone below the span
    lappend lines "alter $source dc = \$${tag}_low"
    lappend lines {*}$sweep
    lappend lines [echo ${tag}_below side]

    # halving
    lappend lines "repeat $bisectionSteps"
    lappend lines "  let middle = (\$${tag}_high + \$${tag}_low) / 2"
    lappend lines "  set ${tag}_middle = \"\$&middle\""
    lappend lines "  alter $source dc = \$${tag}_middle"
    foreach line $sweep {
        lappend lines "  $line"
    }
    lappend lines "  if side > 0"
    lappend lines "    set ${tag}_high = \"\$${tag}_middle\""
    lappend lines "  else"
    lappend lines "    set ${tag}_low = \"\$${tag}_middle\""
    lappend lines "  end"
    lappend lines "end"

    lappend lines "let points = length($d)"
    lappend lines [echo ${tag}_window_points points]
    lappend lines "let bad = \$${tag}_bad"
    lappend lines [echo ${tag}_window_faults bad]
    lappend lines "let high = \$${tag}_high"
    lappend lines "let low = \$${tag}_low"
    lappend lines "let width = high - low"
    lappend lines [echo ${tag}_high high] [echo ${tag}_low low] [echo ${tag}_width width]
    return $lines
}

# vanishing-lobe voltage
proc ::ember::snm::readVanishing {results tag prefix state vdd} {
    variable bisectionSpan
    set span "[::ember::mv $bisectionSpan %.6g] mV"
    readLobeCount $results $prefix "the write butterfly $span above the flip $state" $vdd
    set anchorLobe [::ember::spice::value $results ${prefix}_$state]
    if {($state eq "q1" && $anchorLobe <= 0) || ($state eq "q0" && $anchorLobe >= 0)} {
        error "the old lobe $state has vanished $span above the bit-line flip at $vdd V"
    }
    if {[::ember::spice::value $results ${tag}_below] > 0} {
        error "the old lobe $state is still present $span below the bit-line flip at $vdd V"
    }
    if {[::ember::spice::value $results ${tag}_window_faults] != 0} {
        error "the lobe window $state at $vdd V cut into a lobe"
    }
    set high [::ember::spice::value $results ${tag}_high]
    set low [::ember::spice::value $results ${tag}_low]
    set width [::ember::spice::value $results ${tag}_width]

    # The bisection keeps its ends in shell variables, which hold six
    # significant digits, so each end may be rounded by one unit of the sixth.
    set rounding [expr {10 ** (floor(log10(max(abs($high), abs($low), 1e-12))) - 5)}]
    if {$width > [bisectionWidth] + 2 * $rounding || $width < 0} {
        error "the lobe bisection $state at $vdd V did not close to [::ember::mv [bisectionWidth] %.6g] mV"
    }
    return [expr {($high + $low) / 2.0}]
}
