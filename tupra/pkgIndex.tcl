package ifneeded tupra 0.1 [list source [file join $dir tupra.tcl]]
