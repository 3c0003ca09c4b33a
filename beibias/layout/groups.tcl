# GROUP CELLS
# Runs inside Magic only. Lengths are in microns.

source [file join [file dirname [info script]] tile.tcl]

namespace eval beibias::tile {
    variable rails {pmos {vdd ntap} nmos {vss ptap} rhigh {vss ptap} rppd {vss ptap}}

    # A tap reaches 20 um (LU.a, LU.b), so a MOS group whose ring is wider
    # and taller than 40 um inside would leave devices out of reach.
    variable reach 20.0
    variable column_gap 1.0
}

# One group cell from its plan entry. Every error names the group.
proc beibias::tile::group {name entry} {
    if {[catch {build_group $name $entry} message]} {
        error "group $name: $message"
    }
    return $name
}

proc beibias::tile::build_group {name entry} {
    variable rails
    if {[catch {dict get $entry ports} ports] || [catch {dict get $entry members} members]
            || [catch {dict size $members}]} {
        error "plan entry '$entry' has no ports and members"
    }
    if {[dict size $members] != 1} {
        error "a group cell holds one device, not [dict size $members] ([dict keys $members])"
    }
    lassign $members device spec
    foreach key {kind leaf series parallel terminals} {
        if {![dict exists $spec $key]} {
            error "device $device has no $key"
        }
    }
    dict with spec {}
    positive_count series $series
    positive_count parallel $parallel
    set unit [beibias::leaf::unit $leaf]
    if {[dict get $unit kind] ne $kind} {
        error "device $device is a $kind device, but leaf cell $leaf is [dict get $unit kind]"
    }

    switch -- $kind {
        pmos - nmos {
            lassign [dict get $rails $kind] rail tap
            require_leaves [list $leaf ${kind}_dummy ${tap}_segment]
            set pins [mos_group $name $kind $device $series $parallel $terminals $rail $tap]
        }
        rhigh - rppd {
            lassign [dict get $rails $kind] rail tap
            require_leaves [list $leaf ${tap}_segment]
            if {$parallel != 1} {
                error "a resistor group is one string, not $parallel in parallel"
            }
            set pins [resistor_group $name $leaf $device $series $terminals $rail $tap]
        }
        cmim {
            require_leaves [list $leaf]
            if {$series != 1} {
                error "capacitor units are only placed in parallel"
            }
            set pins [cmim_group $name $device $parallel $terminals]
        }
        default {
            error "no tiler for devices of kind $kind"
        }
    }
    if {[lsort $pins] ne [lsort $ports]} {
        error "pins {$pins} differ from the plan's ports {$ports}"
    }
    return $name
}

proc beibias::tile::require_leaves {cells} {
    variable leaf_folder
    foreach cell $cells {
        beibias::leaf::unit [regsub {_dummy$} $cell _finger]
        set path [file join $leaf_folder $cell.mag]
        if {![file exists $path]} {
            error "leaf cell $cell is missing: no file $path"
        }
    }
}

# PINS
# Pins leave on Metal2 at the bottom edge. Each wire is {net left right top};
# the first wire of a net becomes its pin and runs to the edge. Wires of the
# rail drop a via onto the ring's bottom row, and other nets with more than
# one wire are joined by a Metal3 bar each, below the content.
proc beibias::tile::bar_span {index} {
    set top [expr {-0.41 - $index * 0.6}]
    return [list [expr {$top - 0.3}] $top]
}

# Bottom of a MOS group's content above the ring, below its bars.
proc beibias::tile::content_bottom {bars} {
    if {$bars == 0} {
        return -0.31
    }
    return [expr {[lindex [bar_span [expr {$bars - 1}]] 0] - 0.1}]
}

