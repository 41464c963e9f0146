package ifneeded shiprim 0.1 [list source [file join $dir shiprim.tcl]]
