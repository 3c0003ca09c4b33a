source [file join [file dirname [info script]] helpers.tcl]
source beibias/layout/arrays.tcl

set folder [scratch arrays]
set cases tests/cases/arrays

# Slot map of the output array of the committed sizing.
proc slot_map {{diode 9}} {
    return [beibias::array::output_slots output_array 8 4 1 $diode 1]
}

proc fingers_of {map prefix} {
    return [lsearch -all -inline -glob [dict get $map fingers] ${prefix}*]
}

# OUTPUT SLOTS
test output-mirrored {each output has two fingers in each row, at slots mirrored about the centre} -body {
    set map [slot_map]
    set slots [dict get $map slots]
    set wrong {}
    for {set index 1} {$index <= 8} {incr index} {
        set places [lmap item [fingers_of $map output${index}_] {lrange $item 1 2}]
        foreach row {0 1} {
            set taken [lsort -integer [lmap place $places {
                expr {[lindex $place 0] == $row ? [lindex $place 1] : [continue]}}]]
            if {[llength $taken] != 2 || [tcl::mathop::+ {*}$taken] != $slots + 1} {
                lappend wrong "output$index row $row: $taken"
            }
        }
    }
    list $slots [llength [lsearch -all [dict get $map fingers] output*]] $wrong
} -result {21 32 {}}

test output-slots-once {every slot of both rows holds one finger or dummy, end dummies outside the slots} -body {
    set map [slot_map]
    set slots [dict get $map slots]
    set counts {}
    foreach item [concat [dict get $map fingers] [dict get $map dummies]] {
        dict incr counts [lrange $item 1 2]
    }
    set missing {}
    foreach row {0 1} {
        for {set slot 0} {$slot <= $slots + 1} {incr slot} {
            if {![dict exists $counts [list $row $slot]]} {
                lappend missing [list $row $slot]
            }
        }
    }
    list [dict size $counts] [lsort -unique [dict values $counts]] $missing \
        [lmap item [dict get $map dummies] {lrange $item 1 2}]
} -result {46 1 {} {{0 0} {1 0} {1 11} {0 22} {1 22}}}

# Each step of the diode crosses between middle faces at one slot or goes to
# the next slot of its row on the face of the last drain.
proc path_breaks {fingers} {
    set breaks {}
    lassign [lindex $fingers 0] name row slot face
    if {$face ne "outer"} {
        lappend breaks "$name starts on the $face face"
    }
    foreach item [lrange $fingers 1 end] {
        set drain [expr {$face eq "outer" ? "middle" : "outer"}]
        set last [list $row $slot]
        lassign $item name row slot face
        set crossing [expr {$row != [lindex $last 0] && $slot == [lindex $last 1] && $drain eq "middle"}]
        set along [expr {$row == [lindex $last 0] && abs($slot - [lindex $last 1]) == 1}]
        if {!($crossing || $along) || $face ne $drain} {
            lappend breaks $name
        }
    }
    return $breaks
}

test diode-path {the nine diode fingers form one series path in the middle slots, centred along the rows} -body {
    set fingers [fingers_of [slot_map] line_diode_]
    set slots [lmap item $fingers {lindex $item 2}]
    list [llength $fingers] [path_breaks $fingers] [expr {[tcl::mathop::+ {*}$slots] / double([llength $slots])}]
} -result {9 {} 11.0}

test diode-even {an even diode fills the middle slots without a dummy} -body {
    set map [slot_map 10]
    list [dict get $map slots] [llength [dict get $map dummies]] [path_breaks [fingers_of $map line_diode_]]
} -result {21 4 {}}

test diode-seven {a diode of seven leaves one dummy next to the centre} -body {
    set map [slot_map 7]
    list [dict get $map slots] [lmap item [dict get $map dummies] {lrange $item 1 2}] \
        [path_breaks [fingers_of $map line_diode_]]
} -result {20 {{0 0} {1 0} {1 10} {0 21} {1 21}} {}}

# PATTERN LIMITS
test outputs-of-three {outputs of three fingers stop the tiler with the array's name} -body {
    beibias::array::output_slots output_array 8 3 1 9 1
} -returnCodes error -match glob -result {output_array: the outputs must be single stacks of 4 fingers in series*}

