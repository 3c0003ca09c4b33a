package ifneeded beibias 0.1 [list apply {{dir} {
    source [file join $dir kit.tcl]
    source [file join $dir magic.tcl]
    source [file join $dir spice.tcl]
    source [file join $dir sweep.tcl]
    source [file join $dir tables.tcl]
    source [file join $dir noise.tcl]
    source [file join $dir predict.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir block.tcl]
    source [file join $dir layout.tcl]
    source [file join $dir layout leaf.tcl]
    package provide beibias 0.1
}} $dir]
