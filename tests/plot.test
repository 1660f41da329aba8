# Plots of the bit-cell samples

if {[namespace which ::ember::plot::samples] eq ""} {
    source [file join [file dirname $here] tcl ember bitcell plot.tcl]
}

# A made-up set of one cell and corner, in mV. The square samples at 1e8 s
# are 10, 14 and 12, so their mean is 12 and sd 2, and the 3-sigma low point
# is 12 - 3 * 2 = 6.
set plotFigures {
    fresh 20.5 table 15.25
    agedSquare {10 14 12}
    agedNoise {9.5 13.75 11 11}
    tenYears {8 12.5 10 9}
}

proc plotWith {dir args} {
    return [ember::plot::samples $dir "make run at commit 1234abc" sram6t tt 1.2 read_snm \
        [dict merge $::plotFigures $args]]
}

proc plotRefusal {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "accepted: $message"
}

# A program in place of gnuplot, which runs the shell text given
proc plotFakeGnuplot {dir text} {
    set path [file join $dir fake_gnuplot.sh]
    writeText $path "#!/bin/sh\n$text\n"
    file attributes $path -permissions 0755
    return $path
}

proc plotHead {path} {
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    binary scan $head H* hex
    return $hex
}

proc plotBlock {text index} {
    set blocks [regsub -all {\n\n\n+} [string trim $text] \x00]
    return [string trim [lindex [split $blocks \x00] $index]]
}

set plotGnuplot $ember::plot::gnuplot

test plot-1 {a plot is written as a PNG and its script names the run and the four markers} -body {
    set dir [scratch plot_written]
    set png [plotWith $dir]
    set script [ember::readFile [file join $dir sram6t_tt_read_snm.gp]]
    list [file tail $png] [plotHead $png] \
        [string match "*set multiplot layout 1,2 title 'sram6t, tt, 1.2 V, read_snm, make run at commit 1234abc'*" $script] \
        [lmap title {{fresh (square)} {table (square)} {mean at 1e8 s (square)} {3-sigma low at 1e8 s (square)}} {
            regexp -all "title '[string map {( \\( ) \\)} $title]'" $script
        }]
} -result {sram6t_tt_read_snm.png 89504e470d0a1a0a 1 {2 1 1 1}}

test plot-2 {the data file holds the bins of both methods, the markers and the CDF steps} -body {
    set dir [scratch plot_data]
    plotWith $dir
    set data [ember::readFile [file join $dir sram6t_tt_read_snm.dat]]
    # The larger set holds 4 samples, so all 7 aged samples (9.5 to 14) go in
    # ceil(sqrt(4)) = 2 bins of 2.25 mV with the edge at 11.75. The tallest
    # bar is 3, so the markers reach 3.15. The CDF edges are 5% of the span
    # of 8 to 20.5 outside it.
    lmap index {0 1 2 3 4 5 6 7} {plotBlock $data $index}
} -result [list \
    "# bin centre, square count, noise count, bin width (mV)\n10.625 1 3 2.25\n12.875 2 1 2.25" \
    "20.5 0\n20.5 3.15" "15.25 0\n15.25 3.15" "12 0\n12 3.15" "6 0\n6 3.15" \
    "7.375 0\n20.5 1\n21.125 1" \
    "7.375 0\n10 0.33333333\n12 0.66666667\n14 1\n21.125 1" \
    "7.375 0\n8 0.25\n9 0.5\n10 0.75\n12.5 1\n21.125 1"]

test plot-3 {a missing or empty sample set and a missing figure fail} -body {
    set dir [scratch plot_missing]
    set figures $plotFigures
    dict unset figures agedNoise
    list [plotRefusal ember::plot::samples $dir run sram6t tt 1.2 read_snm $figures] \
        [plotRefusal plotWith $dir tenYears {}] \
        [plotRefusal ember::plot::samples $dir run sram6t tt 1.2 read_snm [dict remove $plotFigures table]] \
        [glob -nocomplain -directory $dir *]
} -result {{sram6t, tt, 1.2 V, read_snm: the agedNoise samples are missing} {sram6t, tt, 1.2 V, read_snm: the tenYears samples are an empty set} {sram6t, tt, 1.2 V, read_snm: the table figure is missing} {}}

test plot-4 {a figure or supply that is not a number fails} -body {
    set dir [scratch plot_garbled]
    list [plotRefusal plotWith $dir fresh 20.5mV] \
        [plotRefusal plotWith $dir agedSquare {10 x 12}] \
        [plotRefusal plotWith $dir agedNoise {9.5 nan}] \
        [plotRefusal ember::plot::samples $dir run sram6t tt 1.2V read_snm $plotFigures]
} -result {{sram6t, tt, 1.2 V, read_snm: the fresh figure '20.5mV' is not a number} {sram6t, tt, 1.2 V, read_snm, agedSquare: 'x' is not a number} {sram6t, tt, 1.2 V, read_snm, agedNoise: 'nan' is not a number} {plot: supply '1.2V' V is not a number}}

