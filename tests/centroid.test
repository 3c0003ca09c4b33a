source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch centroid]
set cases [file join tests cases centroid]

proc case {name} {
    return [file join $::cases $name.mag]
}

# Worst output and its pitches, the outputs past one pitch, and the problems.
proc verdict {path {netlist ""}} {
    set result [beibias::centroid::check $path $netlist]
    set worst [dict get $result worst]
    return [list [dict get $worst output] [format %.4f [dict get $worst ratio]] [dict get $result outside] \
        [dict get $result problems]]
}

# SCALE
test lambda {the kit's Magic tech gives 10 nm a lambda} -body {
    beibias::centroid::lambda
} -result 0.01

test planted-files-current {the planted arrays are those that their generator writes} -body {
    set fresh [file join $folder generated]
    file mkdir $fresh
    exec tclsh [file join $cases arrays.tcl] $fresh
    set stale {}
    foreach path [lsort [glob [file join $fresh *.mag]]] {
        if {[beibias::read_file $path] ne [beibias::read_file [file join $cases [file tail $path]]]} {
            lappend stale [file tail $path]
        }
    }
    list [llength [glob [file join $fresh *.mag]]] $stale
} -result {13 {}}

# PLANTED ARRAYS
test good {two outputs of four fingers, common-centroid in one row, pass} -body {
    verdict [case good]
} -result {1 0.0000 {} {}}

test good-pair {the same in a row pair passes} -body {
    verdict [case pair]
} -result {1 0.0000 {} {}}

test pitch-and-centre {pitch and centre of the planted row in microns} -body {
    set result [beibias::centroid::check [case good]]
    list [dict get $result pitch] [dict get $result centre] [dict get $result fingers] [dict get $result dummies]
} -result {2.0 {9.0 0.0} 8 2}

