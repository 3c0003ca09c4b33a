source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch sweep]
set point [dict create kind unit device sg13_lv_pmos corner ss temp 125 vds 0.6 \
    w 1.0 l 10.0 fingers 1 stack 3]
set pair [list [dict replace $point stack 1] $point]

# Log text of a run of 'pair' as its deck prints it, from the sweep's own
# grid. The PMOS current is -I0 exp(VSG/0.05), and gm and gds follow from it.
proc log_text {temp {edit {}}} {
    set gates [lreverse [beibias::sweep::gate_voltages]]
    set lines [list "Doing analysis at TEMP = $temp and TNOM = 27.000000" \
        "gates [lmap gate $gates {expr {-$gate}}]"]
    foreach index {1 2} {
        set currents [lmap gate $gates {expr {-1e-9 * $index * exp($gate / 0.05)}}]
        lappend lines "current $index $currents" \
            "gm $index [lmap current $currents {expr {-$current / 0.05}}]" \
            "gds $index [lmap current $currents {expr {-$current / 50.0}}]"
    }
    foreach gate [beibias::sweep::noise_voltages] {
        lappend lines "frequencies [join $beibias::sweep::frequencies]" "noise [expr {-$gate}]"
    }
    set text [join $lines \n]\n
    foreach {from to} $edit {
        set text [regsub -line $from $text $to]
    }
    return $text
}

# Spectra of the noise runs of 'pair' as read_noise returns them: 1e-20 ID/f
# in every block, so that ln(Sid/ID) is flat and the spline exact.
proc spectra {} {
    lmap gate [beibias::sweep::noise_voltages] {
        set run [dict create]
        foreach index {1 2} {
            set current [expr {1e-9 * $index * exp($gate / 0.05)}]
            dict set run $index [lmap frequency $beibias::sweep::frequencies {expr {1e-20 * $current / $frequency}}]
        }
        set run
    }
}

