source [file join [file dirname [info script]] helpers.tcl]

set cases tests/cases/crossings
set band {60.0 160.0}

# Run text of one dc deck with the given output currents
proc run_text {currents {supply 269.9}} {
    set lines {"Circuit: bias100n dc bench" "No. of Data Rows : 121"}
    foreach current $currents {
        lappend lines "iout_na = $current"
    }
    lappend lines "isupply_na = $supply"
    return "[join $lines \n]\n"
}

proc point {process temp vdd vout} {
    return [dict create process $process res typ cap typ temp $temp vdd $vdd vout $vout]
}

proc result {point currents} {
    return [dict create point $point outputs $currents supply 270.0]
}

proc picked {entry} {
    return [list [beibias::crossings::name [dict get $entry point]] [dict get $entry output] \
        [dict get $entry current]]
}

set eight {91.9 91.8 91.9 91.9 91.8 91.9 91.9 91.8}

# POINTS
test crossings-points {five processes, three resistor and three capacitor corners, eight points each} -body {
    set points [beibias::crossings::points]
    set names [lmap point $points {beibias::crossings::name $point}]
    list [llength $points] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end]
} -result {360 360 tt_typ_typ_-40_1.08_0.2 fs_wcs_wcs_125_1.32_0.6}

# LIMITS
test crossings-band {the iout row of the specification} -body {
    beibias::crossings::band signoff/bias100n.limits.toml
} -result {60.0 160.0}

test crossings-band-missing {a missing limits file fails} -body {
    beibias::crossings::band $cases/nosuch.toml
} -returnCodes error -match glob -result {limits file * is missing}

test crossings-band-no-row {a limits file without the iout row fails} -body {
    beibias::crossings::band $cases/no_iout.toml
} -returnCodes error -match glob -result {*: the iout row has no min}

test crossings-band-garbled {a limit that is not a number fails} -body {
    beibias::crossings::band $cases/garbled_max.toml
} -returnCodes error -match glob -result {*: the iout row has max '160 nA'}

# JUDGING
test crossings-lower-limit {60 nA holds, 59.99 nA fails} -body {
    list [beibias::crossings::holds 60 $band] [beibias::crossings::holds 59.99 $band]
} -result {1 0}

test crossings-upper-limit {160 nA holds, 160.01 nA fails} -body {
    list [beibias::crossings::holds 160 $band] [beibias::crossings::holds 160.01 $band]
} -result {1 0}

test crossings-zero {no current and a reversed current fail} -body {
    list [beibias::crossings::holds 0 $band] [beibias::crossings::holds -91.9 $band] \
        [expr {[beibias::crossings::margin -91.9 $band] < [beibias::crossings::margin 0 $band]}]
} -result {0 0 1}

test crossings-judge-limits {points just inside hold, points just past fail} -body {
    set judged [beibias::crossings::judge [list \
        [result [point tt -40 1.08 0.2] {60 91 91 91 91 91 91 160}] \
        [result [point tt -40 1.08 0.6] {59.99 91 91 91 91 91 91 91}] \
        [result [point tt 125 1.32 0.2] {91 91 91 91 91 91 91 160.01}]] $band]
    list [dict get $judged points] [lmap entry [dict get $judged failing] {picked $entry}] \
        [dict get $judged crossings tt_typ_typ failing]
} -result {3 {{tt_typ_typ_-40_1.08_0.6 1 59.99} {tt_typ_typ_125_1.32_0.2 8 160.01}} 2}

test crossings-judge-orders {least, greatest and worst with unequal values in both orders} -body {
    set low [result [point ss -40 1.08 0.6] {88.8 88.7 88.8 88.8 88.8 88.8 88.8 88.8}]
    set high [result [point ff 125 1.32 0.2] {112.1 112.1 112.1 112.1 112.1 112.1 150.2 112.1}]
    set picks {}
    foreach results [list [list $low $high] [list $high $low]] {
        set judged [beibias::crossings::judge $results $band]
        lappend picks [lmap field {least greatest worst} {picked [dict get $judged $field]}]
    }
    set picks
} -result {{{ss_typ_typ_-40_1.08_0.6 2 88.7} {ff_typ_typ_125_1.32_0.2 7 150.2} {ff_typ_typ_125_1.32_0.2 7 150.2}}\
    {{ss_typ_typ_-40_1.08_0.6 2 88.7} {ff_typ_typ_125_1.32_0.2 7 150.2} {ff_typ_typ_125_1.32_0.2 7 150.2}}}

