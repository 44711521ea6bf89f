package ifneeded rumble 0.1 [list source [file join $dir rumble.tcl]]
