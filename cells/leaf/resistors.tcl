source beibias/layout/paint.tcl
source beibias/layout/leaf.tcl
namespace import beibias::paint::rect

# RESISTOR SEGMENTS
# The body runs along y from 0 to its length, with a poly head and one row of
# contacts at each end. Magic writes neither EXTBlock nor the nSD of rhigh,
# so beibias/layout/resistor_layers.py adds them to the GDS.
# The kit's deck wants exactly 0.20 um from the SalBlock edge, which Magic
# draws at the end of the body, to the contact cut.
proc draw_segment {body width length} {
    set inner [expr {$width - 0.07}]
    rect $body 0 0 $width $length
    rect poly 0 -0.43 $width 0
    rect poly 0 $length $width [expr {$length + 0.43}]
    rect pc 0.07 -0.36 $inner -0.20
    rect pc 0.07 [expr {$length + 0.20}] $inner [expr {$length + 0.36}]
    rect m1 0.07 -0.41 $inner -0.15
    rect m1 0.07 [expr {$length + 0.15}] $inner [expr {$length + 0.41}]
}

foreach {cell body} {
    rhigh_segment xres
    rppd_segment  pres
} {
    set unit [beibias::leaf::unit $cell]
    beibias::paint::start $cell
    draw_segment $body [dict get $unit width] [dict get $unit length]
    beibias::paint::finish $cell cells/leaf/resistors.tcl
}