test crossings-judge-worst-low {the worst is the one nearest a limit as a ratio, here the lower, in both orders} -body {
    set low [result [point ff 125 1.08 0.6] {66.5 70 70 70 70 70 70 70}]
    set high [result [point ss -40 1.32 0.2] {139.8 130 130 130 130 130 130 130}]
    list [picked [dict get [beibias::crossings::judge [list $low $high] $band] worst]] \
        [picked [dict get [beibias::crossings::judge [list $high $low] $band] worst]]
} -result {{ff_typ_typ_125_1.08_0.6 1 66.5} {ff_typ_typ_125_1.08_0.6 1 66.5}}

test crossings-judge-per-crossing {each crossing keeps its own least and greatest} -body {
    set judged [beibias::crossings::judge [list \
        [result [point tt -40 1.08 0.2] {91 92 91 91 91 91 91 91}] \
        [result [point sf 125 1.32 0.6] {101 101 101 99 101 101 101 101}] \
        [result [point tt 125 1.32 0.6] {100 100 100 100 100 100 100 99.5}]] $band]
    set rows [dict get $judged crossings]
    list [dict keys $rows] [picked [dict get $rows tt_typ_typ least]] [picked [dict get $rows tt_typ_typ greatest]] \
        [picked [dict get $rows sf_typ_typ least]] [dict get $rows tt_typ_typ points]
} -result {{tt_typ_typ sf_typ_typ} {tt_typ_typ_-40_1.08_0.2 1 91} {tt_typ_typ_125_1.32_0.6 1 100} {sf_typ_typ_125_1.32_0.6 4 99} 2}

test crossings-judge-seven {a point with seven outputs fails} -body {
    beibias::crossings::judge [list [result [point tt -40 1.08 0.2] [lrange $eight 1 end]]] $band
} -returnCodes error -result {tt_typ_typ_-40_1.08_0.2 has 7 output currents where 8 belong}

test crossings-judge-garbled {an output that is not a number fails} -body {
    beibias::crossings::judge [list [result [point tt -40 1.08 0.2] [lreplace $eight 2 2 nan]]] $band
} -returnCodes error -result {output 3 at tt_typ_typ_-40_1.08_0.2 is 'nan', not a number}

test crossings-judge-empty {no results fail} -body {
    beibias::crossings::judge {} $band
} -returnCodes error -result {no results to judge}

# RUN TEXT
test crossings-currents {eight output currents in order and the supply} -body {
    set found [beibias::crossings::currents [run_text {91.9 91.8 91.7 91.6 91.5 91.4 91.3 91.2}]]
    list [dict get $found outputs] [dict get $found supply]
} -result {{91.9 91.8 91.7 91.6 91.5 91.4 91.3 91.2} 269.9}

test crossings-currents-seven {a run with seven output currents fails} -body {
    beibias::crossings::currents [run_text [lrange $eight 1 end]]
} -returnCodes error -result {7 output currents where 8 belong}

test crossings-currents-nine {a run with nine output currents fails} -body {
    beibias::crossings::currents [run_text [concat $eight 91.9]]
} -returnCodes error -result {9 output currents where 8 belong}

test crossings-currents-nan {an output current of nan fails} -body {
    beibias::crossings::currents [run_text [lreplace $eight 4 4 nan]]
} -returnCodes error -result {unparsed output current 'nan'}

test crossings-currents-word {an output current that is a word fails} -body {
    beibias::crossings::currents [run_text [lreplace $eight 0 0 abc]]
} -returnCodes error -result {unparsed output current 'abc'}

test crossings-currents-empty {an output line without a value fails} -body {
    beibias::crossings::currents [run_text [lreplace $eight 7 7 {}]]
} -returnCodes error -result {unparsed output current ''}

test crossings-currents-no-supply {a run without the supply current fails} -body {
    beibias::crossings::currents [string map {"isupply_na = 269.9\n" ""} [run_text $eight]]
} -returnCodes error -result {0 supply currents where 1 belongs}

