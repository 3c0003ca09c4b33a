# MATCHED ARRAYS
# The slot maps and the plan reader run in plain tclsh, the builders inside
# Magic only. Lengths are in microns.

source [file join [file dirname [info script]] tile.tcl]

namespace eval beibias::array {
    namespace import ::beibias::paint::rect
    variable gap 1.0            ;# diffusion to diffusion between the two rows of the output array
    variable bus_offset 1.05    ;# diffusion edge to the middle of the first channel track
    variable track_pitch 0.6
    variable pin_drop 1.0       ;# pins end this far below the guard ring
    variable placed {}          ;# name, x and y of every finger of the cell being built
}

# tiler procs, which its namespace does not export
interp alias {} ::beibias::array::place {} ::beibias::tile::place
interp alias {} ::beibias::array::begin {} ::beibias::tile::begin
interp alias {} ::beibias::array::label {} ::beibias::tile::label
interp alias {} ::beibias::array::guard_ring {} ::beibias::tile::guard_ring
interp alias {} ::beibias::array::snap {} ::beibias::tile::snap
interp alias {} ::beibias::array::bus_stub {} ::beibias::tile::bus_stub

# PLAN
# One line a group, NAME {ports {...} members {...}}, as beibias groups writes it.
proc beibias::array::read_plan {path} {
    if {![file exists $path]} {
        error "plan $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set plan {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2
                || [catch {dict get [lindex $line 1] members} members]
                || [catch {dict get [lindex $line 1] ports}]
                || [catch {dict size $members}]} {
            error "plan $path: cannot read the line '[string range $line 0 60]'"
        }
        dict set plan [lindex $line 0] [lindex $line 1]
    }
    if {[dict size $plan] == 0} {
        error "plan $path holds no group"
    }
    return $plan
}

proc beibias::array::group {plan array} {
    if {![dict exists $plan $array]} {
        error "$array: the plan has no entry for it"
    }
    return [dict get $plan $array]
}

# A member's entry, held to the kind and counts that the array's pattern takes.
# An empty count is not checked.
proc beibias::array::member {array entry device kind series parallel} {
    if {![dict exists $entry members $device]} {
        error "$array: the plan has no member $device"
    }
    set member [dict get $entry members $device]
    foreach key {kind leaf series parallel terminals} {
        if {![dict exists $member $key]} {
            error "$array: member $device has no $key in the plan"
        }
    }
    if {[dict get $member kind] ne $kind || [dict get $member leaf] ne "${kind}_finger"} {
        error "$array: member $device is [dict get $member kind] on [dict get $member leaf],\
            the array takes ${kind}_finger only"
    }
    foreach key {series parallel} {
        set count [dict get $member $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "$array: member $device has a $key count of '$count'"
        }
        set wanted [set $key]
        if {$wanted ne "" && $count != $wanted} {
            error "$array: member $device has $count fingers in $key, the array takes $wanted"
        }
    }
    return $member
}

