set folder [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [info script]]}]   ;# beside this script unless given
set generator tests/cases/centroid/arrays.tcl

# Units of magscale 1 2 (5 nm). A pmos_finger's box, turned by 90 degrees,
# stands 1.71 um wide and 11.3 um tall; its centre is the box centre mapped.
set box {-62 -62 2198 280}
set pitch 400
set row_pitch 2400

proc instance {id column row {nudge 0}} {
    global pitch row_pitch
    return [list $id [expr {$column * $pitch + $nudge}] [expr {$row * $row_pitch}]]
}

proc row {row names} {
    set instances {}
    set column 0
    foreach id $names {
        lappend instances [instance $id $column $row]
        incr column
    }
    return $instances
}

proc mag {instances} {
    global box generator
    set lines [list magic "tech ihp-sg13g2" "magscale 1 2" "timestamp 0" "<< properties >>" \
        "string generator $generator"]
    foreach instance $instances {
        lassign $instance id x y
        set cell [expr {[string match dummy_* $id] ? "pmos_dummy" : "pmos_finger"}]
        lappend lines "use $cell  $id" "timestamp 0" \
            "transform 0 -1 [expr {$x + 109}] 1 0 [expr {$y - 1068}]" "box $box"
    }
    lappend lines "<< end >>"
    return [join $lines \n]\n
}

proc write {name text} {
    global folder
    set channel [open [file join $folder $name.mag] w]
    puts -nonewline $channel $text
    close $channel
}

# SINGLE ROW
set good [row 0 {dummy_1 output1_1 output2_1 output2_2 output1_2 output1_3 output2_3 output2_4 output1_4 dummy_2}]
write good [mag $good]
write moved [mag [row 0 {dummy_1 dummy_2 output2_1 output2_2 output1_2 output1_3 output2_3 output2_4 output1_4 output1_1}]]
write worse_second [mag [row 0 {output2_1 output2_2 dummy_1 output1_1 output2_3 output2_4 output1_2 output1_3 output1_4 dummy_2}]]
write worse_first [mag [lreverse [row 0 {output1_1 output1_2 dummy_1 output2_1 output1_3 output1_4 output2_2 output2_3 output2_4 dummy_2}]]]
write missing_fingers [mag [row 0 {dummy_1 output1_1 output2_1 output2_2 output1_2 output1_3 dummy_3 dummy_4 output1_4 dummy_2}]]
write output_gap [mag [row 0 {dummy_1 output1_1 output3_1 output3_2 output1_2 output1_3 output3_3 output3_4 output1_4 dummy_2}]]
write untagged [mag [row 0 {dummy_1 output1_1 output2_1 output2_2 output1_2 output1_3 output2_3 pmos_finger_7 output1_4 dummy_2}]]

# Output 2 sits half a pitch left of the fingers' middle. The last dummy stands
# 2 units short of or past one pitch beyond the usual spacing, which moves the
# array's centre by 1 unit and puts output 2 just inside or just past one pitch.
set fingers [row 0 {dummy_1 output1_1 output2_1 output2_2 output1_2 output2_3 output2_4 output1_3 output1_4}]
write limit_inside [mag [concat $fingers [list [instance dummy_2 10 0 -2]]]]
write limit_past [mag [concat $fingers [list [instance dummy_2 10 0 2]]]]

# ROW PAIR
set pair [concat [row 0 {dummy_1 output1_1 output2_1 output2_2 output1_2 dummy_2}] \
    [row 1 {dummy_3 output2_3 output1_3 output1_4 output2_4 dummy_4}]]
write pair [mag $pair]
write pair_moved [mag [concat [row 0 {dummy_1 dummy_3 output2_1 output2_2 output1_2 dummy_2}] \
    [row 1 {output1_1 output2_3 output1_3 output1_4 output2_4 dummy_4}]]]

# DAMAGED FILES
set text [mag $good]
write garbled [string map {"transform 0 -1 909 1 0 -1068" "transform 0 -1 9O9 1 0 -1068"} $text]
set half [string last "\nuse " $text [expr {[string length $text] / 2}]]
write truncated [string range $text 0 $half]
