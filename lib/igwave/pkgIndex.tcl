package ifneeded igwave 0.1 [list source [file join $dir igwave.tcl]]
