package ifneeded pisco 0.1 [list source [file join $dir pisco.tcl]]
