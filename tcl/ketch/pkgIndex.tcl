package ifneeded ketch 0.1 [list source [file join $dir ketch.tcl]]
