source [file join [file dirname [info script]] .. .. .. blocks check_rails.tcl]
ugard_rails::check
