namespace eval beibias::layout {
    variable home [file join [file dirname [info script]] layout]
}

proc beibias::layout::leaf {scripts folder} {
    foreach script $scripts {
        set name [file rootname [file tail $script]]
        beibias::magic::run "set leaf_folder [list $folder]; source [list $script]" \
            build/logs/leaf_$name.log
    }
}

# Builds the tiles that a Magic script writes to build/tiles, then adds the
# resistor layers to each GDS under build/gds.
proc beibias::layout::tiles {script leaf} {
    file delete -force build/tiles build/gds
    beibias::magic::run "set leaf_folder [list $leaf]; source [list $script]" build/logs/tiles.log
    set written [lsort [glob -nocomplain build/tiles/*.gds]]
    if {[llength $written] == 0} {
        error "$script wrote no GDS to build/tiles"
    }
    file mkdir build/gds
    foreach gds $written {
        resistor_layers $gds [file join build gds [file tail $gds]]
    }
    return [lmap gds $written {file rootname [file tail $gds]}]
}

proc beibias::layout::resistor_layers {source target} {
    variable home
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $home resistor_layers.py] $source $target 2>@1
}
