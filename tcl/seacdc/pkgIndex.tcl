package ifneeded seacdc 0.1 [list apply {{dir} {
    source [file join $dir transfer.tcl]
    source [file join $dir noise.tcl]
    source [file join $dir model.tcl]
    source [file join $dir records.tcl]
    source [file join $dir dac.tcl]
    package provide seacdc 0.1
}} $dir]
