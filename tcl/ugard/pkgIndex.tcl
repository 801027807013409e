package ifneeded ugard 0.1 [list source [file join $dir ugard.tcl]]