# A binary raw file of 'runs' noise plots of 'pair' (two fingers of block 2
# left out of the names with 'short'), each finger at 1e-10/sqrt(f) V/rtHz.
proc raw_file {path runs {edit {}}} {
    set names [list frequency inoise_spectrum onoise_n.x1f1.nsg13_lv_pmos onoise_n.x1f1.nsg13_lv_pmos_idid]
    foreach finger {1 2 3} {
        lappend names onoise_n.x2f$finger.nsg13_lv_pmos
    }
    lappend names onoise_spectrum
    set header "Title: sg13_lv_pmos unit table sg13_lv_pmos_ss_125\nDate: today\nPlotname: Noise Spectral Density Curves\n"
    append header "Flags: real\nNo. Variables: [llength $names]\nNo. Points: 9\nVariables:\n"
    set number 0
    foreach name $names {
        append header "\t$number\t$name\tvoltage-density\n"
        incr number
    }
    append header "Binary:\n"
    foreach {from to} $edit {
        set header [string map [list $from $to] $header]
    }
    set data ""
    for {set run 0} {$run < $runs} {incr run} {
        append data $header
        foreach frequency $beibias::sweep::frequencies {
            append data [binary format q $frequency]
            foreach name [lrange $names 1 end] {
                append data [binary format q [expr {1e-10 / sqrt($frequency)}]]
            }
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# SET OF POINTS
test points-count {the table set covers both devices, five corners, three temperatures and seven drains} -body {
    set points [beibias::sweep::points]
    set general [llength [lsearch -all -index 1 $points general]]
    list [llength $points] $general [expr {[llength $points] - $general}] \
        [dict size [beibias::sweep::tables $points]]
} -result {3570 1680 1890 60}

test points-leaf {unit points use the leaf finger of each device} -body {
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        dict filter [beibias::sweep::geometry unit $device 2] key w l stack
    }
} -result {{w 2.0 l 5.0 stack 2} {w 1.0 l 10.0 stack 2}}

test gate-range {VGS runs from -0.3 V to 1.2 V in 10 mV steps} -body {
    set voltages [beibias::sweep::gate_voltages]
    list [llength $voltages] [lindex $voltages 0] [lindex $voltages end]
} -result {151 -0.30 1.20}

test noise-grid {.noise runs every 20 mV up to 0.4 V, at -0.29 V and every 50 mV above} -body {
    set voltages [beibias::sweep::noise_voltages]
    list [llength $voltages] [lrange $voltages 0 2] [lrange $voltages 35 38] [lindex $voltages end] \
        [expr {[lsort -unique [lmap gate $voltages {expr {$gate in [beibias::sweep::gate_voltages]}}]] == 1}]
} -result {53 {-0.30 -0.29 -0.28} {0.38 0.40 0.45 0.50} 1.20 1}

# DECK
test deck-settings {the deck sets its temperature, one thread and each stack in series} -body {
    set deck [beibias::sweep::deck $pair]
    list [regexp -line {^\.temp 125$} $deck] [regexp {reset} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^x2f\d .* sg13_lv_pmos w=1.0u l=10.0u ng=1$} $deck] \
        [regexp -line {^x2f3 n2_2 g 0 0 } $deck] [regexp -line {^x1f1 d1 g 0 0 } $deck] \
        [regexp -line {^\.lib cornerMOSlv.lib mos_ss$} $deck] [regexp -all -line {^dc vg } $deck]
} -result {1 0 1 3 1 1 1 5}

test deck-pmos-signs {a PMOS deck drives gate and drain below its source, from the top of VSG down} -body {
    set deck [beibias::sweep::deck $pair]
    list [regexp -line {^e2 supply2 0 scale 0 -0.600$} $deck] [regexp -line {^dc vg -1.20 0.30 0.01$} $deck] \
        [regexp {foreach gate 0.30 0.29 0.28 0.26 } $deck] \
        [regexp -line {^  write noise.raw$} $deck]
} -result {1 1 1 1}

test deck-steps {the step count is five sweeps and two analyses a noise run} -body {
    beibias::sweep::steps
} -result 111

test deck-unknown-device {an unknown device stops the deck} -body {
    beibias::sweep::deck [list [dict replace $point device nokit_nmos]]
} -returnCodes error -result {unknown device 'nokit_nmos' (known: sg13_lv_nmos, sg13_lv_pmos)}

test deck-two-tables {blocks of two tables in one deck stop it} -body {
    beibias::sweep::deck [list $point [dict replace $point temp 27]]
} -returnCodes error -result {block sg13_lv_pmos_ss_27_vds0.6_stack3 does not belong to table sg13_lv_pmos_ss_125}

# PARSER
test parse-pmos {a PMOS block comes back with VSG, source current and positive gm and gds} -body {
    set blocks [beibias::sweep::parse $pair [log_text 125.000000] [spectra]]
    set rows [dict get $blocks sg13_lv_pmos_ss_125_vds0.6_stack3]
    set row [lsearch -inline -index 0 $rows 0.30]
    list [dict keys $blocks] [llength $rows] [lindex $row 0] [format %.4g [lindex $row 1]] \
        [format %.4g [expr {[lindex $row 2] / [lindex $row 1]}]] [format %.4g [expr {[lindex $row 1] / [lindex $row 3]}]]
} -result {{sg13_lv_pmos_ss_125_vds0.6_stack1 sg13_lv_pmos_ss_125_vds0.6_stack3} 151 0.30 8.069e-07 20 50}

# Every finger adds 1e-20 ID/(3f) at a noise point, and ln(Sid/ID) is flat
# between them, so the row between two noise points comes back exact.
test parse-spectrum {noise points sum the fingers, and rows between them follow the spline} -body {
    set blocks [beibias::sweep::parse $pair [log_text 125.000000] [spectra]]
    set rows [dict get $blocks sg13_lv_pmos_ss_125_vds0.6_stack3]
    lmap gate {0.40 0.41 0.47} {
        set row [lsearch -inline -index 0 $rows $gate]
        format %.6f [expr {[lindex $row 4] / (1e-20 * [lindex $row 1])}]
    }
} -result {1.000000 1.000000 1.000000}

test parse-temperature {a log simulated at another temperature fails} -body {
    beibias::sweep::parse $pair [log_text 27.000000] [spectra]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 simulated at 27.000000 C where 125 C was set}

test parse-garbled {a dc line cut short fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^(gm 2( \S+){100}).*$} {\1}}] [spectra]
} -returnCodes error -match glob -result {a 'gm' line holds 101 values where 152 belong: *}

test parse-split {a dc line split by a note fails rather than reading short} -body {
    beibias::sweep::parse $pair [log_text 125 {{^(gm 1 .*)$} {\1Note: Starting dynamic gmin stepping}}] [spectra]
} -returnCodes error -match glob -result {a 'gm' line holds 156 values where 152 belong: *}

test parse-unparsed {a value that is no number fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^(gds 1 \S+) \S+} {\1 nan}}] [spectra]
} -returnCodes error -match glob -result {unparsed value 'nan' in line: gds 1 *}

test parse-frequencies {a run at other frequencies fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^frequencies 1 10 } {frequencies 2 10 }}] [spectra]
} -returnCodes error -match glob -result {run sg13_lv_pmos_ss_125 printed frequencies 2 10 *}

