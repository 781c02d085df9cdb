package ifneeded mandrel 0.1 [list source [file join $dir mandrel.tcl]]
