package ifneeded velta 0.1 [list source [file join $dir velta.tcl]]
