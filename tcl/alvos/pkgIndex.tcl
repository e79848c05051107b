package ifneeded alvos 0.1 [list source [file join $dir alvos.tcl]]
