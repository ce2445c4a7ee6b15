package ifneeded baglet 0.1 [list source [file join $dir baglet.tcl]]
