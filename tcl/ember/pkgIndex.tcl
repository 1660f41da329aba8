package ifneeded ember 0.1 [list source [file join $dir ember.tcl]]
