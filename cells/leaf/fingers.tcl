source beibias/layout/paint.tcl
source beibias/layout/leaf.tcl
namespace import beibias::paint::rect

proc draw_finger {kind} {
    set finger [beibias::leaf::finger $kind]
    dict with finger {}
    if {$kind eq "pmos"} {
        set diffusion pdiff
        set contact pdiffc
    } else {
        set diffusion ndiff
        set contact ndiffc
    }

    # diffusion and contacts
    rect $diffusion 0 0 $right $width
    foreach x [list $source $drain] {
        rect $contact $x 0.07 [expr {$x + 0.16}] [expr {$width - 0.07}]
        rect m1 $x 0.02 [expr {$x + 0.16}] [expr {$width - 0.02}]
    }

    # gate and strap
    rect poly $gate_left -0.18 $gate_right $poly_top
    rect pc [expr {$gate_left + 0.16}] $strap_bottom [expr {$gate_right - 0.16}] $strap_top
    rect m1 [expr {$gate_left + 0.11}] $strap_bottom [expr {$gate_right - 0.11}] $strap_top

    if {$kind eq "pmos"} {
        rect nwell -0.31 -0.31 [expr {$right + 0.31}] [expr {$width + 0.31}]
    }
}

# Ties gate, source and drain together on Metal1.
proc draw_dummy_ties {kind} {
    set finger [beibias::leaf::finger $kind]
    dict with finger {}
    rect m1 $source [expr {$width - 0.02}] [expr {$source + 0.16}] $strap_top
    rect m1 $source $strap_bottom [expr {$gate_left + 0.11}] $strap_top
    rect m1 $drain [expr {$width - 0.02}] [expr {$drain + 0.16}] $strap_top
    rect m1 [expr {$gate_right - 0.11}] $strap_bottom [expr {$drain + 0.16}] $strap_top
}

# LEAF CELLS
foreach {cell kind dummy} {
    pmos_finger pmos 0
    pmos_dummy  pmos 1
    nmos_finger nmos 0
    nmos_dummy  nmos 1
} {
    beibias::paint::start $cell
    draw_finger $kind
    if {$dummy} {
        draw_dummy_ties $kind
    }
    beibias::paint::finish $cell cells/leaf/fingers.tcl
}