proc beibias::tile::pin_wires {wires rail bars ring edge ports} {
    set ring_bottom [dict get $ring bottom]
    set bar_x {}
    set pinned {}
    foreach wire $wires {
        lassign $wire net left right top
        set index [lsearch -exact $bars $net]
        if {$net ni $pinned} {
            lappend pinned $net
            set bottom $edge
        } elseif {$net eq $rail} {
            set bottom [expr {$ring_bottom + 0.1}]
        } else {
            set bottom [lindex [bar_span $index] 0]
        }
        rect m2 $left $bottom $right $top
        if {$net eq $rail} {
            rect via1 [expr {$left + 0.05}] [expr {$ring_bottom + 0.15}] \
                [expr {$right - 0.05}] [expr {$ring_bottom + 0.35}]
        }
        if {$index >= 0} {
            lassign [bar_span $index] low high
            rect via2 [expr {$left + 0.05}] [expr {$low + 0.05}] [expr {$right - 0.05}] [expr {$high - 0.05}]
            dict lappend bar_x $net $left $right
        }
    }

    # bars
    dict for {net xs} $bar_x {
        lassign [bar_span [lsearch -exact $bars $net]] low high
        rect m3 [tcl::mathfunc::min {*}$xs] $low [tcl::mathfunc::max {*}$xs] $high
    }

    # labels in port order
    foreach net $ports {
        foreach wire $wires {
            lassign $wire wire_net left right
            if {$wire_net eq $net} {
                label $net m2 $left $edge $right [expr {$edge + 0.5}]
                break
            }
        }
    }
    return $pinned
}

# NWell reaches 0.24 um and pSD 0.03 um past a ring's tap, so pins run that
# far to meet the cell's edge.
proc beibias::tile::ring_edge {ring tap} {
    return [expr {[dict get $ring bottom] - ($tap eq "ntap" ? 0.24 : 0.03)}]
}

# A rail pin of its own where no terminal is on the rail.
proc beibias::tile::rail_pad {rail left ring edge} {
    set ring_bottom [dict get $ring bottom]
    set right [expr {$left + 0.3}]
    rect m2 $left $edge $right [expr {$ring_bottom + 0.45}]
    rect via1 [expr {$left + 0.05}] [expr {$ring_bottom + 0.15}] \
        [expr {$right - 0.05}] [expr {$ring_bottom + 0.35}]
    label $rail m2 $left $edge $right [expr {$edge + 0.5}]
}

# MOS GROUP
# Columns of whole branches as in a MOS tile, side by side in one ring. A
# column takes as many branches as keep its ring within the reach; a branch
# taller than that stands in a column of its own.
proc beibias::tile::mos_group {name kind device series parallel terminals rail tap} {
    variable column_gap
    variable reach
    lassign $terminals drain_net gate_net source_net
    set finger [beibias::leaf::finger $kind]
    set right [dict get $finger right]
    set pitch [expr {[dict get $finger width] + 1.0}]
    set poly_top [dict get $finger poly_top]

    # arrangement
    set local_left [expr {$series % 2 == 0 ? -2.05 : -1.25}]
    set local_right [expr {$series % 2 == 0 ? $right + 0.31 : $right + 1.25}]
    set column_pitch [expr {$local_right - $local_left + $column_gap}]
    set nets [lsort -unique [lsearch -all -inline -not -exact $terminals $rail]]
    set depth [content_bottom [llength $nets]]
    set per_column 0
    for {set rows $series} {1} {incr rows $series} {
        set box [ring_box $tap 0 $depth 1 [expr {($rows + 1) * $pitch + $poly_top}]]
        if {[dict get $box inside_height] > 2 * $reach} {
            break
        }
        incr per_column
    }
    set columns [expr {$per_column == 0 ? $parallel : ($parallel + $per_column - 1) / $per_column}]
    set branches {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend branches [expr {$parallel / $columns + ($c < $parallel % $columns)}]
    }
    set bars {}
    foreach net [lsort -unique $terminals] {
        if {$net ne $rail && ($columns > 1 || [llength [lsearch -all -exact $terminals $net]] > 1)} {
            lappend bars $net
        }
    }
    set y1 [content_bottom [llength $bars]]
    set x2 [expr {($columns - 1) * $column_pitch + $local_right}]
    set y2 [expr {([lindex $branches 0] * $series + 1) * $pitch + $poly_top}]
    set box [ring_box $tap $local_left $y1 $x2 $y2]
    if {[dict get $box inside_width] > 2 * $reach && [dict get $box inside_height] > 2 * $reach} {
        error [format "%s of %d by %d fingers is too large for its ring: %.2f by %.2f um inside,\
            both above %.0f um" $device $series $parallel [dict get $box inside_width] \
            [dict get $box inside_height] [expr {2 * $reach}]]
    }

    begin $name

    # columns
    set first 0
    set wires {}
    set layout {}
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $column_pitch}]
        set count [lindex $branches $c]
        set names {}
        for {set b 0} {$b < $count} {incr b} {
            for {set k 0} {$k < $series} {incr k} {
                lappend names [beibias::leaf::tag $device [expr {$first + $b + 1}] [expr {$k + 1}] $parallel $series]
            }
        }
        lappend names dummy_[expr {2 * $c + 1}] dummy_[expr {2 * $c + 2}]
        set column [mos_column $kind $series $count $x0 $names]
        lappend layout $column
        incr first $count

        # gate via below the first strap, over the channel
        lassign [dict get $column gate] gate_left gate_right
        set strap_bottom [expr {$pitch + [dict get $column strap_bottom]}]
        set via_low [expr {$pitch + [dict get $finger width] - 0.3}]
        rect m1 $gate_left $via_low $gate_right $strap_bottom
        rect via1 [expr {$gate_left + 0.05}] [expr {$via_low + 0.05}] \
            [expr {$gate_right - 0.05}] [expr {$via_low + 0.25}]

        set bus_low [dict get $column bus_low]
        lappend wires [list $drain_net {*}[dict get $column drain_bus] $bus_low] \
            [list $gate_net $gate_left $gate_right [expr {$via_low + 0.3}]] \
            [list $source_net {*}[dict get $column source_bus] $bus_low]
    }

    # guard ring and dummy ties
    set ring [guard_ring $tap $local_left $y1 $x2 $y2]
    foreach column $layout {
        tie_dummies $column $ring
    }
    set edge [ring_edge $ring $tap]

    # pins
    set ports {}
    foreach net $terminals {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    set pins [pin_wires [lsort -real -index 1 $wires] $rail $bars $ring $edge $ports]
    if {$rail ni $pins} {
        rail_pad $rail 0.5 $ring $edge
        lappend pins $rail
    }
    return $pins
}

