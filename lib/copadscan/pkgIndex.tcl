package ifneeded copadscan 0.1 [list source [file join $dir copadscan.tcl]]