test plot-5 {one aged square sample, an unknown metric and a run name of two lines fail} -body {
    set dir [scratch plot_refused]
    list [plotRefusal plotWith $dir agedSquare 10] \
        [plotRefusal ember::plot::samples $dir run sram6t tt 1.2 snm $plotFigures] \
        [plotRefusal ember::plot::samples $dir "make\nrun" sram6t tt 1.2 read_snm $plotFigures]
} -result {{sram6t, tt, 1.2 V, read_snm, agedSquare: 1 figure has no standard deviation, at least 2 are needed} {plot: metric snm is not one of read_snm, hold_snm, wtp} {plot: the run name 'make
run' must be one line of text}}

test plot-6 {a gnuplot that exits 1 fails with its own message} -body {
    set dir [scratch plot_gnuplot_fails]
    set ember::plot::gnuplot [plotFakeGnuplot $dir "echo 'line 3: undefined variable' >&2\nexit 1"]
    plotWith $dir
} -cleanup {
    set ember::plot::gnuplot $plotGnuplot
} -returnCodes error -match glob -result "gnuplot failed on */plot_gnuplot_fails/sram6t_tt_read_snm.gp: child process exited abnormally\nline 3: undefined variable"

test plot-7 {a missing gnuplot fails} -body {
    set dir [scratch plot_gnuplot_missing]
    set ember::plot::gnuplot [file join $dir none gnuplot]
    plotWith $dir
} -cleanup {
    set ember::plot::gnuplot $plotGnuplot
} -returnCodes error -match glob -result "gnuplot is not installed (no command '*/plot_gnuplot_missing/none/gnuplot')"

test plot-8 {a gnuplot that exits 0 but leaves no PNG, or an old one, or a file that is no PNG, fails} -body {
    set dir [scratch plot_gnuplot_silent]
    file copy [plotWith [scratch plot_gnuplot_old]] [file join $dir sram6t_tt_read_snm.png]
    set ember::plot::gnuplot [plotFakeGnuplot $dir "exit 0"]
    set silent [plotRefusal plotWith $dir]
    set ember::plot::gnuplot [plotFakeGnuplot $dir {echo text > "${1%.gp}.png"}]
    list $silent [plotRefusal plotWith $dir]
} -cleanup {
    set ember::plot::gnuplot $plotGnuplot
} -match glob -result {{gnuplot left no sram6t_tt_read_snm.png in */plot_gnuplot_silent} {gnuplot left */plot_gnuplot_silent/sram6t_tt_read_snm.png, which is not a PNG}}

test plot-9 {a gnuplot warning fails} -body {
    set dir [scratch plot_gnuplot_warns]
    set ember::plot::gnuplot [plotFakeGnuplot $dir \
        "echo '\"x.gp\" line 25: warning: Skipping data file with no valid points' >&2\necho text > \"\${1%.gp}.png\""]
    plotWith $dir
} -cleanup {
    set ember::plot::gnuplot $plotGnuplot
} -returnCodes error -match glob -result {gnuplot warned on */sram6t_tt_read_snm.gp: "x.gp" line 25: warning: Skipping data file with no valid points}

test plot-10 {a quote in the run name is doubled for gnuplot, which then draws the plot} -body {
    set dir [scratch plot_quote]
    set png [ember::plot::samples $dir "run 'quick'" sram6t ss 1.08 wtp $plotFigures]
    set script [ember::readFile [file join $dir sram6t_ss_wtp.gp]]
    list [plotHead $png] [string match "*title 'sram6t, ss, 1.08 V, wtp, run ''quick'''*" $script]
} -result {89504e470d0a1a0a 1}

test plot-11 {samples with no spread still make a plot} -body {
    set dir [scratch plot_flat]
    set png [plotWith $dir agedSquare {12 12} agedNoise {12} tenYears {11 11}]
    list [plotHead $png] [plotBlock [ember::readFile [file join $dir sram6t_tt_read_snm.dat]] 0]
} -result [list 89504e470d0a1a0a "# bin centre, square count, noise count, bin width (mV)\n12 2 1 1"]

test plot-12 {a caller in the C locale still gets a plot with no warning} -body {
    set saved {}
    foreach name {LANG LC_ALL LC_CTYPE} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set ::env(LANG) C
    try {
        plotHead [plotWith [scratch plot_c_locale]]
    } finally {
        unset ::env(LANG)
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
} -result 89504e470d0a1a0a
