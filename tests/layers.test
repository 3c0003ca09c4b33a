source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch layers]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script beibias/layout/resistor_layers.py

# Layer names in a GDS, one cell a line: "cell layer/datatype ...".
proc layers_of {gds} {
    set text [exec $::python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    found = sorted(f"{layout.get_info(i).layer}/{layout.get_info(i).datatype}"
                   for i in layout.layer_indexes() if not cell.shapes(i).is_empty())
    print(cell.name, *found)
} $gds]
    set layers [dict create]
    foreach line [split $text \n] {
        dict set layers [lindex $line 0] [lrange $line 1 end]
    }
    return $layers
}

paint_leaves [file join $folder leaf]
beibias::magic::run [string map [list @DIR@ $folder] {
    set leaf_folder @DIR@/leaf
    source beibias/layout/tile.tcl
    beibias::tile::resistor_string both_rhigh rhigh_segment 2
    beibias::tile::write both_rhigh @DIR@
    beibias::tile::resistor_string both_rppd rppd_segment 2
    beibias::tile::write both_rppd @DIR@
}] [file join $folder tiles.log]

test rhigh-layers {rhigh gets nSD and EXTBlock} -body {
    exec $python $script [file join $folder both_rhigh.gds] [file join $folder rhigh_fixed.gds]
    set layers [dict get [layers_of [file join $folder rhigh_fixed.gds]] rhigh_segment]
    list [expr {"7/0" in $layers}] [expr {"111/0" in $layers}]
} -result {1 1}

test rppd-layers {rppd gets EXTBlock and no nSD} -body {
    exec $python $script [file join $folder both_rppd.gds] [file join $folder rppd_fixed.gds]
    set layers [dict get [layers_of [file join $folder rppd_fixed.gds]] rppd_segment]
    list [expr {"7/0" in $layers}] [expr {"111/0" in $layers}]
} -result {0 1}

test other-cells {the tile's other cells keep their layers} -body {
    set before [dict get [layers_of [file join $folder both_rhigh.gds]] ptap_segment]
    set after [dict get [layers_of [file join $folder rhigh_fixed.gds]] ptap_segment]
    expr {$before eq $after}
} -result 1

test no-psd {a resistor cell without pSD stops the step} -body {
    set broken [file join $folder no_psd.gds]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
cell = layout.create_cell("rhigh_segment")
cell.shapes(layout.layer(128, 0)).insert(db.Box(0, 0, 500, 20000))
layout.write(sys.argv[1])
} $broken
    exec $python $script $broken [file join $folder no_psd_fixed.gds]
} -returnCodes error -match glob -result {*resistor cell rhigh_segment has no pSD or PolyRes shapes*}

test missing-input {a missing GDS stops the step} -body {
    exec $python $script [file join $folder nothere.gds] [file join $folder out.gds]
} -returnCodes error -match glob -result {*}

test usage {a wrong argument count stops the step} -body {
    exec $python $script only_one.gds
} -returnCodes error -match glob -result {*usage: resistor_layers.py SOURCE.gds TARGET.gds*}

cleanupTests
