package ifneeded whetau 0.1 [list source [file join $dir whetau.tcl]]