test moved {one finger moved to the row's end fails and names its output} -body {
    verdict [case moved]
} -result {1 2.0000 1 {{output 1 is 2.0000 finger pitches off the array's centre}}}

test moved-to-other-row {one finger moved into the other row fails in y} -body {
    set result [beibias::centroid::check [case pair_moved]]
    set row [lindex [dict get $result rows] 0]
    list [dict get $result outside] [dict get $row offset_x] [dict get $row offset_y]
} -result {1 -0.5 3.0}

test worse-second {of two outputs past the limit, output 2 is the worse and is named} -body {
    verdict [case worse_second]
} -result {2 2.0000 {1 2} {{output 1 is 1.5000 finger pitches off the array's centre}\
    {output 2 is 2.0000 finger pitches off the array's centre}}}

test worse-first {the same offsets the other way round name output 1} -body {
    verdict [case worse_first]
} -result {1 2.0000 {1 2} {{output 1 is 2.0000 finger pitches off the array's centre}\
    {output 2 is 1.5000 finger pitches off the array's centre}}}

test limit-inside {output 2 one unit inside one pitch passes} -body {
    set result [beibias::centroid::check [case limit_inside]]
    list [verdict [case limit_inside]] [dict get [lindex [dict get $result rows] 1] offset_x]
} -result {{2 0.9975 {} {}} -1.995}

test limit-past {output 2 one unit past one pitch fails} -body {
    set result [beibias::centroid::check [case limit_past]]
    list [verdict [case limit_past]] [dict get [lindex [dict get $result rows] 1] offset_x]
} -result {{2 1.0025 2 {{output 2 is 1.0025 finger pitches off the array's centre}}} -2.005}

test missing-fingers {an output without two of its fingers fails} -body {
    lindex [verdict [case missing_fingers]] 3
} -result {{output 2 lacks output2_3, output2_4} {output 2 is 2.0000 finger pitches off the array's centre}}

test missing-output {an output without any finger fails} -body {
    lindex [verdict [case output_gap]] 3
} -result {{output 2 has no fingers}}

test netlist-match {the planted array holds every output finger of a two-output netlist} -body {
    verdict [case good] [file join $cases two_outputs.spice]
} -result {1 0.0000 {} {}}

test netlist-short {against the block's netlist the planted array lacks outputs 3 to 8} -body {
    set problems [lindex [verdict [case good] cells/bias100n.spice] 3]
    list [llength $problems] [string match "fingers of cells/bias100n.spice missing from the array: output3_1,*output8_4" \
        [lindex $problems 0]]
} -result {1 1}

# BAD INPUTS
test missing-file {a .mag that is not there stops the check} -body {
    beibias::centroid::check [file join $folder nothere.mag]
} -returnCodes error -result "no file build/tests/centroid/nothere.mag"

test garbled-number {a transform with a letter in a number stops the check} -body {
    beibias::centroid::check [case garbled]
} -returnCodes error -result "tests/cases/centroid/garbled.mag line 17: '9O9' is not a whole number"

test truncated {a .mag cut short stops the check} -body {
    beibias::centroid::check [case truncated]
} -returnCodes error -result "tests/cases/centroid/truncated.mag ends before '<< end >>'"

test not-magic {a file that is not a Magic cell stops the check} -body {
    beibias::centroid::check [file join $cases arrays.tcl]
} -returnCodes error -result "tests/cases/centroid/arrays.tcl is not a Magic cell: its first line is not 'magic'"

test unknown-line {a line that the reader does not know stops the check} -body {
    set path [file join $folder unknown.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map {"<< end >>" "shape 1 2 3\n<< end >>"} [beibias::read_file [case good]]]
    close $channel
    beibias::centroid::check $path
} -returnCodes error -match glob -result "build/tests/centroid/unknown.mag line * unknown line 'shape 1 2 3'"

test wrong-tech {a .mag of another tech stops the check} -body {
    set path [file join $folder nokit.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map {"tech ihp-sg13g2" "tech nokit"} [beibias::read_file [case good]]]
    close $channel
    beibias::centroid::check $path
} -returnCodes error -result "build/tests/centroid/nokit.mag is drawn in tech nokit, not ihp-sg13g2"

test untagged {a finger that keeps Magic's own instance name stops the check} -body {
    beibias::centroid::check [case untagged]
} -returnCodes error -result "finger instance pmos_finger_7 of pmos_finger carries no netlist tag"

test command-exit {beibias centroid-check exits non-zero and names the worst output} -body {
    set failing [catch {exec tclsh beibias/beibias centroid-check [case worse_first]} output]
    set passing [catch {exec tclsh beibias/beibias centroid-check [case good]}]
    list $failing $passing [string match "*centroid check failed (worst output 1, 2.0000 finger pitches*" $output]
} -result {1 0 1}

# MAGIC'S OWN FILES
# Magic places and names an array and reports each instance's bounding box;
# the check's centroids must agree with those boxes.
set leaf [file join $folder leaf]
paint_leaves $leaf
beibias::magic::run [string map [list @LEAF@ $leaf @DIR@ $folder] {
    set leaf_folder @LEAF@
    source beibias/layout/tile.tcl
    beibias::tile::begin magic_array
    set boxes [open @DIR@/boxes.txt w]
    foreach {name cell x y orientation} {
        dummy_1 pmos_dummy 0 0 90  output1_1 pmos_finger 2 0 90  output2_1 pmos_finger 4.005 0 90
        output2_2 pmos_finger 6 0 270  output1_2 pmos_finger 8 0.5 90  dummy_2 pmos_dummy 10 0 180
    } {
        select cell [beibias::tile::place $cell $x $y $orientation]
        identify $name
        puts $boxes "$name [select bbox]"
    }
    close $boxes
    save @DIR@/magic_array
}] [file join $folder magic_array.log]

test magic-array {centroids of a Magic-written array equal those of Magic's own instance boxes} -body {
    set centres [dict create]
    foreach line [split [string trim [beibias::read_file [file join $folder boxes.txt]]] \n] {
        lassign $line name x1 y1 x2 y2
        if {[regexp {^output(\d+)_} $name -> output]} {
            dict lappend centres $output [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set result [beibias::centroid::check [file join $folder magic_array.mag]]
    set differences {}
    foreach row [dict get $result rows] {
        set points [dict get $centres [dict get $row output]]
        set x [expr {([lindex $points 0 0] + [lindex $points 1 0]) / 2.0}]
        set y [expr {([lindex $points 0 1] + [lindex $points 1 1]) / 2.0}]
        lappend differences [expr {abs($x - [dict get $row x]) < 1e-6 && abs($y - [dict get $row y]) < 1e-6}]
    }
    list $differences [format %.3f [dict get $result pitch]]
} -result {{1 1} 2.005}

test centroid-pitch-stacked {fingers stacked in columns take their pitch along the column} -body {
    beibias::centroid::pitch {{0 0} {0 2} {11.68 0} {11.68 2} {0 4} {11.68 4}}
} -result 2

test centroid-pitch-side {fingers side by side take their pitch along the row} -body {
    beibias::centroid::pitch {{0 0} {3 0} {6 0} {0 10} {3 10} {6 10}}
} -result 3

cleanupTests
