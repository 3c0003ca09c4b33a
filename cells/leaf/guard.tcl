source beibias/layout/paint.tcl
source beibias/layout/leaf.tcl
namespace import beibias::paint::rect

# GUARD-RING SEGMENTS
# A straight piece along x. Pieces abut end to end,
# and the contact area stops 0.25 um short of each end so that cuts of
# neighbouring pieces keep their spacing. The N-well overlaps the next piece.
foreach {cell tap contact} {
    ntap_segment ntap ntapc
    ptap_segment ptap ptapc
} {
    set unit [beibias::leaf::unit $cell]
    set length [dict get $unit length]
    set width [dict get $unit width]
    beibias::paint::start $cell
    rect $tap 0 0 $length $width
    rect $contact 0.25 0.17 [expr {$length - 0.25}] [expr {$width - 0.17}]
    rect m1 0 0.12 $length [expr {$width - 0.12}]
    if {$tap eq "ntap"} {
        rect nwell -0.24 -0.24 [expr {$length + 0.24}] [expr {$width + 0.24}]
    }
    beibias::paint::finish $cell cells/leaf/guard.tcl
}