test parse-gates {a sweep over other gate voltages fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^gates -1.2 } {gates -1.3 }}] [spectra]
} -returnCodes error -match glob -result {run sg13_lv_pmos_ss_125 swept the gate over -1.3 *}

test parse-missing-block {a run that printed gds for one block only fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^gds 2 .*$} {}}] [spectra]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 printed gds for 1 of 2 blocks}

test parse-twice {a block printed twice fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^(current 1 .*)$} "\\1\n\\1"}] [spectra]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 printed a current line for block '1' of 2 blocks}

test parse-noise-count {a run with a noise run missing fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^noise -0.6$} {}}] [spectra]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 printed 52 noise runs and wrote 53 where 53 belong}

test parse-spectra-count {a noise file short of a run fails} -body {
    beibias::sweep::parse $pair [log_text 125] [lrange [spectra] 1 end]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 printed 53 noise runs and wrote 52 where 53 belong}

test parse-spectra-block {a noise run without a block fails} -body {
    set runs [spectra]
    lset runs 7 [dict remove [lindex $runs 7] 2]
    beibias::sweep::parse $pair [log_text 125] $runs
} -returnCodes error -result {run sg13_lv_pmos_ss_125 wrote no noise for block 2}

test parse-noise-gate {a noise run at another gate voltage fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^noise -0.6$} {noise -0.61}}] [spectra]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 ran noise at -0.61 V where 0.60 V belongs}

test parse-no-temperature {a log without its analysis temperature fails} -body {
    beibias::sweep::parse $pair [log_text 125 {{^Doing analysis.*$} {}}] [spectra]
} -returnCodes error -result {run sg13_lv_pmos_ss_125 printed no analysis temperature}

# NOISE FILE
test noise-file-read {each block's spectrum is the sum of its fingers' squared contributions} -body {
    set runs [beibias::sweep::read_noise $pair [raw_file $folder/good.raw 3]]
    list [llength $runs] [lmap index {1 2} {format %.4g [lindex [dict get [lindex $runs 2] $index] 0]}] \
        [format %.4g [lindex [dict get [lindex $runs 0] 2] end]]
} -result {3 {1e-20 3e-20} 3e-28}

test noise-file-missing {a missing noise file fails} -body {
    beibias::sweep::read_noise $pair $folder/nothere.raw
} -returnCodes error -result {noise file build/tests/sweep/nothere.raw is missing}

test noise-file-column {a noise file without a finger's column fails} -body {
    beibias::sweep::read_noise $pair [raw_file $folder/column.raw 2 {x2f3 x2f4}]
} -returnCodes error -result {noise file build/tests/sweep/column.raw has no column onoise_n.x2f3.nsg13_lv_pmos}

test noise-file-points {a noise file at another number of frequencies fails} -body {
    beibias::sweep::read_noise $pair [raw_file $folder/points.raw 2 {{No. Points: 9} {No. Points: 8}}]
} -returnCodes error -result {noise file build/tests/sweep/points.raw has no variable count or another frequency count than 9}

test noise-file-cut {a noise file cut inside a plot fails} -body {
    set path [raw_file $folder/cut.raw 2]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
    beibias::sweep::read_noise $pair $path
} -returnCodes error -match glob -result {noise file build/tests/sweep/cut.raw holds 1.9* plots}

test noise-file-header {a plot with other names than the first fails} -body {
    set first [raw_file $folder/first.raw 1]
    set second [raw_file $folder/second.raw 1 {nsg13_lv_pmos_idid nsg13_lv_pmos_igig}]
    set data ""
    foreach path [list $first $second] {
        set channel [open $path rb]
        append data [read $channel]
        close $channel
    }
    set channel [open $folder/mixed.raw wb]
    puts -nonewline $channel $data
    close $channel
    beibias::sweep::read_noise $pair $folder/mixed.raw
} -returnCodes error -match glob -result {noise file build/tests/sweep/mixed.raw has a plot at byte * with another header}

test noise-file-garbled {a noise file without a raw header fails} -body {
    set channel [open $folder/garbled.raw wb]
    puts -nonewline $channel "no header here"
    close $channel
    beibias::sweep::read_noise $pair $folder/garbled.raw
} -returnCodes error -result {noise file build/tests/sweep/garbled.raw has no raw header}

# INTERPOLATION
test interpolate-leakage {rows below the last noise point with a positive current are left out} -body {
    set rows [lmap gate [beibias::sweep::gate_voltages] {
        list $gate [expr {$gate < 0.05 ? -1e-12 : 1e-9 * exp($gate / 0.05)}] 1e-8 1e-10
    }]
    set spectra [dict create]
    foreach gate [beibias::sweep::noise_voltages] {
        dict set spectra $gate [lrepeat 9 1e-24]
    }
    set result [beibias::sweep::interpolate $rows $spectra]
    list [llength $result] [lindex $result 0 0]
} -result {115 0.06}

