package ifneeded ashground 0.1 [list source [file join $dir ashground.tcl]]
