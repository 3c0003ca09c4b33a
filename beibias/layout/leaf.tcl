# LEAF-CELL UNITS
# The paint scripts and the tiler both read these, in microns.
namespace eval beibias::leaf {
    variable units {
        pmos_finger   {kind pmos width 1.0 length 10.0}
        nmos_finger   {kind nmos width 2.0 length 5.0}
        rhigh_segment {kind rhigh width 0.5 length 20.0}
        rppd_segment  {kind rppd width 0.5 length 100.0}
        cmim_unit     {kind cmim width 10.0 length 10.0}
        ntap_segment  {kind ntap width 0.5 length 2.0}
        ptap_segment  {kind ptap width 0.5 length 2.0}
    }
}

proc beibias::leaf::unit {cell} {
    variable units
    if {![dict exists $units $cell]} {
        error "unknown leaf cell $cell (known: [dict keys $units])"
    }
    return [dict get $units $cell]
}

# Finger: diffusion from (0, 0) to (right, width), source contact column at
# x 0.07 to 0.23, drain column at drain to drain + 0.16, gate strap on Metal1
# from strap_bottom to strap_top above the channel.
proc beibias::leaf::finger {kind} {
    set unit [unit ${kind}_finger]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set gate_left 0.34
    set gate_right [expr {$gate_left + $length}]
    set drain [expr {$gate_right + 0.11}]
    dict set unit gate_left $gate_left
    dict set unit gate_right $gate_right
    dict set unit source 0.07
    dict set unit drain $drain
    dict set unit right [expr {$drain + 0.23}]
    dict set unit strap_bottom [expr {$width + 0.16}]
    dict set unit strap_top [expr {$width + 0.32}]
    dict set unit poly_top [expr {$width + 0.40}]
    return $unit
}

# Resistor segment: body from (0, 0) to (width, length), Metal1 heads of the
# contact rows from head_low to head_high below and above the body.
proc beibias::leaf::segment {cell} {
    set unit [unit $cell]
    set length [dict get $unit length]
    dict set unit bottom_head {-0.41 -0.15}
    dict set unit top_head [list [expr {$length + 0.15}] [expr {$length + 0.41}]]
    return $unit
}

# Instance name of one finger, segment or unit, without the x of the netlist.
proc beibias::leaf::tag {name branch step parallel series} {
    set tag $name
    if {$parallel > 1} {
        append tag _$branch
    }
    if {$series > 1} {
        append tag _$step
    }
    return $tag
}
