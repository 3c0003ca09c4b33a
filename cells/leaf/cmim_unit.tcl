source beibias/layout/paint.tcl
source beibias/layout/leaf.tcl
namespace import beibias::paint::rect

# MIM UNIT
# The bottom plate is Metal5 and the top plate TopMetal1.
set unit [beibias::leaf::unit cmim_unit]
set side [dict get $unit width]
beibias::paint::start cmim_unit
rect m5 -0.6 -0.6 [expr {$side + 0.6}] [expr {$side + 0.6}]
rect mimcap 0 0 $side $side
rect mimcc 0.8 0.8 [expr {$side - 0.8}] [expr {$side - 0.8}]
rect m6 0 0 $side $side
beibias::paint::finish cmim_unit cells/leaf/cmim_unit.tcl
