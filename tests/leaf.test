source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch leaf]

# RULES OF THE LEAF CHOICE
test finger-width {every finger is at least 1 um wide against the per-finger width error} -body {
    set narrow {}
    foreach cell {pmos_finger nmos_finger} {
        if {[dict get [beibias::leaf::unit $cell] width] < 1.0} {
            lappend narrow $cell
        }
    }
    set narrow
} -result {}

test finger-length {no finger is longer than the 10 um that the kit models cover} -body {
    set long {}
    foreach cell {pmos_finger nmos_finger} {
        if {[dict get [beibias::leaf::unit $cell] length] > 10.0} {
            lappend long $cell
        }
    }
    set long
} -result {}

# PAINTING
test fixed-stamp {a painted leaf carries a fixed timestamp} -body {
    paint_leaves [file join $folder views]
    set channel [open [file join $folder views ptap_segment.mag]]
    set text [read $channel]
    close $channel
    regexp -line -inline {^timestamp .*$} $text
} -result {{timestamp 0}}

test drc-gate {a leaf with a rule error is never saved} -body {
    set views [file join $folder bad]
    beibias::magic::run [string map [list @DIR@ $views] {
        source beibias/layout/paint.tcl
        set leaf_folder @DIR@
        beibias::paint::start narrow_metal
        beibias::paint::rect m1 0 0 0.10 1.0
        beibias::paint::finish narrow_metal tests/leaf.test
    }] [file join $folder bad.log]
} -returnCodes error -match glob -result {*magic drc: narrow_metal has errors: *M1.a*}

test drc-gate-nothing-saved {the refused leaf left no view} -body {
    file exists [file join $folder bad narrow_metal.mag]
} -result 0

# UNIT VALUES AGAINST HAND VALUES
# Sheet resistance, width offset xw and end term rc are those of the kit's
# r3_cmc models at res_typ, the MIM values those of cmim_core at cap_typ.
set units [beibias::spice::run benches/probes/leaf_units.sp [file join $folder units] {
    rhigh_segment_ohm rppd_segment_ohm cmim_unit_ff pmos_stack4_gm_id
}]

proc within {value hand tolerance} {
    set error [expr {abs($value / $hand - 1.0)}]
    if {$error > $tolerance} {
        return "off by [format %.2f [expr {100 * $error}]] %: $value against $hand"
    }
    return ok
}

test rhigh-segment {rhigh segment: rsh L / (w + 2 xw) + 2 rc / w} -body {
    within [dict get $units rhigh_segment_ohm] [expr {1360 * 20 / (0.5 - 0.08) + 2 * 80 / 0.5}] 0.01
} -result ok

test rppd-segment {rppd segment: rsh L / (w + 2 xw) + 2 rc / w} -body {
    within [dict get $units rppd_segment_ohm] [expr {260 * 100 / (0.5 + 0.012) + 2 * 35 / 0.5}] 0.01
} -result ok

test cmim-unit {cmim unit: area and sidewall terms} -body {
    within [dict get $units cmim_unit_ff] [expr {1.5 * 100 + 0.04 * 40}] 0.01
} -result ok

test within-limit {the tolerance helper fails a case just past its limit} -body {
    list [within 101.0 100.0 0.011] [within 101.2 100.0 0.011]
} -result {ok {off by 1.20 %: 101.2 against 100.0}}

test pmos-stack-inversion {four pmos leaf fingers in series at 100 nA sit in the output range of gm/ID} -body {
    set gm_id [dict get $units pmos_stack4_gm_id]
    expr {$gm_id >= 5.0 && $gm_id <= 8.0 ? "ok" : "gm/ID $gm_id"}
} -result ok

cleanupTests
