package ifneeded ladder 0.1 [list source [file join $dir ladder.tcl]]