# OUTPUT ARRAY SLOTS
# Two rows of slots 1 to M, row 0 drawn on the left, with an end dummy at
# slots 0 and M + 1 of both rows. Output K takes the mirrored pair K and
# M + 1 - K in both rows: finger 1 in row 0 and finger 2 in row 1 at slot K,
# finger 3 in row 1 and finger 4 in row 0 at slot M + 1 - K. The diode takes
# the middle slots of both rows. Each finger's face says where its source is:
# 'outer' toward the ring, 'middle' toward the other row.
proc beibias::array::output_slots {array outputs series parallel diode diode_parallel} {
    if {$series != 4 || $parallel != 1} {
        error "$array: the outputs must be single stacks of 4 fingers in series,\
            the plan gives $parallel of $series"
    }
    if {$diode_parallel != 1} {
        error "$array: the diode must be a single stack, the plan gives $diode_parallel in parallel"
    }
    if {![string is integer -strict $outputs] || $outputs < 1} {
        error "$array: the plan names no output port"
    }
    set middle [expr {($diode + 1) / 2}]
    set slots [expr {2 * $outputs + $middle}]
    set fingers {}
    for {set index 1} {$index <= $outputs} {incr index} {
        set far [expr {$slots + 1 - $index}]
        lappend fingers [list output${index}_1 0 $index outer] [list output${index}_2 1 $index middle] \
            [list output${index}_3 1 $far outer] [list output${index}_4 0 $far middle]
    }

    # An odd diode leaves one slot of the middle block to a dummy, at the
    # middle slot of row 1, so that the diode's centroid stays on the
    # centre line between the slot ends and only moves toward row 0.
    set first [expr {$outputs + 1}]
    set last [expr {$outputs + $middle}]
    set filler {}
    if {2 * $middle > $diode} {
        set filler [list 1 [expr {$first + ($middle - 1) / 2}]]
    }
    set positions {}
    for {set slot $first} {$slot <= $last} {incr slot} {
        foreach row {0 1} {
            if {[list $row $slot] ne $filler} {
                lappend positions [list $row $slot]
            }
        }
    }
    set step 0
    foreach position [diode_path $array $positions] {
        lappend fingers [list line_diode_[incr step] {*}$position]
    }

    set dummies {}
    foreach row {0 1} {
        lappend dummies [list $row 0]
    }
    if {$filler ne ""} {
        lappend dummies $filler
    }
    foreach row {0 1} {
        lappend dummies [list $row [expr {$slots + 1}]]
    }
    set named {}
    set index 0
    foreach dummy $dummies {
        lappend named [list dummy_[incr index] {*}$dummy]
    }
    return [dict create slots $slots fingers $fingers dummies $named]
}

# DIODE PATH
# The diode is one series stack over the given slots. A step crosses to the
# other row at the same slot, between faces toward the middle, or goes to the
# next slot of the same row on the face where the last drain is. The first
# source is on an outer face, next to the ring (vdd).
proc beibias::array::diode_path {array positions} {
    foreach start [lsort -integer -index 1 [lsort -integer -index 0 $positions]] {
        set path [walk [list [list {*}$start outer]] [lsearch -all -inline -not -exact $positions $start]]
        if {$path ne ""} {
            return $path
        }
    }
    error "$array: no series path joins the diode's [llength $positions] slots"
}

