source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch tiler]
set leaf [file join $folder leaf]
paint_leaves $leaf

# FINGER COUNTS
test pmos-three-by-two {a pmos tile has series times parallel fingers and two dummies} -body {
    set netlist [extracted_tile $folder $leaf pmos_3x2 {beibias::tile::mos_tile pmos_3x2 pmos 3 2}]
    list [device_count $netlist sg13_lv_pmos] \
        [regexp -all -line {^X\S+ vdd vdd vdd vdd sg13_lv_pmos} $netlist]
} -result {8 2}

test nmos-one-by-three {three single nmos fingers in parallel share drain and source} -body {
    set netlist [extracted_tile $folder $leaf nmos_1x3 {beibias::tile::mos_tile nmos_1x3 nmos 1 3}]
    list [device_count $netlist sg13_lv_nmos] \
        [regexp -all -line {^X\S+ d g s vss sg13_lv_nmos} $netlist]
} -result {5 3}

test series-chain {a branch of three fingers in series has two inner nodes} -body {
    set netlist [extracted_tile $folder $leaf chain {beibias::tile::mos_tile chain pmos 3 1}]
    set nodes {}
    foreach line [regexp -all -inline -line {^X\S+ .* sg13_lv_pmos} $netlist] {
        foreach terminal [lrange $line 1 3] {
            if {$terminal ni {vdd g s d}} {
                dict incr nodes $terminal
            }
        }
    }
    list [dict size $nodes] [lsort -unique [dict values $nodes]]
} -result {2 2}

test rhigh-string {a resistor string has the segment count it is given} -body {
    set netlist [extracted_tile $folder $leaf rhigh_5 {beibias::tile::resistor_string rhigh_5 rhigh_segment 5}]
    list [device_count $netlist rhigh] [regexp -all -line {^X\S+ .*\ma\M.* rhigh} $netlist]
} -result {5 1}

test cmim-array {a MIM array has columns times rows units between top and bot} -body {
    set netlist [extracted_tile $folder $leaf cmim_3x1 {beibias::tile::cmim_array cmim_3x1 3 1}]
    regexp -all -line {^X\S+ top bot cap_cmim} $netlist
} -result 3

# BAD INPUTS
test zero-fingers {a count just below one is refused} -body {
    extracted_tile $folder $leaf zero {beibias::tile::mos_tile zero pmos 0 2}
} -returnCodes error -match glob -result {*series must be a whole number of at least 1, got '0'*}

test garbled-count {a count that is not a number is refused} -body {
    extracted_tile $folder $leaf garbled {beibias::tile::cmim_array garbled 2 two}
} -returnCodes error -match glob -result {*rows must be a whole number of at least 1, got 'two'*}

test missing-leaf {a missing leaf file stops the tiler and names the file} -body {
    set empty [file join $folder empty]
    file mkdir $empty
    extracted_tile $folder $empty missing {beibias::tile::mos_tile missing nmos 1 1}
} -returnCodes error -match glob -result "*leaf cell nmos_dummy is missing: no file build/tests/tiler/empty/nmos_dummy.mag*"

test unknown-leaf {a leaf name that the unit table lacks is refused} -body {
    beibias::leaf::unit hvnmos_finger
} -returnCodes error -match glob -result {unknown leaf cell hvnmos_finger*}

cleanupTests
