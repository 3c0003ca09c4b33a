source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch groups]
set sizing [beibias::netlist::read_sizing design/bias100n.sizing]

proc instance_lines {text} {
    return [lsort [lsearch -all -inline -regexp [split $text \n] {^x}]]
}

# Kind, W and L of every instance line, counted.
proc device_counts {text} {
    set counts {}
    foreach line [instance_lines $text] {
        set model [lsearch -inline -regexp [lrange $line 1 end] {^(sg13_lv_[np]mos|rhigh|rppd|cap_cmim)$}]
        regexp {w=(\S+)} $line -> width
        regexp {l=(\S+)} $line -> length
        dict incr counts "$model $width $length"
    }
    return [lsort -stride 2 $counts]
}

# DEVICES OF ALL GROUPS
test groups-devices {the group cells together hold the block's devices, kind, size and count} -body {
    set text [join [lmap group [beibias::groups::names] {beibias::groups::schematic $sizing $group}] \n]
    expr {[device_counts $text] eq [device_counts [beibias::netlist::text $sizing]]}
} -result 1

test groups-instances {every instance line of the block is in exactly one group, with its nets} -body {
    set lines {}
    foreach group [beibias::groups::names] {
        lappend lines {*}[instance_lines [beibias::groups::schematic $sizing $group]]
    }
    expr {[lsort $lines] eq [instance_lines [beibias::netlist::text $sizing]]}
} -result 1

test groups-sizing-change {one more finger in series shows in both} -body {
    set grown $sizing
    dict set grown devices sink_ptat series 5
    set text [join [lmap group [beibias::groups::names] {beibias::groups::schematic $grown $group}] \n]
    list [expr {[device_counts $text] eq [device_counts [beibias::netlist::text $grown]]}] \
        [expr {[device_counts $text] eq [device_counts [beibias::netlist::text $sizing]]}]
} -result {1 0}

# PORTS
test groups-ports-output {the output array brings every output, both gates and its rail} -body {
    beibias::groups::ports output_array
} -result {pf vdd out1 out2 out3 out4 out5 out6 out7 out8 pb}

test groups-ports-resistor {a resistor group brings its ends and the substrate} -body {
    beibias::groups::ports filter_resistor_group
} -result {pb pf vss}

test groups-unknown {a group that the block does not have fails} -body {
    beibias::groups::members nokit_group
} -returnCodes error -result {no group nokit_group: it is neither an array nor a device of the block}

test groups-bare-device {a device name without the group suffix fails} -body {
    beibias::groups::members sink_ptat
} -returnCodes error -result {no group sink_ptat: it is neither an array nor a device of the block}

# WRITTEN FILES
test groups-write {one schematic a group and the plan} -body {
    set written [beibias::groups::write design/bias100n.sizing $folder [file join $folder groups.plan]]
    set plan [dict create]
    foreach line [split [beibias::read_file [file join $folder groups.plan]] \n] {
        if {$line ne "" && ![string match #* $line]} {
            dict set plan {*}$line
        }
    }
    list [llength $written] [expr {[dict keys $plan] eq [beibias::groups::names]}] \
        [dict get $plan sink_ctat_group members sink_ctat series]
} -result {21 1 27}

test groups-missing-sizing {a missing sizing fails} -body {
    beibias::groups::write tests/cases/groups/none.sizing $folder [file join $folder groups.plan]
} -returnCodes error -result {sizing tests/cases/groups/none.sizing is missing}

test groups-signoff-list {every group cell is a library cell of signoff's configuration} -body {
    set text [beibias::read_file signoff/bias100n.toml]
    regexp {cells = \[([^\]]*)\]} $text -> list
    set cells [lmap cell [split $list ,] {string trim $cell " \"\n"}]
    lmap group [beibias::groups::names] {expr {$group in $cells ? [continue] : $group}}
} -result {}

cleanupTests