# RESISTOR GROUP
# A string of segments side by side, joined alternately at the top and the
# bottom, with a dummy segment at each end whose heads are tied to the ring.
# The string's first segment is the netlist's step 1, at terminal b.
proc beibias::tile::resistor_group {name cell device count terminals rail tap} {
    lassign $terminals a_net b_net
    set unit [beibias::leaf::segment $cell]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set pitch [expr {$width + 1.0}]
    begin $name

    # segments and dummies
    place $cell 0 0 0 dummy_1
    for {set i 1} {$i <= $count} {incr i} {
        place $cell [expr {$i * $pitch}] 0 0 [beibias::leaf::tag $device 1 $i 1 $count]
    }
    set last [expr {($count + 1) * $pitch}]
    place $cell $last 0 0 dummy_2

    # heads
    for {set i 1} {$i < $count} {incr i} {
        set head [expr {$i % 2 == 1 ? "top_head" : "bottom_head"}]
        lassign [dict get $unit $head] low high
        rect m1 [expr {$i * $pitch + 0.07}] $low [expr {($i + 1) * $pitch + $width - 0.07}] $high
    }

    set ring [guard_ring $tap -0.2 -0.63 [expr {$last + $width + 0.2}] [expr {$length + 0.63}]]
    set edge [ring_edge $ring $tap]

    # dummy ties
    lassign [dict get $unit bottom_head] - bottom_high
    lassign [dict get $unit top_head] top_low
    foreach x [list 0 $last] {
        rect m1 [expr {$x + 0.07}] [expr {[dict get $ring bottom] + 0.12}] [expr {$x + $width - 0.07}] $bottom_high
        rect m1 [expr {$x + 0.07}] $top_low [expr {$x + $width - 0.07}] [expr {[dict get $ring top] - 0.12}]
    }

    # ends
    set wires [list [end_wire $b_net $pitch bottom $unit]]
    set a_x [expr {$count * $pitch}]
    lappend wires [end_wire $a_net $a_x [expr {$count % 2 == 1 ? "top" : "bottom"}] $unit]

    set pins [pin_wires [lsort -real -index 1 $wires] $rail {} $ring $edge [list $a_net $b_net]]
    if {$rail ni $pins} {
        rail_pad $rail 0.1 $ring $edge
        lappend pins $rail
    }
    return $pins
}

