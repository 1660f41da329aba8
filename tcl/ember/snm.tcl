# Largest square, noise-source sweeps and write trip point

namespace eval ::ember::snm {
    # sweep steps and windows, in volts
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

# The worse of two margins is the smaller one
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

# Noise source: the state Q = 1 flips at +vn, the state Q = 0 at -vn
proc ::ember::snm::noiseMargin {flipQ1 flipQ0} {
    if {$flipQ1 <= 0 || $flipQ0 >= 0} {
        error "noise-source flips $flipQ1 and $flipQ0 V do not bracket zero: one state has no margin"
    }
    return [smaller $flipQ1 [expr {-$flipQ0}]]
}

# Largest square: the lobe of Q = 1 is positive, that of Q = 0 negative
proc ::ember::snm::squareMargin {lobeQ1 lobeQ0} {
    if {$lobeQ1 <= 0 || $lobeQ0 >= 0} {
        error "butterfly lobes $lobeQ1 and $lobeQ0 V do not have one of each sign"
    }
    return [smaller $lobeQ1 [expr {-$lobeQ0}]]
}

# Control lines: a nutmeg echo of one result
proc ::ember::snm::echo {name expression} {
    return "echo \"EMBER $name \$&$expression\""
}

# A DC sweep that must flip the cell once. The flip is the largest step of
# the state V(node) - V(other) between neighbouring points, so a node that
# drifts through VDD/2 on the old branch before the fold is not taken for it.
# The step's two sweep values are kept as <tag>_before and <tag>_after.
proc ::ember::snm::flipSweep {tag source sweepNode from to step node other} {
    set lines [list "dc $source $from $to [fmt $step]"]
    lappend lines "let state = v($node) - v($other)"
    lappend lines "let npts = length(state)"
    lappend lines "let jumps = abs(state\[1,npts-1\] - state\[0,npts-2\])"
    lappend lines "let jump = vecmax(jumps)"
    # counts and indices come out of mean() a hair off an integer, so round them
    lappend lines "let count = floor(mean(jumps ge jump) * (npts - 1) + 0.5)"
    lappend lines "let index = floor(mean(vector(npts - 1) * (jumps ge jump)) * (npts - 1) + 0.5)"
    lappend lines "let before = v($sweepNode)\[index\]"
    lappend lines "let after = v($sweepNode)\[index + 1\]"
    lappend lines "let start = state\[0\]"
    lappend lines "let end = state\[npts - 1\]"
    foreach name {npts jump count before after start end} {
        lappend lines [echo ${tag}_$name $name]
    }
    lappend lines "set ${tag}_before = \"\$&before\""
    lappend lines "set ${tag}_after = \"\$&after\""
    lappend lines "let flipped = count = 1"
    lappend lines "set ${tag}_flipped = \"\$&flipped\""
    return $lines
}

# Lines that run only when the sweep <tag> has one largest step, so that a
# cell without the state reaches Tcl's checks rather than a nutmeg error.
# Whether that step is a flip is judged in Tcl.
proc ::ember::snm::ifFlipped {tag lines} {
    set result [list "if \$${tag}_flipped"]
    foreach line $lines {
        lappend result "  $line"
    }
    lappend result "end"
    return $result
}

# Coarse sweep from one rail to the other, then the fine sweep over the
# bracket of its flip, which starts from the old state's nodeset
proc ::ember::snm::coarseSweep {tag source sweepNode from to node other} {
    variable coarseStep
    set step [expr {$to > $from ? $coarseStep : -$coarseStep}]
    return [flipSweep $tag $source $sweepNode [fmt $from] [fmt $to] $step $node $other]
}

proc ::ember::snm::fineSweep {tag coarseTag source sweepNode down node other} {
    variable fineStep
    set step [expr {$down ? -$fineStep : $fineStep}]
    return [flipSweep $tag $source $sweepNode "\$${coarseTag}_before" "\$${coarseTag}_after" \
        $step $node $other]
}

# An operating point just past the flip, started from the old state's
# nodeset. If the old state still holds there, a convergence aid threw the
# sweep over early, and the flip is refused.
proc ::ember::snm::confirmFlip {tag source node other} {
    set lines [list "alter $source dc = \$${tag}_after" "op"]
    lappend lines "let confirm = v($node) - v($other)"
    lappend lines [echo ${tag}_confirm confirm]
    return $lines
}

# Full butterfly sweep in the rotated frame. Each instance is given as
# {result node}: d = (w_A - w_B)/sqrt2 at node <node>_d runs through the
# pattern + - + - from end to end, and the two middle parts are the lobes.
proc ::ember::snm::squareSweep {tag vdd instances {step ""}} {
    variable squareStep
    variable squareOverrun
    variable sqrt2
    if {$step eq ""} {
        set step $squareStep
    }
    set reach [expr {$vdd / $sqrt2 + $squareOverrun}]
    set lines [list "dc vu [fmt -$reach] [fmt $reach] [fmt $step]"]
    lappend lines "let npts = length(v([lindex $instances 0 1]_d))"
    lappend lines [echo ${tag}_points npts]
    foreach instance $instances {
        lassign $instance prefix node
        set d v(${node}_d)
        lappend lines "let first = $d\[0\]"
        lappend lines "let last = $d\[length($d)-1\]"
        lappend lines [echo ${prefix}_first first] [echo ${prefix}_last last]
        # a state without a lobe leaves fewer than three sign changes, and
        # the lobes are measured only when all three are there
        lappend lines "let positive = $d gt 0"
        lappend lines "let changes = floor(mean(abs(positive\[1,npts-1\] - positive\[0,npts-2\])) * (npts - 1) + 0.5)"
        lappend lines [echo ${prefix}_changes changes]
        lappend lines "if changes = 3"
        lappend lines "  meas dc ${prefix}_zf1 when $d=0 fall=1"
        lappend lines "  meas dc ${prefix}_zr1 when $d=0 rise=1"
        lappend lines "  meas dc ${prefix}_zf2 when $d=0 fall=2"
        lappend lines "  meas dc ${prefix}_q0 min $d from=\$&${prefix}_zf1 to=\$&${prefix}_zr1"
        lappend lines "  meas dc ${prefix}_q1 max $d from=\$&${prefix}_zr1 to=\$&${prefix}_zf2"
        foreach name {zf1 zr1 zf2 q0 q1} {
            lappend lines "  [echo ${prefix}_$name ${prefix}_$name]"
            lappend lines "  set ${prefix}_$name = \"\$&${prefix}_$name\""
        }
        lappend lines "end"
    }
    return $lines
}

# Bisection on the bit-line voltage at which the old state's lobe vanishes.
# The lobe is the positive part of d for Q = 1 and the negative part for
# Q = 0; the window around it comes from the sweep 16 mV above the flip.
proc ::ember::snm::lobeBisection {tag prefix node source anchor oldState vdd} {
    variable squareStep
    variable bisectionSpan
    variable bisectionSteps
    variable lobeMargin
    variable squareOverrun
    variable sqrt2
    set reach [fmt [expr {$vdd / $sqrt2 + $squareOverrun}]]
    set d v(${node}_d)
    if {$oldState == 1} {
        set left "\$${prefix}_zr1 - $lobeMargin"
        set right "\$${prefix}_zf2 + $lobeMargin"
        set size "vecmax($d)"
        set endsWrong "(e0 > 0) | (e1 > 0)"
    } else {
        set left "\$${prefix}_zf1 - $lobeMargin"
        set right "\$${prefix}_zr1 + $lobeMargin"
        set size "-vecmin($d)"
        set endsWrong "(e0 < 0) | (e1 < 0)"
    }
    set lines {}
    lappend lines "let wl = $left"
    lappend lines "let wl = (wl - $reach + abs(wl + $reach)) / 2"
    lappend lines "let wr = $right"
    lappend lines "let wr = (wr + $reach - abs(wr - $reach)) / 2"
    lappend lines "set ${tag}_wl = \"\$&wl\""
    lappend lines "set ${tag}_wr = \"\$&wr\""
    lappend lines "let hi = \$$anchor + $bisectionSpan"
    lappend lines "let lo = \$$anchor - $bisectionSpan"
    lappend lines "set ${tag}_hi = \"\$&hi\""
    lappend lines "set ${tag}_lo = \"\$&lo\""
    lappend lines "set ${tag}_bad = 0"
    set sweep [list \
        "dc vu \$${tag}_wl \$${tag}_wr [fmt $squareStep]" \
        "let side = $size" \
        "let e0 = $d\[0\]" \
        "let e1 = $d\[length($d)-1\]" \
        "if $endsWrong" \
        "  set ${tag}_bad = 1" \
        "end"]
    # the lobe must be gone at the lower end of the span
    lappend lines "alter $source dc = \$${tag}_lo"
    lappend lines {*}$sweep
    lappend lines [echo ${tag}_below side]
    lappend lines "repeat $bisectionSteps"
    lappend lines "  let mid = (\$${tag}_hi + \$${tag}_lo) / 2"
    lappend lines "  set ${tag}_mid = \"\$&mid\""
    lappend lines "  alter $source dc = \$${tag}_mid"
    foreach line $sweep {
        lappend lines "  $line"
    }
    lappend lines "  if side > 0"
    lappend lines "    set ${tag}_hi = \"\$${tag}_mid\""
    lappend lines "  else"
    lappend lines "    set ${tag}_lo = \"\$${tag}_mid\""
    lappend lines "  end"
    lappend lines "end"
    lappend lines "let npts = length($d)"
    lappend lines [echo ${tag}_window_points npts]
    lappend lines "let bad = \$${tag}_bad"
    lappend lines [echo ${tag}_window_faults bad]
    lappend lines "let hi = \$${tag}_hi"
    lappend lines "let lo = \$${tag}_lo"
    lappend lines [echo ${tag}_hi hi] [echo ${tag}_lo lo]
    return $lines
}

proc ::ember::snm::fmt {value} {
    return [format %.6g $value]
}
