# TILER
# Runs inside Magic only. Lengths are in microns.

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] leaf.tcl]

namespace eval beibias::tile {
    namespace import ::beibias::paint::rect
    variable leaf_folder [expr {[info exists ::leaf_folder] ? $::leaf_folder : "cells/leaf"}]
    variable clearance 0.8   ;# content to the inner edge of a guard ring
}

# Place a leaf with its own origin at (x, y). A name given becomes the
# instance's use id, which getcell leaves selected for identify.
proc beibias::tile::place {cell x y {orientation 0} {name ""}} {
    variable leaf_folder
    set path [file join $leaf_folder $cell.mag]
    if {![file exists $path]} {
        error "leaf cell $cell is missing: no file $path"
    }
    set use [getcell $cell $orientation child 0 0 parent ${x}um ${y}um]
    if {$name ne ""} {
        identify $name
        set use $name
    }
    return $use
}

proc beibias::tile::begin {name} {
    variable leaf_folder
    drc off
    addpath $leaf_folder
    load $name -silent
}

# Magic attaches a port label only to paint of its own cell, so the label's
# area is painted in the tile as well.
proc beibias::tile::label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    ::magic::label $name c $layer
    ::magic::port make
}

proc beibias::tile::positive_count {what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what must be a whole number of at least 1, got '$value'"
    }
}

# GUARD RING
# Rows of segments at the bottom and top span the full width, corners
# included; columns of turned segments fill the sides between them.
proc beibias::tile::guard_ring {tap x1 y1 x2 y2} {
    set box [ring_box $tap $x1 $y1 $x2 $y2]
    dict with box {}

    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$left + $i * $piece}]
        place ${tap}_segment $x $bottom
        place ${tap}_segment $x [expr {$top - $thickness}]
    }
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$bottom + $thickness + $j * $piece}]
        place ${tap}_segment [expr {$left + $thickness}] $y 270
        place ${tap}_segment $right $y 270
    }

    # Metal1 of a turned piece ends at the tap's edge, 0.12 um short of the
    # row's Metal1, so each corner gets a join.
    foreach x [list $left [expr {$right - $thickness}]] {
        rect m1 [expr {$x + 0.12}] [expr {$bottom + 0.12}] \
            [expr {$x + $thickness - 0.12}] [expr {$bottom + $thickness + 0.01}]
        rect m1 [expr {$x + 0.12}] [expr {$top - $thickness - 0.01}] \
            [expr {$x + $thickness - 0.12}] [expr {$top - 0.12}]
    }
    if {$tap eq "ntap"} {
        rect nwell [expr {$left - 0.24}] [expr {$bottom - 0.24}] \
            [expr {$right + 0.24}] [expr {$top + 0.24}]
    }
    set rail_low [expr {$bottom + 0.12}]
    set rail_high [expr {$bottom + $thickness - 0.12}]
    return [dict create left $left bottom $bottom right $right top $top \
        thickness $thickness rail [list $rail_low $rail_high]]
}

# Outline of the ring around a content box, in whole segments, and the size
# of its inside.
proc beibias::tile::ring_box {tap x1 y1 x2 y2} {
    variable clearance
    set unit [beibias::leaf::unit ${tap}_segment]
    set piece [dict get $unit length]
    set thickness [dict get $unit width]

    set inner_width [expr {$x2 - $x1 + 2 * $clearance}]
    set inner_height [expr {$y2 - $y1 + 2 * $clearance}]
    set columns [expr {int(ceil(($inner_width + 2 * $thickness) / $piece - 1e-9))}]
    set rows [expr {int(ceil($inner_height / $piece - 1e-9))}]
    set outer_width [expr {$columns * $piece}]
    set outer_height [expr {$rows * $piece + 2 * $thickness}]
    set left [snap [expr {($x1 + $x2 - $outer_width) / 2.0}]]
    set bottom [snap [expr {($y1 + $y2 - $outer_height) / 2.0}]]
    return [dict create piece $piece thickness $thickness columns $columns rows $rows \
        left $left bottom $bottom right [expr {$left + $outer_width}] top [expr {$bottom + $outer_height}] \
        inside_width [expr {$outer_width - 2 * $thickness}] inside_height [expr {$rows * $piece}]]
}

