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

# Builds the tiles that a Magic script describes, then adds the resistor
# layers to each GDS under build/gds.
proc beibias::layout::tiles {script names leaf} {
    beibias::magic::run "set leaf_folder [list $leaf]; source [list $script]" build/logs/tiles.log
    file mkdir build/gds
    foreach name $names {
        resistor_layers build/tiles/$name.gds build/gds/$name.gds
    }
}

proc beibias::layout::resistor_layers {source target} {
    variable home
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $home resistor_layers.py] $source $target 2>@1
}
