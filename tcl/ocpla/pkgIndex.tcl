package ifneeded ocpla 1.0 [list source [file join $dir ocpla.tcl]]