# Rounds to the 5 nm grid.
proc beibias::tile::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# MOS TILE
# Fingers in one column, 'parallel' branches of 'series' fingers each, with a
# dummy below and above, inside a guard ring that is also the bulk rail.
# Fingers of a branch alternate their entry side, so that each inner node is a
# short Metal1 join. Source and drain leave on Metal2 buses beside the column.
proc beibias::tile::mos_tile {name kind series parallel} {
    positive_count series $series
    positive_count parallel $parallel
    if {$kind eq "pmos"} {
        set tap ntap
        set rail vdd
    } else {
        set tap ptap
        set rail vss
    }

    begin $name
    set column [mos_column $kind $series $parallel 0]
    dict with column {}

    # guard ring and dummy ties
    set ring [guard_ring $tap $left -0.31 $right $top]
    tie_dummies $column $ring

    # ports
    label s m2 [lindex $source_bus 0] $bus_low [lindex $source_bus 1] [expr {$bus_low + 0.3}]
    label d m2 [lindex $drain_bus 0] $bus_low [lindex $drain_bus 1] [expr {$bus_low + 0.3}]
    label g m1 [lindex $gate 0] [expr {$pitch + $strap_bottom}] [lindex $gate 1] [expr {$pitch + $strap_top}]
    rail_label $rail $ring
    return $name
}

# One column of a MOS tile or group from x0, its dummies included. The names,
# when given, are the fingers' in row order from the bottom and then the two
# dummies'. Returns the column's outline and the x spans of its buses and gate
# spine.
proc beibias::tile::mos_column {kind series parallel x0 {names {}}} {
    set finger [beibias::leaf::finger $kind]
    set width [dict get $finger width]
    set right [dict get $finger right]
    set source [dict get $finger source]
    set drain [dict get $finger drain]
    set strap_bottom [dict get $finger strap_bottom]
    set strap_top [dict get $finger strap_top]
    set pitch [expr {$width + 1.0}]
    set count [expr {$series * $parallel}]
    set top_row [expr {$count + 1}]
    if {$names eq ""} {
        set names [lrepeat [expr {$count + 2}] ""]
    }

    # fingers and dummies
    place ${kind}_dummy $x0 0 0 [lindex $names end-1]
    for {set row 1} {$row <= $count} {incr row} {
        place ${kind}_finger $x0 [expr {$row * $pitch}] 0 [lindex $names [expr {$row - 1}]]
    }
    place ${kind}_dummy $x0 [expr {$top_row * $pitch}] 0 [lindex $names end]

    # buses
    set source_bus [list [expr {$x0 - 1.2}] [expr {$x0 - 0.9}]]
    set drain_on_left [expr {$series % 2 == 0}]
    if {$drain_on_left} {
        set drain_bus [list [expr {$x0 - 2.0}] [expr {$x0 - 1.7}]]
    } else {
        set drain_bus [list [expr {$x0 + $right + 0.9}] [expr {$x0 + $right + 1.2}]]
    }

    set contact_x [dict create left [expr {$x0 + $source}] right [expr {$x0 + $drain}]]
    for {set branch 0} {$branch < $parallel} {incr branch} {
        for {set k 0} {$k < $series} {incr k} {
            set row [expr {1 + $branch * $series + $k}]
            set y [expr {$row * $pitch}]
            set exit [expr {$k % 2 == 0 ? "right" : "left"}]

            # inner node to the next finger of the branch
            if {$k < $series - 1} {
                set x [dict get $contact_x $exit]
                rect m1 $x [expr {$y + 0.02}] [expr {$x + 0.16}] [expr {$y + $pitch + $width - 0.02}]
            }
            if {$k == 0} {
                bus_stub $source_bus $y $width [dict get $contact_x left] left
            }
            if {$k == $series - 1} {
                bus_stub $drain_bus $y $width [dict get $contact_x $exit] $exit
            }
        }
    }

    # bus bodies
    set bus_low [expr {$pitch + $width / 2.0 - 0.2}]
    set bus_high [expr {$count * $pitch + $width / 2.0 + 0.2}]
    rect m2 [lindex $source_bus 0] $bus_low [lindex $source_bus 1] $bus_high
    rect m2 [lindex $drain_bus 0] $bus_low [lindex $drain_bus 1] $bus_high

    # gate spine
    set middle [snap [expr {$x0 + $right / 2.0}]]
    set gate [list [expr {$middle - 0.15}] [expr {$middle + 0.15}]]
    rect m1 [lindex $gate 0] [expr {$pitch + $strap_bottom}] \
        [lindex $gate 1] [expr {$count * $pitch + $strap_top}]

    return [dict create left [expr {min([lindex $source_bus 0], [lindex $drain_bus 0]) - 0.05}] \
        right [expr {max($x0 + $right + 0.31, [lindex $drain_bus 1] + 0.05)}] \
        top [expr {$top_row * $pitch + [dict get $finger poly_top]}] \
        top_row $top_row pitch $pitch strap_bottom $strap_bottom strap_top $strap_top \
        dummy_x [expr {$x0 + $source}] source_bus $source_bus drain_bus $drain_bus gate $gate \
        bus_low $bus_low bus_high $bus_high]
}