proc beibias::array::walk {path left} {
    if {[llength $left] == 0} {
        return $path
    }
    lassign [lindex $path end] row slot face
    set drain [expr {$face eq "outer" ? "middle" : "outer"}]
    set next {}
    if {$drain eq "middle"} {
        lappend next [list [expr {1 - $row}] $slot middle]
    }
    lappend next [list $row [expr {$slot + 1}] $drain] [list $row [expr {$slot - 1}] $drain]
    foreach step $next {
        set index [lsearch -exact $left [lrange $step 0 1]]
        if {$index < 0} {
            continue
        }
        set found [walk [concat $path [list $step]] [lreplace $left $index $index]]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}

# MIRROR ORDER
# Copy and diode interdigitated ABBA, a group of four for each two fingers of each.
proc beibias::array::mirror_order {array diode copy} {
    if {$diode != $copy || $diode % 2 != 0} {
        error "$array: an ABBA mirror takes equal and even finger counts, the plan gives $diode and $copy"
    }
    set order {}
    for {set group 0} {$group < $diode / 2} {incr group} {
        lappend order copy diode diode copy
    }
    return $order
}

# CORE BLOCK
# The side of the square block of M1 and M2, M1 in its centre.
proc beibias::array::block_side {array wide} {
    set side [expr {int(round(sqrt($wide + 1)))}]
    if {$side < 3 || $side % 2 == 0 || $side * $side != $wide + 1} {
        error "$array: M2 of $wide fingers does not fill a square block of odd side around M1"
    }
    return $side
}

# FINGER HELPERS
# A finger's diffusion runs from x to x + right with its bottom at y. A
# flipped finger is mirrored left to right, so its source is on the right.
proc beibias::array::finger {cell name x y flipped} {
    variable placed
    set unit [beibias::leaf::finger [lindex [split $cell _] 0]]
    set right [dict get $unit right]
    if {$flipped} {
        set use [place $cell [expr {$x + $right}] $y h]
    } else {
        set use [place $cell $x $y]
    }
    select cell $use
    identify $name
    lappend placed [list $name [snap [expr {$x + $right / 2.0}]] [snap [expr {$y + [dict get $unit width] / 2.0}]]]
    return $name
}

# A finger of the output array is flipped when its source is on its right.
proc beibias::array::flipped {row face} {
    return [expr {$row == 0 ? $face eq "middle" : $face eq "outer"}]
}

# Left edge of the contact column on the left or right face.
proc beibias::array::column {unit x side} {
    if {$side eq "left"} {
        return [expr {$x + [dict get $unit source]}]
    }
    return [expr {$x + [dict get $unit drain]}]
}

# Metal1 pad on the gate strap with a via up to a Metal2 spine at spine_x.
proc beibias::array::gate_via {unit spine_x y} {
    set low [expr {$y + [dict get $unit strap_bottom]}]
    rect m1 [expr {$spine_x - 0.15}] $low [expr {$spine_x + 0.15}] [expr {$low + 0.46}]
    rect via1 [expr {$spine_x - 0.13}] [expr {$low + 0.1}] [expr {$spine_x + 0.13}] [expr {$low + 0.36}]
}

# Drain of a diode-connected finger joined to its own gate strap.
proc beibias::array::tie_drain {unit x y flipped} {
    set width [dict get $unit width]
    set right [dict get $unit right]
    set strap_bottom [expr {$y + [dict get $unit strap_bottom]}]
    set strap_top [expr {$y + [dict get $unit strap_top]}]
    set gate_end [expr {[dict get $unit gate_right] - 0.11}]
    if {$flipped} {
        set contact [column $unit $x left]
        rect m1 $contact $strap_bottom [expr {$x + $right - $gate_end}] $strap_top
    } else {
        set contact [column $unit $x right]
        rect m1 [expr {$x + $gate_end}] $strap_bottom [expr {$contact + 0.16}] $strap_top
    }
    rect m1 $contact [expr {$y + $width - 0.02}] [expr {$contact + 0.16}] $strap_top
}

# Two contact columns of one face joined, from slot y_low to slot y_high.
proc beibias::array::face_join {unit contact y_low y_high} {
    rect m1 $contact [expr {$y_low + 0.02}] [expr {$contact + 0.16}] [expr {$y_high + [dict get $unit width] - 0.02}]
}

# A Metal1 run at mid height of the slot, from one x to another.
proc beibias::array::run {unit y x1 x2} {
    set middle [expr {$y + [dict get $unit width] / 2.0}]
    rect m1 [expr {min($x1, $x2)}] [expr {$middle - 0.15}] [expr {max($x1, $x2)}] [expr {$middle + 0.15}]
}

proc beibias::array::via2 {x y} {
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal3 bar at height y joining Metal2 lines at the given x.
proc beibias::array::bar {y xs} {
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    foreach x $xs {
        via2 $x $y
    }
}

# Vertical Metal2 line, 0.3 wide.
proc beibias::array::line {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc beibias::array::pin {name x y} {
    label $name m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# Metal2 pin on the ring's bottom rail, through a via.
proc beibias::array::rail_pin {name ring x y} {
    lassign [dict get $ring rail] low high
    rect via1 [expr {$x - 0.1}] [expr {$low + 0.03}] [expr {$x + 0.1}] [expr {$high - 0.03}]
    line $x $y [expr {$high + 0.07}]
    pin $name $x $y
}

# Metal1 from a contact column to the inner edge of the ring's side.
proc beibias::array::ring_stub {unit ring y contact side} {
    if {$side eq "left"} {
        run $unit $y [expr {[dict get $ring left] + 0.2}] [expr {$contact + 0.16}]
    } else {
        run $unit $y $contact [expr {[dict get $ring right] - 0.2}]
    }
}

# An end dummy's source column tied down or up to the ring.
proc beibias::array::dummy_tie {unit ring x y end} {
    set contact [column $unit $x left]
    if {$end eq "bottom"} {
        rect m1 $contact [expr {[dict get $ring bottom] + 0.12}] [expr {$contact + 0.16}] [expr {$y + 0.02}]
    } else {
        rect m1 $contact [expr {$y + [dict get $unit strap_top] - 0.01}] \
            [expr {$contact + 0.16}] [expr {[dict get $ring top] - 0.12}]
    }
}

proc beibias::array::pin_level {ring} {
    variable pin_drop
    return [snap [expr {[dict get $ring bottom] - $pin_drop}]]
}

# OUTPUT ARRAY
# Row 0 has its outer face on the left, row 1 on the right. Output K runs
# from vdd on the left ring through finger 1, across the middle to finger 2,
# up its own track on the right to finger 3, across to finger 4 and out on
# its own track on the left, down to its pin.
proc beibias::array::output_array {array entry} {
    variable gap
    variable bus_offset
    variable track_pitch
    variable placed {}
    set ports [dict get $entry ports]
    set outputs [llength [lsearch -all -regexp $ports {^out[0-9]+$}]]
    set output [member $array $entry output pmos {} {}]
    set diode [member $array $entry line_diode pmos {} {}]
    set map [output_slots $array $outputs [dict get $output series] [dict get $output parallel] \
        [dict get $diode series] [dict get $diode parallel]]
    lassign [dict get $output terminals] - gate rail
    lassign [dict get $diode terminals] diode_drain diode_gate diode_source
    if {$diode_drain ne $diode_gate || $diode_source ne $rail} {
        error "$array: the diode must join drain and gate and share the outputs' source $rail"
    }
    set slots [dict get $map slots]

    set unit [beibias::leaf::finger pmos]
    set width [dict get $unit width]
    set right [dict get $unit right]
    set pitch [expr {$width + 1.0}]
    set xs [list 0.0 [expr {$right + $gap}]]
    set spine_gate [list 3.0 [expr {[lindex $xs 1] + $right - 3.0}]]
    set spine_diode [list [expr {$right - 3.0}] [expr {[lindex $xs 1] + 3.0}]]

    begin $array

    # fingers and dummies
    set faces {}
    foreach item [dict get $map fingers] {
        lassign $item name row slot face
        finger pmos_finger $name [lindex $xs $row] [expr {$slot * $pitch}] [flipped $row $face]
        dict set faces $name [list $row $slot $face]
    }
    foreach item [dict get $map dummies] {
        lassign $item name row slot
        finger pmos_dummy $name [lindex $xs $row] [expr {$slot * $pitch}] 0
    }

    # contact column of a row's face
    set outer_side {left right}
    set middle_side {right left}
    set face_x {}
    foreach row {0 1} {
        dict set face_x $row outer [column $unit [lindex $xs $row] [lindex $outer_side $row]]
        dict set face_x $row middle [column $unit [lindex $xs $row] [lindex $middle_side $row]]
    }

    # ring around the tracks of both sides
    set left_track [expr {-$bus_offset}]
    set right_track [expr {[lindex $xs 1] + $right + $bus_offset}]
    set reach [expr {$bus_offset + ($outputs - 1) * $track_pitch + 0.2}]
    set ring [guard_ring ntap [expr {-$reach}] -0.4 [expr {[lindex $xs 1] + $right + $reach}] \
        [expr {($slots + 1) * $pitch + $width + 0.4}]]
    set level [pin_level $ring]

    # outputs
    for {set index 1} {$index <= $outputs} {incr index} {
        set near [expr {$index * $pitch}]
        set far [expr {($slots + 1 - $index) * $pitch}]
        set out_x [expr {$left_track - ($index - 1) * $track_pitch}]
        set inner_x [expr {$right_track + ($index - 1) * $track_pitch}]
        ring_stub $unit $ring $near [dict get $face_x 0 outer] left
        foreach y [list $near $far] {
            run $unit $y [dict get $face_x 0 middle] [expr {[dict get $face_x 1 middle] + 0.16}]
        }
        foreach y [list $near $far] {
            bus_stub [list [expr {$inner_x - 0.15}] [expr {$inner_x + 0.15}]] $y $width [dict get $face_x 1 outer] right
        }
        line $inner_x [expr {$near + $width / 2.0 - 0.2}] [expr {$far + $width / 2.0 + 0.2}]
        bus_stub [list [expr {$out_x - 0.15}] [expr {$out_x + 0.15}]] $far $width [dict get $face_x 0 outer] left
        line $out_x $level [expr {$far + $width / 2.0 + 0.2}]
        pin out$index $out_x $level
    }

    # diode, from vdd at its first finger to the gate at its last
    set previous ""
    for {set step 1} {$step <= [dict get $diode series]} {incr step} {
        lassign [dict get $faces line_diode_$step] row slot face
        set y [expr {$slot * $pitch}]
        if {$previous eq ""} {
            ring_stub $unit $ring $y [dict get $face_x $row outer] [lindex $outer_side $row]
        } else {
            lassign $previous last_row last_slot
            if {$last_row != $row} {
                run $unit $y [dict get $face_x 0 middle] [expr {[dict get $face_x 1 middle] + 0.16}]
            } else {
                face_join $unit [dict get $face_x $row $face] [expr {min($slot, $last_slot) * $pitch}] \
                    [expr {max($slot, $last_slot) * $pitch}]
            }
        }
        set previous [list $row $slot $face]
    }
    lassign $previous row slot face
    tie_drain $unit [lindex $xs $row] [expr {$slot * $pitch}] [flipped $row $face]

    # dummies to vdd
    foreach item [dict get $map dummies] {
        lassign $item name row slot
        set x [lindex $xs $row]
        set y [expr {$slot * $pitch}]
        if {$slot == 0} {
            dummy_tie $unit $ring $x $y bottom
        } elseif {$slot == $slots + 1} {
            dummy_tie $unit $ring $x $y top
        } else {
            ring_stub $unit $ring $y [dict get $face_x $row outer] [lindex $outer_side $row]
        }
    }

    # gate spines, joined on Metal3 over the bottom dummies
    foreach {spines bar_y prefix} [list $spine_gate 0.25 output $spine_diode 0.95 line_diode] {
        foreach row {0 1} {
            set x [lindex $spines $row]
            set top $bar_y
            dict for {name place} $faces {
                lassign $place finger_row slot
                if {$finger_row == $row && [string match ${prefix}* $name]} {
                    gate_via $unit $x [expr {$slot * $pitch}]
                    set top [expr {max($top, $slot * $pitch + [dict get $unit strap_bottom] + 0.46)}]
                }
            }
            line $x [expr {$row == 0 ? $level : $bar_y - 0.2}] $top
        }
        bar $bar_y $spines
    }

    # pins
    rail_pin $rail $ring 1.5 $level
    pin $gate [lindex $spine_gate 0] $level
    pin $diode_gate [lindex $spine_diode 0] $level
    return $array
}

# CORE NMOS ARRAY
# M1 and M2 in a square block, M1 in its centre, the cascode in a row of its
# own on the right. Block columns alternate, so each channel between them
# carries either drains (x2) or sources (s2). The ring is the rail and the bulk.
proc beibias::array::core_nmos {array entry} {
    variable bus_offset
    variable track_pitch
    variable placed {}
    set diode [member $array $entry core_nmos_diode nmos 1 1]
    set wide [member $array $entry core_nmos_wide nmos 1 {}]
    set cascode [member $array $entry core_cascode nmos 1 {}]
    set side [block_side $array [dict get $wide parallel]]
    if {$side % 4 != 3} {
        error "$array: a block of side $side puts M1 in a column whose source faces a drain channel"
    }
    set count [dict get $cascode parallel]
    lassign [dict get $diode terminals] diode_drain diode_gate rail
    lassign [dict get $wide terminals] wide_drain gate wide_source
    lassign [dict get $cascode terminals] cascode_drain cascode_gate cascode_source
    if {$diode_drain ne $diode_gate || $gate ne $diode_gate || $cascode_source ne $wide_drain} {
        error "$array: M1 must be diode-connected on M2's gate and the cascode must sit on M2's drain"
    }

    set unit [beibias::leaf::finger nmos]
    set width [dict get $unit width]
    set right [dict get $unit right]
    set pitch [expr {$width + 1.0}]
    set channel [expr {2 * $bus_offset}]
    set centre [expr {($side - 1) / 2}]

    # columns, with room for the rail line right of the centre column
    set xs {}
    set x 0.0
    for {set column 0} {$column <= $side} {incr column} {
        lappend xs $x
        set x [expr {$x + $right + $channel + ($column == $centre ? $track_pitch : 0)}]
    }
    set rows [expr {max($side, $count) + 2}]
    set block_y [snap [expr {($rows - $side - 2) * $pitch / 2.0}]]
    set cascode_y [snap [expr {($rows - $count - 2) * $pitch / 2.0}]]

    begin $array

    # block and cascode row
    set block_top [expr {$side + 1}]
    set number 0
    for {set column 0} {$column < $side} {incr column} {
        set x [lindex $xs $column]
        set flipped [expr {$column % 2}]
        finger nmos_dummy dummy_[expr {$column + 1}] $x $block_y 0
        for {set row 1} {$row <= $side} {incr row} {
            set y [expr {$block_y + $row * $pitch}]
            if {$column == $centre && $row == $centre + 1} {
                finger nmos_finger core_nmos_diode $x $y $flipped
                tie_drain $unit $x $y $flipped
            } else {
                finger nmos_finger core_nmos_wide_[incr number] $x $y $flipped
            }
        }
        finger nmos_dummy dummy_[expr {$side + $column + 1}] $x [expr {$block_y + $block_top * $pitch}] 0
    }
    set x [lindex $xs $side]
    finger nmos_dummy dummy_[expr {2 * $side + 1}] $x $cascode_y 0
    for {set row 1} {$row <= $count} {incr row} {
        finger nmos_finger core_cascode_$row $x [expr {$cascode_y + $row * $pitch}] 0
    }
    finger nmos_dummy dummy_[expr {2 * $side + 2}] $x [expr {$cascode_y + ($count + 1) * $pitch}] 0

    # channel tracks
    set outer_left [expr {-$bus_offset}]
    set outer_right [expr {[lindex $xs $side] + $right + $bus_offset}]
    set source_tracks [list $outer_left]
    set drain_tracks {}
    for {set column 0} {$column < $side} {incr column} {
        set track [expr {[lindex $xs $column] + $right + $bus_offset}]
        if {$column % 2 == 0} {
            lappend drain_tracks $track
        } else {
            lappend source_tracks [expr {$track + ($column == $centre ? $track_pitch : 0)}]
        }
    }
    set rail_track [expr {[lindex $xs $centre] + $right + $bus_offset}]

    set ring [guard_ring ptap [expr {$outer_left - 0.2}] -0.4 [expr {$outer_right + 0.2}] \
        [expr {($rows - 1) * $pitch + $width + 0.4}]]
    set level [pin_level $ring]

    # block stubs to the channel tracks
    for {set column 0} {$column < $side} {incr column} {
        set x [lindex $xs $column]
        set flipped [expr {$column % 2}]
        set source_side [expr {$flipped ? "right" : "left"}]
        set drain_side [expr {$flipped ? "left" : "right"}]
        set source_track [lindex $source_tracks [expr {($column + 1) / 2}]]
        set drain_track [lindex $drain_tracks [expr {$column / 2}]]
        for {set row 1} {$row <= $side} {incr row} {
            set y [expr {$block_y + $row * $pitch}]
            set source_x [column $unit $x $source_side]
            if {$column == $centre && $row == $centre + 1} {
                bus_stub [list [expr {$rail_track - 0.15}] [expr {$rail_track + 0.15}]] $y $width $source_x right
                continue
            }
            bus_stub [list [expr {$source_track - 0.15}] [expr {$source_track + 0.15}]] $y $width $source_x $source_side
            bus_stub [list [expr {$drain_track - 0.15}] [expr {$drain_track + 0.15}]] $y $width \
                [column $unit $x $drain_side] $drain_side
        }
    }

    # cascode stubs
    set x [lindex $xs $side]
    for {set row 1} {$row <= $count} {incr row} {
        set y [expr {$cascode_y + $row * $pitch}]
        bus_stub [list [expr {[lindex $drain_tracks end] - 0.15}] [expr {[lindex $drain_tracks end] + 0.15}]] \
            $y $width [column $unit $x left] left
        bus_stub [list [expr {$outer_right - 0.15}] [expr {$outer_right + 0.15}]] $y $width [column $unit $x right] right
    }

    # gate spines on Metal1, each with a via to a Metal2 line down the column
    set strap_bottom [dict get $unit strap_bottom]
    set strap_top [dict get $unit strap_top]
    set gate_lines {}
    for {set column 0} {$column <= $side} {incr column} {
        set middle [snap [expr {[lindex $xs $column] + $right / 2.0}]]
        if {$column < $side} {
            set first [expr {$block_y + $pitch}]
            set last [expr {$block_y + $side * $pitch}]
        } else {
            set first [expr {$cascode_y + $pitch}]
            set last [expr {$cascode_y + $count * $pitch}]
        }
        set via_y [expr {$first + $strap_top + 0.13}]
        rect m1 [expr {$middle - 0.15}] [expr {$first + $strap_bottom}] [expr {$middle + 0.15}] \
            [expr {max($last + $strap_top, $via_y + 0.2)}]
        rect via1 [expr {$middle - 0.13}] [expr {$via_y - 0.13}] [expr {$middle + 0.13}] [expr {$via_y + 0.13}]
        lappend gate_lines $middle [expr {$via_y + 0.2}]
    }

    # dummies to the rail
    for {set column 0} {$column < $side} {incr column} {
        set x [lindex $xs $column]
        dummy_tie $unit $ring $x $block_y bottom
        dummy_tie $unit $ring $x [expr {$block_y + $block_top * $pitch}] top
    }
    set x [lindex $xs $side]
    dummy_tie $unit $ring $x $cascode_y bottom
    dummy_tie $unit $ring $x [expr {$cascode_y + ($count + 1) * $pitch}] top

    # track bodies, joined on Metal3 below the block
    set block_high [expr {$block_y + $side * $pitch + $width / 2.0 + 0.2}]
    set cascode_high [expr {$cascode_y + $count * $pitch + $width / 2.0 + 0.2}]
    set bars [list [expr {$block_y - 0.6}] [expr {$block_y - 1.2}] [expr {$block_y - 1.8}]]
    if {[lindex $bars end] < $level + 0.6} {
        error "$array: no room below the block for the joins"
    }
    foreach track $source_tracks {
        line $track [expr {$track == $outer_left ? $level : [lindex $bars 0] - 0.2}] $block_high
    }
    bar [lindex $bars 0] $source_tracks
    foreach track $drain_tracks {
        set low [expr {[lindex $bars 1] - 0.2}]
        set high $block_high
        if {$track == [lindex $drain_tracks end]} {
            set low $level
            set high [expr {max($block_high, $cascode_high)}]
        }
        line $track $low $high
    }
    if {[llength $drain_tracks] > 1} {
        bar [lindex $bars 1] $drain_tracks
    }
    set block_gates {}
    foreach {middle top} [lrange $gate_lines 0 end-2] {
        lappend block_gates $middle
        line $middle [expr {$middle == [lindex $gate_lines [expr {2 * $centre}]] ? $level : [lindex $bars 2] - 0.2}] $top
    }
    bar [lindex $bars 2] $block_gates
    lassign [lrange $gate_lines end-1 end] middle top
    line $middle $level $top
    line $outer_right $level $cascode_high
    line $rail_track $level [expr {$block_y + ($centre + 1) * $pitch + $width / 2.0 + 0.2}]
    lassign [dict get $ring rail] low high
    rect via1 [expr {$rail_track - 0.1}] [expr {$low + 0.03}] [expr {$rail_track + 0.1}] [expr {$high - 0.03}]

    # pins
    pin $gate [lindex $gate_lines [expr {2 * $centre}]] $level
    pin $rail $rail_track $level
    pin $wide_drain [lindex $drain_tracks end] $level
    pin $wide_source $outer_left $level
    pin $cascode_drain $outer_right $level
    pin $cascode_gate [lindex $gate_lines end-1] $level
    return $array
}

# PMOS MIRROR
# Copy and diode fingers in one column, ABBA, a dummy at each end. Sources go
# left to the ring, copy drains to a Metal2 track on the right, diode drains
# to their own gate strap, which the gate spine joins.
proc beibias::array::mirror {array entry} {
    variable bus_offset
    variable placed {}
    set members [dict keys [dict get $entry members]]
    set diode_name [lsearch -inline -glob $members *_diode]
    set copy_name [lsearch -inline -glob $members *_copy]
    if {[llength $members] != 2 || $diode_name eq "" || $copy_name eq ""} {
        error "$array: a mirror takes one diode and one copy, the plan gives [join $members {, }]"
    }
    set diode [member $array $entry $diode_name pmos 1 {}]
    set copy [member $array $entry $copy_name pmos 1 {}]
    set order [mirror_order $array [dict get $diode parallel] [dict get $copy parallel]]
    lassign [dict get $diode terminals] diode_drain gate rail
    lassign [dict get $copy terminals] copy_drain copy_gate copy_source
    if {$diode_drain ne $gate || $copy_gate ne $gate || $copy_source ne $rail} {
        error "$array: the copy must share the diode's gate and source"
    }

    set unit [beibias::leaf::finger pmos]
    set width [dict get $unit width]
    set right [dict get $unit right]
    set pitch [expr {$width + 1.0}]
    set count [llength $order]

    begin $array
    finger pmos_dummy dummy_1 0 0 0
    set numbers {diode 0 copy 0}
    set row 0
    foreach member $order {
        set y [expr {[incr row] * $pitch}]
        set name [expr {$member eq "diode" ? $diode_name : $copy_name}]
        dict incr numbers $member
        finger pmos_finger ${name}_[dict get $numbers $member] 0 $y 0
        if {$member eq "diode"} {
            tie_drain $unit 0 $y 0
        }
    }
    set top [expr {($count + 1) * $pitch}]
    finger pmos_dummy dummy_2 0 $top 0

    set track [expr {$right + $bus_offset}]
    set ring [guard_ring ntap -0.6 -0.4 [expr {$track + 0.35}] [expr {$top + $width + 0.4}]]
    set level [pin_level $ring]

    set row 0
    foreach member $order {
        set y [expr {[incr row] * $pitch}]
        ring_stub $unit $ring $y [column $unit 0 left] left
        if {$member eq "copy"} {
            bus_stub [list [expr {$track - 0.15}] [expr {$track + 0.15}]] $y $width [column $unit 0 right] right
        }
    }
    dummy_tie $unit $ring 0 0 bottom
    dummy_tie $unit $ring 0 $top top
    set copy_top [expr {([lindex [lsearch -all $order copy] end] + 1) * $pitch}]
    line $track $level [expr {$copy_top + $width / 2.0 + 0.2}]

    # gate spine
    set middle [snap [expr {$right / 2.0}]]
    set strap_bottom [dict get $unit strap_bottom]
    set strap_top [dict get $unit strap_top]
    rect m1 [expr {$middle - 0.15}] [expr {$pitch + $strap_bottom}] [expr {$middle + 0.15}] [expr {$count * $pitch + $strap_top}]
    set via_y [expr {$pitch + $strap_top + 0.13}]
    rect via1 [expr {$middle - 0.13}] [expr {$via_y - 0.13}] [expr {$middle + 0.13}] [expr {$via_y + 0.13}]
    line $middle $level [expr {$via_y + 0.2}]

    pin $gate $middle $level
    rail_pin $rail $ring 2.0 $level
    pin $copy_drain $track $level
    return $array
}

# OUTPUT FILES
# Writes the array as GDS and .mag, and its finger centres beside them.
proc beibias::array::write {array folder} {
    variable placed
    beibias::tile::write $array $folder
    set channel [open [file join $folder $array.placement] w]
    puts $channel "# $array: generated by beibias array-cells, the centre of each instance in um"
    foreach item $placed {
        puts $channel [format "%s %.3f %.3f" {*}$item]
    }
    close $channel
    return $array
}