# Via on a free head and the wire's span. A top head is brought down in the
# gap beside its segment.
proc beibias::tile::end_wire {net x side unit} {
    if {$side eq "bottom"} {
        lassign [dict get $unit bottom_head] low high
        rect via1 [expr {$x + 0.15}] [expr {$low + 0.03}] [expr {$x + 0.35}] [expr {$high - 0.03}]
        return [list $net [expr {$x + 0.1}] [expr {$x + 0.4}] [expr {$high + 0.02}]]
    }
    lassign [dict get $unit top_head] low high
    set gap [expr {$x + [dict get $unit width] + 0.5}]
    rect via1 [expr {$x + 0.15}] [expr {$low + 0.03}] [expr {$x + 0.35}] [expr {$high - 0.03}]
    rect m2 [expr {$x + 0.1}] [expr {$low - 0.02}] [expr {$gap + 0.15}] [expr {$high + 0.02}]
    return [list $net [expr {$gap - 0.15}] [expr {$gap + 0.15}] [expr {$high + 0.02}]]
}

# MIM GROUP
# Units in a near-square grid as in a MIM array. The TopMetal1 plate reaches
# below the grid, where each plate steps down to Metal2 through a stair of
# vias.
proc beibias::tile::cmim_group {name device count terminals} {
    lassign $terminals top_net bottom_net
    set columns [lindex [grid_shape $count] 0]
    set side [dict get [beibias::leaf::unit cmim_unit] width]
    set pitch [expr {$side + 1.2}]
    begin $name

    for {set u 0} {$u < $count} {incr u} {
        set i [expr {$u % $columns}]
        set j [expr {$u / $columns}]
        place cmim_unit [expr {$i * $pitch}] [expr {$j * $pitch}] 0 [beibias::leaf::tag $device [expr {$u + 1}] 1 $count 1]
    }

    # top plate
    set edge -4.4
    set full [expr {$count / $columns}]
    set far_x [expr {($columns - 1) * $pitch + $side}]
    rect m6 0 $edge $far_x [expr {($full - 1) * $pitch + $side}]
    set rest [expr {$count % $columns}]
    if {$rest > 0} {
        rect m6 0 [expr {($full - 1) * $pitch + $side}] \
            [expr {($rest - 1) * $pitch + $side}] [expr {$full * $pitch + $side}]
    }

    # Via4 keeps 0.81 um from the MIM (MIM.i), so both stairs start below
    # the grid's Metal5.
    rect m5 0.4 -2.2 1.6 -0.6
    set bottom_x [via_stair 0.6 -1.9]
    rect m5 3.4 -4.2 5.0 -2.4
    rect via5 3.6 -3.9 4.22 -3.28
    set top_x [via_stair 4.5 -3.7]

    set wires [list [list $bottom_net [expr {$bottom_x - 0.05}] [expr {$bottom_x + 0.25}] -1.65] \
        [list $top_net [expr {$top_x - 0.05}] [expr {$top_x + 0.25}] -3.45]]
    set ring [dict create bottom $edge]
    return [pin_wires $wires "" {} $ring $edge $terminals]
}

# Via4, Via3 and Via2 in steps of 0.7 um along x from Metal5 at (x, y) down
# to Metal2. Returns the x of the last via.
proc beibias::tile::via_stair {x y} {
    foreach {via lower} {via4 m4 via3 m3 via2 m2} {
        rect $via $x $y [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$lower ne "m2"} {
            rect $lower [expr {$x - 0.06}] [expr {$y - 0.06}] [expr {$x + 0.96}] [expr {$y + 0.26}]
            set x [expr {$x + 0.7}]
        }
    }
    return $x
}

# Columns and rows: the squarest exact grid no more than twice as wide as
# tall, or else a square one with a short last row.
proc beibias::tile::grid_shape {count} {
    positive_count units $count
    for {set rows [expr {int(sqrt($count))}]} {$rows >= 1} {incr rows -1} {
        if {$count % $rows == 0 && $count / $rows <= 2 * $rows} {
            return [list [expr {$count / $rows}] $rows]
        }
    }
    set columns [expr {int(ceil(sqrt($count)))}]
    return [list $columns [expr {($count + $columns - 1) / $columns}]]
}