test interpolate-top {rows above the first noise point with a positive current take ln Sid straight between noise points} -body {
    set rows [lmap gate [beibias::sweep::gate_voltages] {
        list $gate [expr {$gate > 1.12 ? -1e-8 : 1e-7}] 1e-8 1e-10
    }]
    set spectra [dict create]
    foreach gate [beibias::sweep::noise_voltages] {
        dict set spectra $gate [lrepeat 9 [expr {$gate >= 1.2 ? 4e-24 : ($gate > 1.12 ? 2e-24 : 1e-24)}]]
    }
    set row [lsearch -inline -index 0 [beibias::sweep::interpolate $rows $spectra] 1.17]
    format %.4g [lindex $row 4]
} -result 2.639e-24

test interpolate-negative-density {a noise density of zero or below fails} -body {
    set rows [lmap gate [beibias::sweep::gate_voltages] {list $gate 1e-9 1e-8 1e-10}]
    set spectra [dict create]
    foreach gate [beibias::sweep::noise_voltages] {
        dict set spectra $gate [lrepeat 9 [expr {$gate == 0.5 ? 0.0 : 1e-24}]]
    }
    beibias::sweep::interpolate $rows $spectra
} -returnCodes error -result {noise density at 0.50 V is not positive}

test spline-cubic {the spline meets every knot and a straight line in between} -body {
    set curve [beibias::sweep::spline {0 1 2 4} {1 3 5 9}]
    lmap x {0 0.5 1 3 4} {format %.6f [beibias::sweep::spline_at $curve $x]}
} -result {1.000000 2.000000 3.000000 7.000000 9.000000}

test spline-outside {a spline asked outside its knots stops} -body {
    beibias::sweep::spline_at [beibias::sweep::spline {0 1 2} {1 2 3}] 2.5
} -returnCodes error -result {spline evaluated at 2.5 outside its knots 0 to 2}

# RUN
test run-failed {a failed table run fails and names its run folder} -body {
    set deck [beibias::sweep::deck [lmap block $pair {dict replace $block corner tt}]]
    set deck [string map {"hnoise2 noise2 noise1 vmeter2 1" "hnoise2 noise2 noise1 vnothere 1"} $deck]
    file mkdir $folder/decks
    write_text $folder/decks/broken.sp $deck
    beibias::spice::run $folder/decks/broken.sp $folder/broken {} [beibias::sweep::steps]
} -returnCodes error -match glob -result {ngspice * in build/tests/sweep/broken: *}

test run-one {two real blocks run in one table deck, parse and read back} -body {
    set blocks [lmap vds {0.1 0.6} {
        dict merge [dict create kind general device sg13_lv_nmos corner tt temp 27 vds $vds] \
            [beibias::sweep::geometry general sg13_lv_nmos 1]
    }]
    set result [beibias::sweep::run $blocks $folder/runs 1]
    set back [lmap path [dict get $result paths] {beibias::sweep::read_rows $path}]
    list [llength [dict get $result seconds]] [lmap item $back {expr {[dict get $item header] in $blocks}}] \
        [lmap item $back {llength [dict get $item rows]}]
} -result {1 {1 1} {151 151}}

test rows-missing {a missing sweep result fails} -body {
    beibias::sweep::read_rows $folder/nothere.rows
} -returnCodes error -result {sweep result build/tests/sweep/nothere.rows is missing}

test rows-no-header {a sweep result without its header fails} -body {
    beibias::sweep::read_rows [write_text $folder/headless.rows "row 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8 9\n"]
} -returnCodes error -result {sweep result build/tests/sweep/headless.rows has no single header}

test rows-garbled {a sweep result with a garbled row fails} -body {
    beibias::sweep::read_rows [write_text $folder/garbled.rows \
        "[list header $point]\nrow 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8 x\n"]
} -returnCodes error -result {sweep result build/tests/sweep/garbled.rows: unparsed value 'x' in line: row 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8 x}

test rows-short {a sweep result with a row short of a value fails} -body {
    beibias::sweep::read_rows [write_text $folder/short.rows \
        "[list header $point]\nrow 0.3 1e-8 2e-7 1e-9 1 2 3 4 5 6 7 8\n"]
} -returnCodes error -match glob -result {sweep result build/tests/sweep/short.rows: a 'row' line holds 12 values where 13 belong: *}

cleanupTests
