package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require beibias
cd $root
beibias::kit::use ihp-sg13g2

# One scratch folder per suite under build/tests.
proc scratch {name} {
    set folder [file join build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Paints every leaf cell into a folder of the suite's own.
proc paint_leaves {folder} {
    beibias::layout::leaf [lsort [glob cells/leaf/*.tcl]] $folder
}

# Builds one tile in Magic from leaf views in 'leaf', extracts it flat and
# returns the netlist text.
proc extracted_tile {folder leaf name builder} {
    set netlist [file join $folder $name.spice]
    beibias::magic::run [string map [list @LEAF@ $leaf @BUILD@ $builder @NAME@ $name @DIR@ $folder] {
        set leaf_folder @LEAF@
        source beibias/layout/tile.tcl
        @BUILD@
        load @NAME@
        extract path @DIR@
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -p @DIR@ -o @DIR@/@NAME@.spice
    }] [file join $folder $name.log]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return $text
}

proc device_count {netlist model} {
    return [regexp -all -line "^X\\S+ .* ${model}(\\s|\$)" $netlist]
}