# Source contacts of both dummies to the ring's rows.
proc beibias::tile::tie_dummies {column ring} {
    set x [dict get $column dummy_x]
    set top_row [dict get $column top_row]
    set pitch [dict get $column pitch]
    rect m1 $x [expr {[dict get $ring bottom] + 0.12}] [expr {$x + 0.16}] 0.02
    rect m1 $x [expr {$top_row * $pitch + [dict get $column strap_top] - 0.01}] \
        [expr {$x + 0.16}] [expr {[dict get $ring top] - 0.12}]
}

# A Metal1 stub from a contact column to a Metal2 bus, with a via at the bus.
proc beibias::tile::bus_stub {bus y width contact side} {
    lassign $bus bus_left bus_right
    set low [expr {$y + $width / 2.0 - 0.15}]
    set high [expr {$y + $width / 2.0 + 0.15}]
    if {$side eq "left"} {
        rect m1 [expr {$bus_left - 0.05}] $low [expr {$contact + 0.16}] $high
    } else {
        rect m1 $contact $low [expr {$bus_right + 0.05}] $high
    }
    rect via1 [expr {$bus_left + 0.02}] [expr {$low + 0.02}] \
        [expr {$bus_right - 0.02}] [expr {$high - 0.02}]
}

proc beibias::tile::rail_label {name ring} {
    lassign [dict get $ring rail] low high
    set x [expr {[dict get $ring left] + 3 * [dict get $ring thickness]}]
    label $name m1 $x $low [expr {$x + 0.3}] $high
}

# RESISTOR STRING
# Segments side by side, joined alternately at the top and the bottom, inside
# a substrate guard ring that carries the body terminal.
proc beibias::tile::resistor_string {name cell count} {
    positive_count segments $count
    set unit [beibias::leaf::segment $cell]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set pitch [expr {$width + 1.0}]
    begin $name

    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$i * $pitch}] 0
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set head [expr {$i % 2 == 0 ? "top_head" : "bottom_head"}]
        lassign [dict get $unit $head] low high
        rect m1 [expr {$i * $pitch + 0.07}] $low [expr {($i + 1) * $pitch + $width - 0.07}] $high
    }

    set ring [guard_ring ptap -0.2 -0.63 [expr {($count - 1) * $pitch + $width + 0.2}] [expr {$length + 0.63}]]

    # ports
    lassign [dict get $unit bottom_head] low high
    label a m1 0.07 $low [expr {$width - 0.07}] $high
    set last [expr {($count - 1) * $pitch}]
    lassign [dict get $unit [expr {$count % 2 == 0 ? "bottom_head" : "top_head"}]] low high
    label b m1 [expr {$last + 0.07}] $low [expr {$last + $width - 0.07}] $high
    rail_label vss $ring
    return $name
}

# MIM ARRAY
# Units in a grid whose Metal5 plates abut. One TopMetal1 plate covers all
# top plates, so the gaps between units need no spacing of their own.
proc beibias::tile::cmim_array {name columns rows} {
    positive_count columns $columns
    positive_count rows $rows
    set side [dict get [beibias::leaf::unit cmim_unit] width]
    set pitch [expr {$side + 1.2}]
    begin $name
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            place cmim_unit [expr {$i * $pitch}] [expr {$j * $pitch}]
        }
    }
    set far_x [expr {($columns - 1) * $pitch + $side}]
    set far_y [expr {($rows - 1) * $pitch + $side}]
    rect m6 0 0 $far_x $far_y
    label top m6 0 0 $far_x $far_y
    label bot m5 -0.6 -0.6 $far_x -0.1
    return $name
}

# Writes the tile as .mag beside its GDS.
proc beibias::tile::write {name folder} {
    load $name -silent
    select top cell
    file mkdir $folder
    gds write [file join $folder $name.gds]

    # save with a path renames the cell, so it comes after the GDS
    save [file join $folder $name]
}