test crossings-currents-garbled-supply {a supply current that is not a number fails} -body {
    beibias::crossings::currents [run_text $eight inf]
} -returnCodes error -result {unparsed supply current 'inf'}

# DECKS
test crossings-deck {corner lines after the title, the netlist, the temperature and both values} -body {
    set text [beibias::crossings::deck benches/dc.sp cells/bias100n.spice \
        [dict create process ss res wcs cap bcs temp -40 vdd 1.08 vout 0.6]]
    set lines [split $text \n]
    list [lrange $lines 0 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines 7] \
        [regexp {\{v(dd|out)\}} $text] [regexp -all {min\(0\.6, v\(vdd\)\)} $text]
} -result [list {{bias100n dc bench} {.lib cornerMOSlv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_bcs}} \
    ".include [file normalize cells/bias100n.spice]" {.temp -40} {vdd vdd 0 1.08} 0 8]

test crossings-deck-missing-bench {a missing bench fails} -body {
    beibias::crossings::deck $cases/nosuch.sp cells/bias100n.spice [point tt -40 1.08 0.2]
} -returnCodes error -match glob -result {bench * is missing}

test crossings-deck-missing-netlist {a missing netlist fails} -body {
    beibias::crossings::deck benches/dc.sp $cases/nosuch.spice [point tt -40 1.08 0.2]
} -returnCodes error -match glob -result {netlist * is missing}

test crossings-deck-no-vout {a bench without its output value fails} -body {
    beibias::crossings::deck $cases/no_vout.sp cells/bias100n.spice [point tt -40 1.08 0.2]
} -returnCodes error -match glob -result {bench * has no {vout} to put the point's value in}

test crossings-deck-unknown-process {a process that the kit lacks fails} -body {
    beibias::crossings::deck benches/dc.sp cells/bias100n.spice [point xx -40 1.08 0.2]
} -returnCodes error -match glob -result {unknown process corner 'xx'*}

# REPORT
test crossings-report {one row a crossing, and a failing point listed} -body {
    set judged [beibias::crossings::judge [list \
        [result [point tt -40 1.08 0.2] {60 91 91 91 91 91 91 91}] \
        [result [point tt 125 1.32 0.6] {91 91 91 91 91 91 91 160.01}]] $band]
    set lines [beibias::crossings::report $judged $band]
    list [lindex $lines 2] [lsearch -inline $lines {Worst point*}] [lindex $lines end]
} -result {{| tt | typ | typ | 60.00 | -40 C, 1.08 V, 0.2 V out, output 1 | 160.01 | 125 C, 1.32 V, 0.6 V out, output 8 | 1 of 2 |}\
    {Worst point (nearest a limit or farthest past it, as a ratio): tt_typ_typ_125_1.32_0.6, output 8, 160.01 nA.}\
    {| tt_typ_typ_125_1.32_0.6 | 8 | 160.01 |}}

test crossings-csv {one line a point and output} -body {
    set lines [beibias::crossings::csv [list [result [point tt -40 1.08 0.2] [lreplace $eight 7 7 59.99]]] $band]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {9 tt,typ,typ,-40,1.08,0.2,1,91.9,1 tt,typ,typ,-40,1.08,0.2,8,59.99,0}

# STUDY
test crossings-run {one short run at ff, wcs, 125 C, 1.08 V, 0.6 V out} -body {
    set folder [scratch crossings]
    set result [beibias::crossings::run benches/dc.sp cells/bias100n.spice signoff/bias100n.limits.toml \
        $folder/study 1 [list [dict create process ff res wcs cap wcs temp 125 vdd 1.08 vout 0.6]]]
    set least [dict get $result least current]
    list [dict get $result points] [llength [dict get $result failing]] [expr {$least > 70 && $least < 80}] \
        [llength [split [string trim [beibias::read_file $folder/study/crossings.csv]] \n]] \
        [file exists $folder/study/report.md]
} -result {1 0 1 9 1}

test crossings-run-missing-netlist {a missing netlist fails before any run} -body {
    set folder [scratch crossings_missing]
    beibias::crossings::run benches/dc.sp $cases/nosuch.spice signoff/bias100n.limits.toml $folder/study 1 \
        [list [point tt -40 1.08 0.2]]
} -returnCodes error -match glob -result {netlist * is missing}

cleanupTests