test outputs-of-five {outputs of five fingers stop the tiler with the array's name} -body {
    beibias::array::output_slots output_array 8 5 1 9 1
} -returnCodes error -match glob -result {output_array: the outputs must be single stacks of 4 fingers in series*}

test outputs-in-parallel {two parallel stacks an output are refused} -body {
    beibias::array::output_slots output_array 8 4 2 9 1
} -returnCodes error -match glob -result {output_array: *the plan gives 2 of 4}

test mirror-order {two fingers each give copy, diode, diode, copy} -body {
    list [beibias::array::mirror_order core_mirror_array 2 2] [llength [beibias::array::mirror_order core_mirror_array 4 4]]
} -result {{copy diode diode copy} 8}

test mirror-unequal {unequal mirror counts are refused in either order} -body {
    list [catch {beibias::array::mirror_order ctat_mirror_array 2 4} first] $first \
        [catch {beibias::array::mirror_order ctat_mirror_array 4 2} second] $second
} -result {1 {ctat_mirror_array: an ABBA mirror takes equal and even finger counts, the plan gives 2 and 4}\
1 {ctat_mirror_array: an ABBA mirror takes equal and even finger counts, the plan gives 4 and 2}}

test mirror-odd {three fingers each do not make ABBA groups} -body {
    beibias::array::mirror_order core_mirror_array 3 3
} -returnCodes error -result {core_mirror_array: an ABBA mirror takes equal and even finger counts, the plan gives 3 and 3}

test block-side {M2 of eight fingers makes a block of three around M1; seven and nine do not} -body {
    list [beibias::array::block_side core_nmos_array 8] \
        [catch {beibias::array::block_side core_nmos_array 7}] [catch {beibias::array::block_side core_nmos_array 9}]
} -result {3 1 1}

# PLAN FILES
test plan-missing {a missing plan fails} -body {
    beibias::array::read_plan [file join $folder none.plan]
} -returnCodes error -result "plan build/tests/arrays/none.plan is missing"

test plan-garbled {a plan line cut short fails} -body {
    beibias::array::read_plan [file join $cases garbled.plan]
} -returnCodes error -match glob -result {plan tests/cases/arrays/garbled.plan: cannot read the line*}

test plan-missing-build {the array build stops on a missing plan} -body {
    beibias::layout::arrays cells/arrays.tcl cells/leaf [file join $folder none.plan] \
        [file join $folder groups] [file join $folder gds]
} -returnCodes error -result "plan build/tests/arrays/none.plan is missing"

# BUILT ARRAYS
set leaf [file join $folder leaf]
paint_leaves $leaf
beibias::groups::write design/bias100n.sizing [file join $folder cells] [file join $folder groups.plan]

test build-three {the Magic build of a plan with outputs of three fingers stops with the array's name} -body {
    beibias::layout::arrays cells/arrays.tcl $leaf [file join $cases outputs_of_three.plan] \
        [file join $folder three] [file join $folder three_gds]
} -returnCodes error -match glob -result {*output_array: the outputs must be single stacks of 4 fingers in series*}

test build-names {every finger of the four arrays is named after its netlist instance in the .mag and the placement} -body {
    set groups [file join $folder groups]
    beibias::layout::arrays cells/arrays.tcl $leaf [file join $folder groups.plan] $groups [file join $folder gds]
    set wrong {}
    foreach array [dict keys $beibias::groups::arrays] {
        set schematic [beibias::read_file [file join $folder cells $array.spice]]
        set wanted [lsort [lmap line [split $schematic \n] {
            expr {[string index $line 0] eq "x" ? [string range [lindex $line 0] 1 end] : [continue]}}]]
        set mag [beibias::read_file [file join $groups $array.mag]]
        set used [lsort [lmap line [split $mag \n] {
            expr {[lindex $line 0] eq "use" && [string match *_finger [lindex $line 1]] ? [lindex $line 2] : [continue]}}]]
        set placement [beibias::read_file [file join $groups $array.placement]]
        set placed [lsort [lmap line [split $placement \n] {
            expr {[regexp {^[a-z]} $line] && ![string match dummy_* $line] ? [lindex $line 0] : [continue]}}]]
        if {$used ne $wanted || $placed ne $wanted} {
            lappend wrong $array
        }
        if {![file exists [file join $folder gds $array.gds]]} {
            lappend wrong "$array.gds"
        }
    }
    set wrong
} -result {}

cleanupTests
