source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch tables]
set cases tests/cases/tables
set boltzmann 1.380649e-23
set charge 1.602176634e-19

proc within {value reference tolerance} {
    set error [expr {abs($value / $reference - 1.0)}]
    if {$error > $tolerance} {
        return "off by [format %.2f [expr {100 * $error}]] %: $value against $reference"
    }
    return ok
}

# The small case table with its blocks and rows in reverse order.
proc reversed_table {source target} {
    set head {}
    set blocks {}
    foreach line [split [string trim [beibias::read_file $source]] \n] {
        if {[string match "block *" $line]} {
            lappend blocks [list $line]
        } elseif {[string is double -strict [lindex $line 0]]} {
            lset blocks end [linsert [lindex $blocks end] 1 $line]
        } else {
            lappend head $line
        }
    }
    set channel [open $target w]
    puts $channel [join [concat $head {*}[lreverse $blocks]] \n]
    close $channel
    return $target
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set small [beibias::tables::read_table $cases/small.table]
set reversed [beibias::tables::read_table [reversed_table $cases/small.table $folder/reversed.table]]

# INTERPOLATION ON THE CASE TABLE
# At l 2, vds 0.4 and ID/W 10^-7.5 each of the four blocks weighs 1/4. VGS
# is 0.25, 0.29995, 0.23 and 0.27 in them (the l 4, vds 0.2 block sits 0.5995
# of the way from 2e-9 to 2e-7), so 0.262487 V; gm/ID is 24, 22.8062, 24 and
# 24, so 23.7015; the fit band is the least of the four, 1e5 Hz.
test interpolation-hand {a point between every axis against the hand value} -body {
    set values [beibias::tables::lookup_in $small 0.4 2 [expr {pow(10, -7.5)}]]
    list [format %.6f [dict get $values vgs]] [format %.4f [dict get $values gm_id]] \
        [dict get $values fit_hz]
} -result {0.262487 23.7015 100000.0}

test interpolation-integer {an integer length between integer grid lines weighs as its real value} -body {
    set table [beibias::tables::cached [beibias::tables::path general sg13_lv_nmos tt 27]]
    expr {[dict get [beibias::tables::lookup_in $table 0.8 3 2e-7] gm_id]
        == [dict get [beibias::tables::lookup_in $table 0.8 3.0 2e-7] gm_id]}
} -result 1

test interpolation-grid {a point on every grid line returns its row} -body {
    set values [beibias::tables::lookup_in $small 0.6 4 1e-8]
    list [dict get $values vgs] [dict get $values gm_gds] [dict get $values gamma]
} -result {0.22 54.0 0.66}

test order-reversed {blocks and rows in reverse order give the same lookups} -body {
    set points {{0.4 2 3e-8} {0.2 1 1e-9} {0.6 4 1e-7} {0.3 3 5e-9}}
    set differ {}
    foreach point $points {
        set forward [beibias::tables::lookup_in $small {*}$point]
        set backward [beibias::tables::lookup_in $reversed {*}$point]
        dict for {key value} $forward {
            if {abs($value - [dict get $backward $key]) > 1e-12 * abs($value)} {
                lappend differ "$point $key"
            }
        }
    }
    set differ
} -result {}

# BOUNDS
# The ID/W range of a point is that of its neighbour blocks, here 1e-9 to
# 1e-7 at l 2 and vds 0.4.
foreach {name arguments message} {
    idw-low      {0.4 2 0.999e-9}  {, l 1, vds 0.2: ID/W 0.999e-9 A/um is below the least 1e-9 A/um}
    idw-high     {0.4 2 1.001e-7}  {, l 1, vds 0.2: ID/W 1.001e-7 A/um is above the greatest 1e-7 A/um}
    length-low   {0.4 0.999 1e-8}  {: l 0.999 is below the least l 1}
    length-high  {0.4 4.004 1e-8}  {: l 4.004 is above the greatest l 4}
    drain-low    {0.1998 2 1e-8}   {: vds 0.1998 is below the least vds 0.2}
    drain-high   {0.6006 2 1e-8}   {: vds 0.6006 is above the greatest vds 0.6}
    idw-negative {0.4 2 -1e-8}     {: ID/W '-1e-8' is not a positive number}
    idw-nan      {0.4 2 nan}       {: ID/W 'nan' is not a positive number}
} {
    test bound-$name "a lookup just past a bound stops ($name)" -body {
        beibias::tables::lookup_in $small {*}$arguments
    } -returnCodes error -match glob -result "lookup*sg13_lv_nmos tt 27 C$message"
}

test bound-inside {the bounds themselves are inside the table} -body {
    set values [beibias::tables::lookup_in $small 0.6 4 1e-7]
    dict get $values vgs
} -result 0.32

test bound-names-block {a miss in one neighbour block names that block} -body {
    beibias::tables::lookup_in $small 0.2 4 1.5e-10
} -returnCodes error -result {lookup outside the table in sg13_lv_nmos tt 27 C, l 4, vds 0.2: ID/W 1.5e-10 A/um is below the least 2e-10 A/um}

# READER
test table-missing {a table that was never built stops with its path} -setup {
    set saved $beibias::tables::folder
    set beibias::tables::folder [file join $folder empty]
} -body {
    beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 1 1e-8
} -cleanup {
    set beibias::tables::folder $saved
} -returnCodes error -result {table build/tests/tables/empty/general/sg13_lv_nmos_tt_27.table is missing; make tables builds it}

test table-temperature {a temperature that was not swept stops with the swept ones} -body {
    beibias::tables::lookup general sg13_lv_nmos tt 85 0.6 1 1e-8
} -returnCodes error -result {no table at 85 C: the tables hold -40, 27, 125 C}

test table-kind {an unknown table kind stops} -body {
    beibias::tables::lookup stacked sg13_lv_nmos tt 27 0.6 1 1e-8
} -returnCodes error -result {unknown table kind 'stacked' (known: general, unit)}

test command-table-empty {the table command without a group is refused} -body {
    set status [catch {exec tclsh beibias/beibias table build/sweeps build/tables 2>@1} output]
    list $status [string match "usage: *" $output]
} -result {1 1}

test table-short-row {a row with a value missing stops the reader} -body {
    set text [string map {"0.20 1e-8 28 24 2e-10 1.0 0.7 1e8" "0.20 1e-8 28 24 2e-10 1.0 0.7"} \
        [beibias::read_file $cases/small.table]]
    beibias::tables::read_table [write_text $folder/short.table $text]
} -returnCodes error -match glob -result {line 14 of *short.table holds 7 values where 8 belong}

test table-garbled-value {a value that is no number stops the reader} -body {
    set text [string map {"0.20 1e-8 28 24" "0.20 1e-8 28 nan"} [beibias::read_file $cases/small.table]]
    beibias::tables::read_table [write_text $folder/garbled.table $text]
} -returnCodes error -match glob -result {unparsed value 'nan' on line 14 of *}

test table-rows-lost {a block that holds fewer rows than announced stops the reader} -body {
    set text [string map {"0.30 1e-7 20 28 3e-10 1.0 0.8 1e7\n" ""} [beibias::read_file $cases/small.table]]
    beibias::tables::read_table [write_text $folder/lost.table $text]
} -returnCodes error -match glob -result {a block of * holds 2 rows where 3 are announced}

test table-unknown-corner {a lookup at an unknown corner stops} -body {
    beibias::tables::lookup general sg13_lv_nmos nocorner 27 0.6 1 1e-8
} -returnCodes error -result {unknown process corner 'nocorner': cornerMOSlv.lib has ff, fs, sf, ss, tt}

# NOISE FIT
test fit-recovers {a spectrum of A/f^alpha + B gives back its terms} -body {
    set frequencies $beibias::sweep::frequencies
    set spectrum [lmap f $frequencies {expr {3e-20 / pow($f, 1.1) + 2e-25}}]
    lassign [beibias::tables::fit $frequencies $spectrum] a alpha b top
    list [within $a 3e-20 0.005] [format %.3f $alpha] [within $b 2e-25 0.005] $top
} -result {ok 1.100 ok 1e8}

test fit-drops-lift {a spectrum lifted at high frequency is fitted below the lift} -body {
    set frequencies $beibias::sweep::frequencies
    set spectrum [lmap f $frequencies {expr {1e-23 / $f + 2e-26 * (1 + ($f / 3e6) ** 2)}}]
    lassign [beibias::tables::fit $frequencies $spectrum] a alpha b top
    list [within $a 1e-23 0.01] [within $b 2e-26 0.01] $top
} -result {ok ok 1e5}

test fit-negative {a negative density stops the fit} -body {
    beibias::tables::fit {1 10 100 1e3 1e4} {1e-20 1e-21 -1e-22 1e-23 1e-24}
} -returnCodes error -match glob -result {*positive frequencies and densities*}

test fit-short {too few frequencies stop the fit} -body {
    beibias::tables::fit {1 10 100} {1e-20 1e-21 1e-22}
} -returnCodes error -match glob -result {a noise fit needs at least 5 frequencies*}

# BUILDER
# Rows of a made-up NMOS: weak inversion near 25 per volt with a white floor
# of 2qI, and a bottom row where leakage lifts the current again.
proc made_up_rows {} {
    set rows {}
    foreach {vgs current gm_id} {
        0.0 2e-10 24  0.1 1e-10 24  0.2 1e-9 25  0.3 1e-8 24  0.4 1e-7 20  0.5 1e-6 12
        0.6 3e-6 8
    } {
        set gm [expr {$gm_id * $current}]
        set spectrum [lmap f $beibias::sweep::frequencies {
            expr {1e-12 * $gm * $gm / $f + 2 * $::charge * $current}
        }]
        lappend rows [list $vgs $current $gm [expr {$gm / 50.0}] {*}$spectrum]
    }
    return $rows
}

set header {kind general device sg13_lv_nmos corner tt temp 27 vds 0.6 w 1.0 l 0.5 fingers 1 stack 1}

test builder-leakage-floor {the table ends where the current stops falling with VGS} -body {
    set block [beibias::tables::block $header [made_up_rows]]
    lmap row $block {lindex $row 0}
} -result {0.1 0.2 0.3 0.4 0.5 0.6}

test builder-orders {rows given in rising and in falling VGS build the same block} -body {
    expr {[beibias::tables::block $header [made_up_rows]]
        eq [beibias::tables::block $header [lreverse [made_up_rows]]]}
} -result 1

test builder-area {flicker is normalised once by the gate area of the header} -body {
    set block [beibias::tables::block $header [made_up_rows]]
    set wide [beibias::tables::block [dict replace $header w 2.0 stack 3] [made_up_rows]]
    format %.3f [expr {[lindex $wide 2 4] / [lindex $block 2 4]}]
} -result 6.000

test builder-gamma {gamma of a 2qI floor is 1/(2 UT gm/ID)} -body {
    set row [lindex [beibias::tables::block $header [made_up_rows]] 1]
    set hand [expr {$charge / (2 * $boltzmann * 300.15 * [lindex $row 2])}]
    within [lindex $row 6] $hand 0.005
} -result ok

test builder-leakage {rows below half the peak gm/ID on the weak side are dropped} -body {
    set rows [made_up_rows]
    lset rows 1 2 [expr {[lindex $rows 1 2] / 3.0}]
    lmap row [beibias::tables::block $header $rows] {lindex $row 0}
} -result {0.2 0.3 0.4 0.5 0.6}

test builder-above-kt {a gm/ID above q/kT, which channel current cannot reach, ends the table} -body {
    set rows [made_up_rows]
    lset rows 2 2 [expr {45.0 * [lindex $rows 2 1]}]
    lmap row [beibias::tables::block $header $rows] {lindex $row 0}
} -result {0.3 0.4 0.5 0.6}

test builder-fit-fails {a spectrum that the fit cannot follow on 1 Hz to 10 kHz ends the table} -body {
    set rows [made_up_rows]
    set bent [lreplace [lindex $rows 2] 6 6 [expr {3.0 * [lindex $rows 2 6]}]]
    lset rows 2 $bent
    lmap row [beibias::tables::block $header $rows] {lindex $row 0}
} -result {0.3 0.4 0.5 0.6}

test builder-negative-gm-top {rows at the top of VGS with negative gm are left out, not read as the end} -body {
    set rows [made_up_rows]
    foreach {vgs current} {0.7 2.9e-6 0.8 2.7e-6} {
        set gm [expr {-0.1 * $current}]
        lappend rows [lreplace [lindex $rows end] 0 3 $vgs $current $gm [expr {abs($gm) / 50.0 + 1e-9}]]
    }
    lmap row [beibias::tables::block $header $rows] {lindex $row 0}
} -result {0.1 0.2 0.3 0.4 0.5 0.6}

test builder-too-few {a sweep with fewer than two valid rows stops the builder} -body {
    beibias::tables::block $header [lrange [made_up_rows] end end]
} -returnCodes error -result {sweep sg13_lv_nmos_tt_27_vds0.6_l0.5 has fewer than two rows in its valid range}

# BUILT TABLES AGAINST A SECOND SIMULATION
# Every kind of table entry at one point, against the model's own operating
# point: ID, gm and gds, and sfl and sid for the flicker and thermal terms.
set direct [beibias::spice::run $cases/nmos_op.sp [file join $folder nmos_op] {ids gm gds sfl sid}]

test entry-direct-op {an entry of the general table against a direct op, within 1 %} -body {
    dict with direct {}
    set values [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 1 $ids]
    list [within [dict get $values vgs] 0.45 0.01] \
        [within [dict get $values gm_id] [expr {$gm / $ids}] 0.01] \
        [within [dict get $values gm_gds] [expr {$gm / $gds}] 0.01] \
        [within [dict get $values flicker] [expr {$sfl * 1.0 * 1.0 / ($gm * $gm)}] 0.01] \
        [within [dict get $values gamma] [expr {$sid / (4 * $boltzmann * 300.15 * $gm)}] 0.01]
} -result {ok ok ok ok ok}

set stack [beibias::spice::run $cases/pmos_stack_op.sp [file join $folder pmos_stack_op] {vsg gm_id}]

test stack-direct-op {a stack of four PMOS leaf fingers at 100 nA against a direct op} -body {
    set vsg [dict get $stack vsg]
    set values [beibias::tables::lookup unit sg13_lv_pmos tt 27 $vsg 4 1e-7]
    list [within [dict get $values vgs] $vsg 0.01] [within [dict get $values gm_id] [dict get $stack gm_id] 0.02]
} -result {ok ok}

test negative-vgs {an NMOS of L 4 um at 5 nA/um and 125 C returns a negative VGS} -body {
    lmap corner {tt ff} {
        expr {[dict get [beibias::tables::lookup general sg13_lv_nmos $corner 125 0.6 4 5e-9] vgs] < 0}
    }
} -result {1 1}

# A factor of 2 in gamma lies far outside the 15 %, and so does a 2x error.
test gamma-weak {gamma in weak inversion against 1/(2 UT gm/ID), within 15 %} -body {
    set values [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 1 1e-9]
    set hand [expr {$charge / (2 * $boltzmann * 300.15 * [dict get $values gm_id])}]
    list [expr {[dict get $values gm_id] > 25}] [within [dict get $values gamma] $hand 0.15] \
        [string match "off by*" [within [expr {2 * [dict get $values gamma]}] $hand 0.15]]
} -result {1 ok 1}

test flicker-area {flicker per unit gate area at L 0.5 and 4 um lies within 2x} -body {
    set short [dict get [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 0.5 1e-8] flicker]
    set long [dict get [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 4 1e-8] flicker]
    expr {max($short, $long) / min($short, $long) < 2.0}
} -result 1

test bound-stack {a stack count just past either end of the unit table stops} -body {
    set messages {}
    foreach count {0.99 32.02} {
        catch {beibias::tables::lookup unit sg13_lv_nmos tt 27 0.6 $count 1e-7} message
        lappend messages $message
    }
    set messages
} -result {{lookup outside the table in sg13_lv_nmos tt 27 C: stack 0.99 is below the least stack 1} {lookup outside the table in sg13_lv_nmos tt 27 C: stack 32.02 is above the greatest stack 32}}

# AGAINST TODAY'S TABLES AND A FULL NOISE RUN
# Misses of the built tables against a list of entries, each "kind device
# corner temp vds geometry vgs" and its values, as text naming the entry.
proc entry_misses {tables fixture columns tolerance} {
    set misses {}
    set count 0
    foreach line [split [beibias::read_file $fixture] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        incr count
        lassign $line kind device corner temp vds geometry vgs
        set expected [lrange $line 7 end]
        set where "$kind $device $corner $temp vds $vds geometry $geometry vgs $vgs"
        set path [file join $tables $kind [string map {- m} ${device}_${corner}_$temp].table]
        if {[catch {beibias::tables::read_table $path} table]} {
            lappend misses "$where: $table"
            continue
        }
        set axis [expr {$kind eq "general" ? "l" : "stack"}]
        if {[catch {beibias::tables::find_block [dict get $table blocks] $axis $geometry $vds $path} block]} {
            lappend misses "$where: $block"
            continue
        }
        set row [lsearch -inline -real -index 0 [dict get $block rows] $vgs]
        if {$row eq ""} {
            lappend misses "$where: no row"
            continue
        }
        foreach column $columns value $expected {
            set index [lsearch $beibias::tables::columns $column]
            set seen [lindex $row $index]
            if {abs($seen / $value - 1.0) > $tolerance} {
                lappend misses "$where: $column [format %.6g $seen] against [format %.6g $value]"
            }
        }
    }
    if {$count == 0} {
        lappend misses "no entries in $fixture"
    }
    return $misses
}

# A case table folder holding the small table as the general NMOS table at tt, 27 C.
set case_tables [file join $folder case_tables]
file mkdir [file join $case_tables general]
file copy -force $cases/small.table [file join $case_tables general sg13_lv_nmos_tt_27.table]
set fixture_cases [write_text $folder/entries.txt [join {
    "# hand-written entries of the small table, one just inside and one just past the limit in each column"
    "general sg13_lv_nmos tt 27 0.2 1 0.10 1.0009e-9 29.973 20.018"
    "general sg13_lv_nmos tt 27 0.2 1 0.20 1.0011e-8 27.9692 24.0264"
} \n]\n]

test entries-limits {an entry 0.09 % off passes and one 0.11 % off fails, in each column} -body {
    entry_misses $case_tables $fixture_cases {idw gm_id gm_gds} 0.001
} -result {{general sg13_lv_nmos tt 27 vds 0.2 geometry 1 vgs 0.20: idw 1e-08 against 1.0011e-08} {general sg13_lv_nmos tt 27 vds 0.2 geometry 1 vgs 0.20: gm_id 28 against 27.9692} {general sg13_lv_nmos tt 27 vds 0.2 geometry 1 vgs 0.20: gm_gds 24 against 24.0264}}

test entries-missing {an entry outside a block's rows and a table never built are misses} -body {
    set path [write_text $folder/entries_missing.txt [join {
        "general sg13_lv_nmos tt 27 0.2 1 0.05 1e-9 1 1"
        "general sg13_lv_nmos tt 125 0.2 1 0.25 1e-9 1 1"
    } \n]\n]
    set misses [entry_misses $case_tables $path {idw gm_id gm_gds} 0.001]
    list [llength $misses] [lindex $misses 0] [string match "*sg13_lv_nmos_tt_125.table is missing*" [lindex $misses 1]]
} -result {2 {general sg13_lv_nmos tt 27 vds 0.2 geometry 1 vgs 0.05: no row} 1}

test entries-empty {a list without entries fails} -body {
    entry_misses $case_tables $folder/nothere.txt {idw gm_id gm_gds} 0.001
} -result {{no entries in build/tests/tables/nothere.txt}}

# tests/cases/tables/entries_bf21ba0.txt holds 214 entries of the tables of
# commit bf21ba0, which ran one deck a block with op and tf at every point.
test entries-coverage {the list covers both devices, three corners, three temperatures, two drains and a stack} -body {
    set entries [lsearch -all -inline -not -glob [split [string trim [beibias::read_file $cases/entries_bf21ba0.txt]] \n] "#*"]
    list [llength $entries] [lsort -unique [lmap entry $entries {lindex $entry 1}]] \
        [lsort -unique [lmap entry $entries {lindex $entry 2}]] [lsort -unique -integer [lmap entry $entries {lindex $entry 3}]] \
        [lsort -unique [lmap entry $entries {lindex $entry 4}]] [lsort -unique [lmap entry $entries {lrange $entry 0 0}]] \
        [lsort -unique [lmap entry $entries {expr {[lindex $entry 0] eq "unit" ? [lindex $entry 5] : [continue]}}]]
} -result {214 {sg13_lv_nmos sg13_lv_pmos} {ff ss tt} {-40 27 125} {0.2 1.0} {general unit} 4}

test entries-bf21ba0 {ID/W, gm/ID and gm/gds of the built tables lie within 0.1 % of those of commit bf21ba0} -body {
    entry_misses build/tables $cases/entries_bf21ba0.txt {idw gm_id gm_gds} 0.001
} -result {}

# tests/cases/tables/noise_full_*.txt hold the flicker and gamma columns of
# one unit table of each device built with .noise at every gate voltage.
proc noise_misses {kind device corner temp fixture} {
    set table [beibias::tables::cached [beibias::tables::path $kind $device $corner $temp]]
    set axis [expr {$kind eq "general" ? "l" : "stack"}]
    set reference [dict create]
    foreach line [split [beibias::read_file $fixture] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line vds geometry vgs flicker gamma
        dict set reference [list [expr {double($vds)}] [expr {double($geometry)}] [format %.2f $vgs]] [list $flicker $gamma]
    }
    if {[dict size $reference] == 0} {
        return [list "no rows in $fixture"]
    }
    set misses {}
    foreach block [dict get $table blocks] {
        foreach row [dict get $block rows] {
            set key [list [expr {double([dict get $block vds])}] [expr {double([dict get $block $axis])}] \
                [format %.2f [lindex $row 0]]]
            if {![dict exists $reference $key]} {
                lappend misses "$key: row not in the full noise run"
                continue
            }
            lassign [dict get $reference $key] flicker gamma
            dict unset reference $key
            foreach name {flicker gamma} index {4 6} {
                set error [expr {abs([lindex $row $index] / [set $name] - 1.0)}]
                if {$error > 0.01} {
                    lappend misses "$key: $name off by [format %.2f [expr {100 * $error}]] %"
                }
            }
        }
    }
    foreach key [dict keys $reference] {
        lappend misses "$key: row of the full noise run not in the table"
    }
    return $misses
}

test noise-limits {flicker and gamma just past 1 % fail, just inside pass, and rows on one side only fail} -setup {
    set saved $beibias::tables::folder
    set beibias::tables::folder $case_tables
} -body {
    set path [write_text $folder/noise_small.txt [join {
        "# hand-written from the small table"
        "0.2 1 0.10 1.0099e-10 0.6"
        "0.2 1 0.20 2.0203e-10 0.7"
        "0.2 1 0.30 3e-10 0.79199"
        "0.2 1 0.40 3e-10 0.8"
    } \n]\n]
    set misses [noise_misses general sg13_lv_nmos tt 27 $path]
    list [llength $misses] [lrange $misses 0 2] [lindex $misses end]
} -cleanup {
    set beibias::tables::folder $saved
} -result {12 {{0.2 1.0 0.20: flicker off by 1.00 %} {0.2 1.0 0.30: gamma off by 1.01 %} {0.2 4.0 0.14: row not in the full noise run}} {0.2 1.0 0.40: row of the full noise run not in the table}}

test noise-empty {a full noise run without rows fails} -setup {
    set saved $beibias::tables::folder
    set beibias::tables::folder $case_tables
} -body {
    noise_misses general sg13_lv_nmos tt 27 [write_text $folder/noise_empty.txt "# nothing\n"]
} -cleanup {
    set beibias::tables::folder $saved
} -result {{no rows in build/tests/tables/noise_empty.txt}}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test noise-interpolated-$device "flicker and gamma of the unit $device table at tt, 27 C lie within 1 % of .noise at every gate voltage" -body {
        noise_misses unit $device tt 27 $cases/noise_full_unit_${device}_tt_27.txt
    } -result {}
}

# COMMAND
test command-lookup {the lookup command prints every column but ID/W} -body {
    set lines [split [exec tclsh beibias/beibias lookup general sg13_lv_nmos tt 27 0.6 1 1e-8] \n]
    lmap line $lines {lindex $line 0}
} -result {vgs gm_id gm_gds flicker alpha gamma fit_hz}

test command-outside {a lookup outside the table exits with 1 and the bound} -body {
    set status [catch {exec tclsh beibias/beibias lookup general sg13_lv_nmos tt 27 0.6 12 1e-8 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {beibias: lookup outside the table in sg13_lv_nmos tt 27 C: l 12 is above the greatest l 10}}

cleanupTests
