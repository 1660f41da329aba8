# Pending rows that CI refuses

test pending-read-1 {a row without a reason fails} -body {
    ember::pending::read [writeText [scratch pending_read]/pending "unbuilt:static_profile\n"]
} -returnCodes error -match glob -result "line 1 of * has no reason: unbuilt:static_profile"

test pending-read-2 {a missing list fails} -body {
    ember::pending::read [file join [scratch pending_missing] pending]
} -returnCodes error -match glob -result "pending list * cannot be read"

test pending-gate-1 {a row on signoff's arcs or kit median fails} -body {
    ember::pending::problems {{periphery:arcs:sg13g2_inv_4/tt "5.3% at 1 fF"} {periphery:reference "median 11%"}} {}
} -result {{periphery:arcs:sg13g2_inv_4/tt: the accuracy gate arcs is built, so it cannot stand on the pending list} {periphery:reference: the accuracy gate kit_median is built, so it cannot stand on the pending list}}

test pending-gate-2 {an own gate may stay unbuilt until its target exists} -body {
    set rows {{unbuilt:timed_paths "whole timed paths"}}
    list [ember::pending::problems $rows {test}] [ember::pending::problems $rows {test check-timed-paths}]
} -result {{} {{unbuilt:timed_paths: the accuracy gate timed_paths is built, so it cannot stand on the pending list}}}

test pending-gate-3 {a tool: row needs a stand-in target that exists} -body {
    set rows {{periphery:arcs:sg13g2_ebufn_2/tt "tool: whole-index capacitor, 21% at 5 fF"}}
    set withTarget {{periphery:arcs:sg13g2_ebufn_2/tt "tool: whole-index capacitor; stand-in: make check-light-load"}}
    list [ember::pending::problems $rows {}] [ember::pending::problems $withTarget {}] \
        [ember::pending::problems $withTarget {check-light-load}] [ember::pending::standIns $withTarget]
} -result {{{periphery:arcs:sg13g2_ebufn_2/tt: a tool: row must name its stand-in as 'stand-in: make TARGET'}} {{periphery:arcs:sg13g2_ebufn_2/tt: the stand-in target check-light-load does not exist}} {} check-light-load}

test pending-gate-4 {rows of other kinds pass} -body {
    ember::pending::problems {{miss:sign_case "0.7 mV off"} {arc:sg13g2_inv_4/tt/A "6% at 2.5 ns"} {unbuilt:static_profile "next release"}} {}
} -result {}

test pending-targets-1 {make targets are read, variable assignments are not} -body {
    ember::pending::targets [writeText [scratch pending_targets]/Makefile \
        "CORNERS := tt\nall: deps\ncheck-light-load: x\n\tcmd\n"]
} -result {all check-light-load}

test pending-project-1 {the committed list passes} -body {
    ember::pending::problems [ember::pending::read [file join $here .. signoff pending]] \
        [ember::pending::targets [file join $here .. Makefile]]
} -result {}

test pending-misses-1 {miss: rows name their tests, the locked wildcard names none} -body {
    ember::pending::misses {{miss:* "own test cases that fail"} {miss:delvto-sign-4 "0.45% off"} {unbuilt:static_profile "next release"} {miss:snm-hand-9 "0.6 mV off"}}
} -result {delvto-sign-4 snm-hand-9}
