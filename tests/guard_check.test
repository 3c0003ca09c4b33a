source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch guard_check]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Writes a planted layout from its generator in tests/cases/guard_check.
proc planted {case} {
    set gds [file join $::folder $case.gds]
    exec $::python [file join tests cases guard_check $case.py] $gds
    return $gds
}

# Verdict lines of one run: "PATH CELL: verdict, reason" and the lines below.
proc guard {paths {skip 0}} {
    set result [beibias::guard::check $paths $skip]
    return [list [dict get $result passed] [join [dict get $result lines] \n]]
}

# PLANTED RINGS
test good-rings {a closed ntap ring around a PMOS and a closed ptap ring around an NMOS pass} -body {
    lassign [guard [planted good_rings]] passed text
    list $passed [regexp -all -line {good_(pmos|nmos): pass} $text]
} -result {1 2}

test missing-segment {a ring with one segment left out fails as open} -body {
    guard [planted missing_segment]
} -match glob -result {0 {*missing_segment: fail*PMOS at (1.500, 0.500) um: no closed ntap ring holds it:\
    the ring around it is open (1 piece, narrowest opening 2.000 um)*}}

test gap {a gap of one grid step between two pieces fails} -body {
    guard [planted gap]
} -match glob -result {0 {*gap: fail*NMOS at (1.500, 0.500) um: no closed ptap ring holds it:\
    the ring around it is open (1 piece, narrowest opening 0.005 um)*}}

test corner-touch {pieces that meet only at their corners do not close a ring} -body {
    guard [planted corner_touch]
} -match glob -result {0 {*corner_touch: fail*open (4 pieces, narrowest opening 0.000 um)*}}

test wrong-kind {a ptap ring around a PMOS and an ntap ring around an NMOS both fail} -body {
    lassign [guard [planted wrong_kind]] passed text
    list $passed [regexp -line {pmos_in_ptap: fail} $text] [regexp -line {nmos_in_ntap: fail} $text] \
        [regexp {PMOS at [^\n]*inside a closed ptap ring, the wrong tap kind, and no closed ntap ring holds it} $text] \
        [regexp {NMOS at [^\n]*inside a closed ntap ring, the wrong tap kind, and no closed ptap ring holds it} $text]
} -result {0 1 1 1 1}

test outside {a device beside its closed ring fails and the one inside does not} -body {
    lassign [guard [planted outside]] passed text
    list $passed [regexp -all -line {^    PMOS at} $text] \
        [regexp {PMOS at \(9.500, 0.500\) um: outside the closed ntap ring centred at \(2.000, 0.500\) um} $text]
} -result {0 1 1}

test one-bad-of-two {a failing file among passing ones fails the run and names only itself} -body {
    lassign [guard [list [planted good_rings] [planted gap]]] passed text
    list $passed [regexp -all -line {: fail,} $text] [regexp -all -line {: pass,} $text]
} -result {0 1 2}

# BAD INPUTS
test missing-file {a GDS that is not there fails} -body {
    guard [list [file join $folder nothere.gds]]
} -match glob -result {0 {*nothere.gds: fail, no such file*}}

test truncated-file {a GDS cut in half fails} -body {
    guard [list [planted truncated]]
} -match glob -result {0 {*truncated.gds: fail, not readable as GDS: Unexpected end-of-file*}}

test empty-file {an empty file fails} -body {
    set empty [file join $folder empty.gds]
    close [open $empty w]
    guard [list $empty]
} -match glob -result {0 {*empty.gds: fail, not readable as GDS*}}

test no-devices {a cell without a MOS device fails unless it may be left out} -body {
    set rings [file join $folder rings_only.gds]
    exec $python -c {
import sys
sys.path.insert(0, "tests/cases/guard_check")
from parts import Planted
planted = Planted()
cell = planted.cell("rings_only")
planted.ring(cell, "ntap", planted.standard())
planted.write()
} $rings
    lassign [guard [list $rings]] alone
    lassign [guard [list $rings [planted good_rings]] 1] skipped text
    lassign [guard [list $rings] 1] nothing_left
    list $alone $skipped [regexp {rings_only: left out, no MOS device} $text] $nothing_left
} -result {0 1 1 0}

test no-arguments {a run without a GDS is refused} -body {
    beibias::guard::check {}
} -returnCodes error -result {guard check: no GDS given}

test command-exit {beibias guard-check exits non-zero on a failing cell and zero on passing ones} -body {
    set failing [catch {exec tclsh beibias/beibias guard-check [planted gap]} output]
    set passing [catch {exec tclsh beibias/beibias guard-check [planted good_rings]}]
    list $failing $passing [string match "*beibias: guard check failed*" $output]
} -result {1 0 1}

# LAYERS OF THE KIT
test kit-layers {the check's layer numbers are the kit's Activ, GatPoly, pSD and NWell} -body {
    set lyp [file join [beibias::kit::root] libs.tech klayout tech sg13g2.lyp]
    set kit [dict create]
    foreach {- name source} [regexp -all -inline {<name>([^<]*)</name>\s*<source>([^<@]*)} [beibias::read_file $lyp]] {
        dict set kit $name [string trim $source]
    }
    set script [beibias::read_file rules/guard_check.py]
    lmap {constant name} {ACTIV Activ.drawing GATPOLY GatPoly.drawing PSD pSD.drawing NWELL NWell.drawing} {
        regexp -line "^$constant = \\((\\d+), (\\d+)\\)" $script -> layer datatype
        expr {"$layer/$datatype" eq [dict get $kit $name]}
    }
} -result {1 1 1 1}

# TILER'S RINGS
set leaf [file join $folder leaf]
paint_leaves $leaf
beibias::magic::run [string map [list @LEAF@ $leaf @DIR@ $folder] {
    set leaf_folder @LEAF@
    source beibias/layout/tile.tcl
    beibias::tile::mos_tile ring_pmos pmos 2 2
    beibias::tile::write ring_pmos @DIR@
    beibias::tile::mos_tile ring_nmos nmos 3 1
    beibias::tile::write ring_nmos @DIR@
}] [file join $folder tiles.log]

test tiler-rings {the tiler's MOS tiles pass} -body {
    lassign [guard [list [file join $folder ring_pmos.gds] [file join $folder ring_nmos.gds]]] passed text
    list $passed [regexp {ring_pmos: pass, 6 PMOS, 0 NMOS} $text] [regexp {ring_nmos: pass, 0 PMOS, 5 NMOS} $text]
} -result {1 1 1}

test tiler-ring-cut {the tiler's PMOS tile with one ring segment taken out fails} -body {
    set cut [file join $folder ring_pmos_cut.gds]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
[instance for instance in top.each_inst() if instance.cell.name == "ntap_segment"][3].delete()
layout.write(sys.argv[2])
} [file join $folder ring_pmos.gds] $cut
    lassign [guard [list $cut]] passed text
    list $passed [regexp -all -line {^    PMOS at .*the ring around it is open} $text]
} -result {0 6}

cleanupTests
