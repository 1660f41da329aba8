# Stress profiles and the shift sets of the table method

set six [ember::bitcell::describe sram6t]
set eight [ember::bitcell::describe sram8t]

proc sorted {duties} {
    return [lsort -stride 2 -index 0 $duties]
}

test profile-nominal-1 {storage-node gates sit at 50:50, word-line gates at 0} -body {
    list [sorted [ember::profile::duties $six nominal]] [sorted [ember::profile::duties $eight nominal]]
} -result {{xal 0.0 xar 0.0 xnl 0.5 xnr 0.5 xpl 0.5 xpr 0.5} {xal 0.0 xar 0.0 xnl 0.5 xnr 0.5 xpl 0.5 xpr 0.5 xra 0.0 xrd 0.5}}

# Q = 1 for life: the Q-side pull-up (gate on QB, low) and the QB-side
# pull-down (gate on Q, high) are under stress all the time
test profile-stored-1 {a stored 1 stresses the Q-side pull-up and the QB-side pull-down} -body {
    sorted [ember::profile::duties $eight stored1]
} -result {xal 0.0 xar 0.0 xnl 0.0 xnr 1.0 xpl 1.0 xpr 0.0 xra 0.0 xrd 0.0}

test profile-stored-2 {a stored 0 stresses the other pair and the 8T read driver} -body {
    sorted [ember::profile::duties $eight stored0]
} -result {xal 0.0 xar 0.0 xnl 1.0 xnr 0.0 xpl 0.0 xpr 1.0 xra 0.0 xrd 1.0}

test profile-net-1 {a gate on a net that is neither kind fails, naming device and net} -body {
    set cell [ember::bitcell::describe gate_on_bitline [file join $here cases gate_on_bitline.sp] \
        {bl BL blb BLB wl WL vdd VDD vss VSS}]
    ember::profile::duties $cell nominal
} -returnCodes error -result "device xal of gate_on_bitline has its gate on bl, which is neither a storage node nor a word line"

test profile-name-1 {the static profile and an unknown one fail} -body {
    list [catch {ember::profile::duties $six static} message] $message \
        [catch {ember::profile::duties $six worst} message] $message
} -result {1 {profile static is not built yet: it comes with the next release} 1 {unknown profile worst: the profiles are nominal, stored1, stored0}}

# millivolts, rounded to 1e-6 mV
proc shiftsMv {cell profile} {
    set result {}
    foreach {name volts} [sorted [ember::shifts::table $cell $profile]] {
        lappend result $name [format %.6f [expr {$volts * 1000.0}]]
    }
    return $result
}

test shifts-nominal-1 {6T: access devices unshifted, pull-downs 33.75 mV, pull-ups 68.57 mV} -body {
    shiftsMv $six nominal
} -result {xal 0.000000 xar 0.000000 xnl 33.750000 xnr 33.750000 xpl 68.570000 xpr 68.570000}

test shifts-nominal-2 {8T: the read driver follows the data, the read access device does not} -body {
    shiftsMv $eight nominal
} -result {xal 0.000000 xar 0.000000 xnl 33.750000 xnr 33.750000 xpl 68.570000 xpr 68.570000 xra 0.000000 xrd 33.750000}

test shifts-stored-1 {a stored 1 puts the 100:0 rows on the stressed pair only} -body {
    shiftsMv $six stored1
} -result {xal 0.000000 xar 0.000000 xnl 0.000000 xnr 62.990000 xpl 93.530000 xpr 0.000000}

test shifts-set-1 {fresh has no shift, an unknown set fails} -body {
    list [ember::shifts::forSet $six fresh] [catch {ember::shifts::forSet $six aged} message] $message
} -result {{} 1 {unknown shift set aged: the sets are fresh, table, occupancy}}

test profile-periphery-1 {every transistor of a kit cell sits at 50:50, which gives the table's 50:50 row by polarity} -body {
    set cell [ember::netlist::parse [ember::char::spiceLibrary] sg13g2_inv_4 periphery]
    list [ember::profile::duties $cell nominal] \
        [dict map {name volts} [ember::shifts::forSet $cell table] {format %.2f [expr {$volts * 1000}]}]
} -result {{xp0 0.5 xn0 0.5} {xp0 68.57 xn0 33.75}}

test profile-periphery-2 {a stored-value profile on a kit cell fails naming the cell and the profile} -body {
    set cell [ember::netlist::parse [ember::char::spiceLibrary] sg13g2_nand2_1 periphery]
    list [catch {ember::profile::duties $cell stored1} message] $message \
        [catch {ember::profile::duties $cell stored0}]
} -result {1 {profile stored1 has no meaning for the periphery cell sg13g2_nand2_1, which stores no value: only nominal applies} 1}

test profile-periphery-3 {the kit's inv_4 read as a bit cell still fails on its gate net} -body {
    set cell [ember::netlist::parse [ember::char::spiceLibrary] sg13g2_inv_4]
    dict set cell roles {y Y a A vdd VDD vss VSS}
    ember::profile::duties $cell nominal
} -returnCodes error -result {device xp0 of sg13g2_inv_4 has its gate on a, which is neither a storage node nor a word line}
