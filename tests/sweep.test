source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch sweep]
set point [dict create kind unit device sg13_lv_pmos corner ss temp 125 vds 0.6 \
    w 1.0 l 10.0 fingers 1 stack 3]

# Log text of a run at two gate voltages, as the sweep deck prints it.
proc log_text {temp lines} {
    set frequencies "frequencies 1 10 100 1000 10000 100000 1e+06 1e+07 1e+08"
    set text "Doing analysis at TEMP = $temp\n"
    foreach line $lines {
        append text "$frequencies\n$line\n"
    }
    return $text
}

set good_points {
    {point -0.30 -2e-8 1e-7 1e-9 1e-21 1e-22 1e-23 1e-24 1e-25 1e-26 1e-26 1e-26 1e-26}
    {point -0.31 -3e-8 1.4e-7 1.4e-9 1e-21 1e-22 1e-23 1e-24 1e-25 1e-26 1e-26 1e-26 1e-26}
}

# SET OF POINTS
test points-count {the table set covers both devices, five corners, three temperatures and seven drains} -body {
    set points [beibias::sweep::points]
    set general [llength [lsearch -all -index 1 $points general]]
    list [llength $points] $general [expr {[llength $points] - $general}]
} -result {3570 1680 1890}

test points-leaf {unit points use the leaf finger of each device} -body {
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        dict filter [beibias::sweep::geometry unit $device 2] key w l stack
    }
} -result {{w 2.0 l 5.0 stack 2} {w 1.0 l 10.0 stack 2}}

test gate-range {VGS runs from -0.3 V to 1.2 V in 10 mV steps} -body {
    set voltages [beibias::sweep::gate_voltages]
    list [llength $voltages] [lindex $voltages 0] [lindex $voltages end]
} -result {151 -0.30 1.20}

# DECK
test deck-settings {the deck sets its temperature, one thread and the stack in series} -body {
    set deck [beibias::sweep::deck $point]
    list [regexp -line {^\.temp 125$} $deck] [regexp {reset} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^xm\d .* sg13_lv_pmos w=1.0u l=10.0u ng=1$} $deck] \
        [regexp -line {^xm3 n2 g 0 0 } $deck] [regexp -line {^\.lib cornerMOSlv.lib mos_ss$} $deck]
} -result {1 0 1 3 1 1}

test deck-pmos-signs {a PMOS deck drives gate and drain below its source} -body {
    set deck [beibias::sweep::deck $point]
    list [regexp -line {^vd supply 0 -0.600$} $deck] [regexp {foreach gate 0.30 0.29 } $deck]
} -result {1 1}

test deck-unknown-device {an unknown device stops the deck} -body {
    beibias::sweep::deck [dict replace $point device nokit_nmos]
} -returnCodes error -result {unknown device 'nokit_nmos' (known: sg13_lv_nmos, sg13_lv_pmos)}

# PARSER
test parse-pmos {a PMOS row comes back with VSG, source current and positive gm and gds} -body {
    set rows [beibias::sweep::parse_rows $point [log_text 125.000000 $good_points]]
    lrange [lindex $rows 0] 0 3
} -result {0.3 2e-8 1e-7 1e-9}

test parse-temperature {a log simulated at another temperature fails} -body {
    beibias::sweep::parse_rows $point [log_text 27.000000 $good_points]
} -returnCodes error -result {run sg13_lv_pmos_ss_125_vds0.6_stack3 simulated at 27.000000 C where 125 C was set}

test parse-garbled {a point line cut short fails} -body {
    set lines [list [lindex $good_points 0] [string range [lindex $good_points 1] 0 end-6]]
    beibias::sweep::parse_rows $point [log_text 125 $lines]
} -returnCodes error -match glob -result {a 'point' line holds 12 values where 13 belong: *}

test parse-split {a point line split by a note fails rather than reading short} -body {
    set lines [list [lindex $good_points 0] "[lindex $good_points 1]Note: Starting dynamic gmin stepping"]
    beibias::sweep::parse_rows $point [log_text 125 $lines]
} -returnCodes error -match glob -result {a 'point' line holds 17 values where 13 belong: *}

test parse-frequencies {a run at other frequencies fails} -body {
    set text [string map {"frequencies 1 10 " "frequencies 2 10 "} [log_text 125 $good_points]]
    beibias::sweep::parse_rows $point $text
} -returnCodes error -match glob -result {run sg13_lv_pmos_ss_125_vds0.6_stack3 printed frequencies 2 10 *}

test parse-count {a run with points missing fails} -body {
    beibias::sweep::parse $point [log_text 125 $good_points]
} -returnCodes error -result {run sg13_lv_pmos_ss_125_vds0.6_stack3 printed 2 points where 151 belong}

# RUN
test run-failed {a failed sweep run fails and names its run folder} -body {
    set broken [dict replace $point corner tt]
    set deck [beibias::sweep::deck $broken]
    set deck [string map {"hsense sense 0 vmeter 1" "hsense sense 0 vnothere 1"} $deck]
    file mkdir $folder/decks
    set channel [open $folder/decks/broken.sp w]
    puts -nonewline $channel $deck
    close $channel
    beibias::spice::run $folder/decks/broken.sp $folder/broken {} [beibias::sweep::steps]
} -returnCodes error -match glob -result {ngspice * in build/tests/sweep/broken: *}

test run-one {one real point runs, parses and reads back} -body {
    set single [dict replace $point kind general l 1 stack 1 w 1.0 temp 27 corner tt]
    set result [beibias::sweep::run [list $single] $folder/runs 1]
    set back [beibias::sweep::read_rows [lindex [dict get $result paths] 0]]
    list [expr {[dict get $back header] eq $single}] [llength [dict get $back rows]]
} -result {1 151}

test rows-missing {a missing sweep result fails} -body {
    beibias::sweep::read_rows $folder/nothere/rows
} -returnCodes error -result {sweep result build/tests/sweep/nothere/rows is missing}

test rows-no-header {a sweep result without its header fails} -body {
    set path $folder/headless_rows
    set channel [open $path w]
    puts $channel "row 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8 9"
    close $channel
    beibias::sweep::read_rows $path
} -returnCodes error -result {sweep result build/tests/sweep/headless_rows has no single header}

test rows-garbled {a sweep result with a garbled row fails} -body {
    set path $folder/garbled_rows
    set channel [open $path w]
    puts $channel [list header $point]
    puts $channel "row 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8 x"
    close $channel
    beibias::sweep::read_rows $path
} -returnCodes error -result {sweep result build/tests/sweep/garbled_rows: unparsed value 'x' in line: row 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8 x}

cleanupTests
