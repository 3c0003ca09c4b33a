source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch predict]
set cases tests/cases/noise_devices
set boltzmann 1.380649e-23

proc agrees {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# HAND PRODUCT (R10)
# The calculator's terms with the table's values at one point: gm^2 times
# Kf/(WLCox f) at 1 Hz, falling as f^alpha, plus 4kT gamma gm at 27 C.
proc hand_density {values current w l frequency} {
    set gm [expr {[dict get $values gm_id] * $current}]
    set flicker [expr {$gm * $gm * [beibias::noise::flicker [dict get $values flicker] 1.0 $w $l 1.0]
        / pow($frequency, [dict get $values alpha])}]
    set white [beibias::noise::drain $gm [dict get $values gamma] 300.15]
    return [expr {sqrt($flicker + $white)}]
}

test hand-single {one device, 1 Hz and 10 kHz within 1 %} -body {
    set case {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 0.7 id 100e-9}
    set prediction [beibias::predict::device $case]
    set values [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 0.7 5e-8]
    lmap frequency {1 1e4} {
        agrees [dict get $prediction spots $frequency] [hand_density $values 100e-9 2 0.7 $frequency] 0.01
    }
} -result {1 1}

# The leaf NMOS finger is W 2 um, L 5 um, so a stack of 3 is 30 um^2.
test hand-stack {a stack of three fingers as one device of 30 um2} -body {
    set case {device sg13_lv_nmos corner tt temp 27 vds 0.6 stack 3 id 400e-9}
    set prediction [beibias::predict::device $case]
    set values [beibias::tables::lookup unit sg13_lv_nmos tt 27 0.6 3 2e-7]
    list [dict get $prediction gate_area] {*}[lmap frequency {1 1e4} {
        agrees [dict get $prediction spots $frequency] [hand_density $values 400e-9 2 15 $frequency] 0.01
    }]
} -result {30.0 1 1}

# The hand value itself moves by more than 1 % under a factor of 2 in the
# flicker or the drain term, and under W/L in place of W*L.
test hand-sensitivity {a doubled term or W/L leaves the 1 % band} -body {
    set case {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 0.7 id 100e-9}
    set prediction [beibias::predict::device $case]
    set values [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 0.7 5e-8]
    set doubled [dict set values flicker [expr {2 * [dict get $values flicker]}]]
    set swapped [beibias::tables::lookup general sg13_lv_nmos tt 27 0.6 0.7 5e-8]
    list [agrees [dict get $prediction spots 1] [hand_density $doubled 100e-9 2 0.7 1] 0.01] \
        [agrees [dict get $prediction spots 1] [hand_density $swapped 100e-9 2 [expr {1 / 0.7}] 1] 0.01]
} -result {0 0}

test band-from-spots {the band value against a numerical integral of the predicted density} -body {
    set case {device sg13_lv_pmos corner ss temp 27 vds 0.5 w 1.5 l 2.5 id 50e-9}
    set prediction [beibias::predict::device $case]
    set frequencies {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend frequencies [expr {10 ** ($index / 1000.0)}]
    }
    set densities [dict get [beibias::predict::device $case $frequencies] spots]
    set sum 0.0
    foreach {f1 d1} [lrange $densities 0 end-2] {f2 d2} [lrange $densities 2 end] {
        set sum [expr {$sum + 0.5 * ($d1 * $d1 + $d2 * $d2) * ($f2 - $f1)}]
    }
    agrees [dict get $prediction rms] [expr {sqrt($sum)}] 1e-3
} -result 1

# GM/ID AS THE BIAS
test gm-id-inverse {gm/ID 8 and 5 are found on the strong side} -body {
    lmap target {8 5} {
        set prediction [beibias::predict::device [list device sg13_lv_pmos corner tt temp 27 \
            vds 0.45 stack 3 gm_id $target]]
        agrees [dict get $prediction gm_id] $target 1e-6
    }
} -result {1 1}

test gm-id-strong-side {the ID/W found for gm/ID 8 lies above that for gm/ID 20} -body {
    set table [beibias::tables::cached [beibias::tables::path unit sg13_lv_nmos tt 27]]
    expr {[beibias::tables::idw_at_gm_id $table 0.5 3 8] > [beibias::tables::idw_at_gm_id $table 0.5 3 20]}
} -result 1

test gm-id-above-peak {a gm/ID above the peak fails} -body {
    beibias::predict::device {device sg13_lv_pmos corner tt temp 27 vds 0.5 stack 3 gm_id 40}
} -returnCodes error -match glob -result {lookup outside the table in sg13_lv_pmos tt 27 C, stack 3, vds 0.5: gm/ID 40* is above the peak gm/ID *}

test gm-id-below-least {a gm/ID below the top of the table fails} -body {
    beibias::predict::device {device sg13_lv_pmos corner tt temp 27 vds 0.5 stack 3 gm_id 1}
} -returnCodes error -match glob -result {lookup outside the table in sg13_lv_pmos tt 27 C, stack 3, vds 0.5: gm/ID 1* is below the least gm/ID * at the top of the table}

# GATE VOLTAGE
# The printed gate voltage of a wide device against a dc sweep of that
# device, and the table's against a 1 um device at the same ID/W, which
# sits 25.6 mV higher here.
set wide {device sg13_lv_nmos corner sf temp 27 vds 0.615 w 6.451 l 1.374 id 1.392e-07}
set swept [beibias::spice::run tests/cases/predict/wide_nmos_sweep.sp [file join $folder sweep] \
    {vgs_wide vgs_unit}]

proc printed {words} {
    set figures {}
    foreach line [split [exec [info nameofexecutable] beibias/beibias predict {*}$words] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

test gate-wide {the printed vgs of W 6.451 um within 1 mV of its sweep} -body {
    set figures [printed $wide]
    expr {abs([dict get $figures vgs] - [dict get $swept vgs_wide]) <= 1e-3}
} -result 1

test gate-table {the printed vgs_table within 2 mV of the 1 um device at the same ID/W} -body {
    set figures [printed $wide]
    list [expr {abs([dict get $figures vgs_table] - [dict get $swept vgs_unit]) <= 2e-3}] \
        [expr {[dict get $figures vgs_table] - [dict get $figures vgs] > 0.02}]
} -result {1 1}

test gate-unreached {a current that the gate search cannot reach fails} -body {
    set prediction [dict create w 6.451 l 1.374 stack 1 id 1e-2]
    beibias::predict::gate wide $wide $prediction $folder/gate
} -returnCodes error -match glob -result {case wide: the gate search reached * A, not 1e-2 A}

test gate-garbled {a garbled case fails before any run} -body {
    set prediction [beibias::predict::device $wide]
    beibias::predict::gate wide [dict replace $wide vds 0.6V] $prediction $folder/gate
} -returnCodes error -result {vds must be a positive number, not '0.6V'}

test gate-folder {a run folder outside build/ fails} -body {
    set prediction [beibias::predict::device $wide]
    beibias::predict::gate wide $wide $prediction /tmp/gate
} -returnCodes error -result {run folder /tmp/gate is not under build/}

# CASES
test case-files {every case file reads} -body {
    set paths [glob -directory $cases *.case]
    list [expr {[llength $paths] >= 20}] [llength [lmap path $paths {beibias::predict::read_case $path}]]
} -match glob -result {1 *}

test case-unknown-key {an unknown key fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1 id 1e-7 width 3}
} -returnCodes error -match glob -result {unknown key 'width' in case*}

test case-no-bias {a case with no current and no gm/ID fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1}
} -returnCodes error -result {case needs either id or gm_id}

test case-both-biases {a case with both current and gm/ID fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1 id 1e-7 gm_id 8}
} -returnCodes error -result {case needs either id or gm_id}

test case-both-geometries {a case with W and L and a stack fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1 stack 3 id 1e-7}
} -returnCodes error -result {case needs either w and l or stack}

test case-no-length {a case with W and no L fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 id 1e-7}
} -returnCodes error -result {case needs both w and l}

test case-negative {a negative current fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1 id -1e-7}
} -returnCodes error -result {id must be a positive number, not '-1e-7'}

test case-garbled {a garbled number fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6V w 2 l 1 id 1e-7}
} -returnCodes error -result {vds must be a positive number, not '0.6V'}

test case-half-stack {a stack that is not a whole number fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 stack 2.5 id 1e-7}
} -returnCodes error -result {stack must be a whole number of fingers, not '2.5'}

test case-kit-name {a device of no kit fails} -body {
    beibias::predict::device {device nokit_nmos corner tt temp 27 vds 0.6 w 2 l 1 id 1e-7}
} -returnCodes error -match glob -result {unknown device 'nokit_nmos'*}

test case-temperature {a temperature with no table fails} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 85 vds 0.6 w 2 l 1 id 1e-7}
} -returnCodes error -result {no table at 85 C: the tables hold -40, 27, 125 C}

test case-temperature-real {27.0 C reads the 27 C table} -body {
    set whole [beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1 id 1e-7}]
    set real [beibias::predict::device {device sg13_lv_nmos corner tt temp 27.0 vds 0.6 w 2 l 1 id 1e-7}]
    expr {[dict get $whole spots 1] == [dict get $real spots 1]}
} -result 1

test case-outside {a current above the table fails with its bound} -body {
    beibias::predict::device {device sg13_lv_nmos corner tt temp 27 vds 0.6 w 1 l 1 id 1}
} -returnCodes error -match glob -result {lookup outside the table in sg13_lv_nmos tt 27 C, l *: ID/W 1.0 A/um is above the greatest*}

test case-above-fit {a spot above the fitted band fails} -body {
    beibias::predict::device {device sg13_lv_pmos corner tt temp 27 vds 0.3 stack 4 id 1e-7} {1 1e6}
} -returnCodes error -result {prediction at 1e6 Hz is above the fitted band of the table there, which ends at 100000 Hz}

test case-file-odd {a case file of an odd word count fails} -body {
    beibias::predict::read_case [write_text $folder/odd.case "device sg13_lv_nmos\ncorner\n"]
} -returnCodes error -match glob -result {case */odd.case: a case must be a list of keys and values*}

test case-file-missing {a missing case file fails} -body {
    beibias::predict::read_case $folder/none.case
} -returnCodes error -result "case $folder/none.case is missing"

# JUDGE
test within-edges {just inside and just past 1.3, either way} -body {
    lmap ratio {1.299 1.301 0.7695 0.7691 1.0} {beibias::predict::within $ratio}
} -result {1 0 1 0 1}

test within-garbled {a ratio that is no positive number fails} -body {
    beibias::predict::within nan
} -returnCodes error -result {ratio 'nan' is not a positive number}

test worst-order {the ratio furthest from 1, given in both orders} -body {
    list [beibias::predict::worst {1.2 0.7}] [beibias::predict::worst {0.7 1.2}] \
        [beibias::predict::worst {0.8 1.3}] [beibias::predict::worst {1.3 0.8}]
} -result {0.7 0.7 1.3 1.3}

test worst-empty {no ratios fail} -body {
    beibias::predict::worst {}
} -returnCodes error -result {no ratios to judge}

test simulated-bias {a run that missed the current fails} -body {
    set prediction {id 1e-7}
    beibias::predict::simulated x $prediction {id 1.01e-7 vgs 0.3 total 1 spot_low 1 spot_high 1
        frequency_low 1 frequency_high 1e4 points 81}
} -returnCodes error -result {case x: the gate search reached 1.01e-7 A, not 1e-7 A}

test simulated-frequency {a run on other frequencies fails} -body {
    set prediction {id 1e-7}
    beibias::predict::simulated x $prediction {id 1e-7 vgs 0.3 total 1 spot_low 1 spot_high 1
        frequency_low 1 frequency_high 1e5 points 81}
} -returnCodes error -result {case x: the noise run has frequency_high 1e5 Hz, not 1e4 Hz}

# CHECK
# One case against its own .noise run. The verdict is tried with a factor
# so tight that the case misses, listed and not listed.
proc check_one {name pending} {
    global folder cases
    file delete -force $folder/one
    file mkdir $folder/one
    file copy $cases/$name.case $folder/one/
    beibias::predict::check $folder/one $folder/run $pending 1
}

test check-pass {one case within 1.3} -body {
    set result [check_one nmos_tt_hot_long [write_text $folder/pending "misses:*  own misses\n"]]
    list [dict get $result outside] [dict get $result listed] [dict get $result stale] \
        [beibias::predict::within [dict get $result worst]]
} -result {{} {} {} 1}

test check-outside {a case outside the factor fails unless listed} -setup {
    set saved $beibias::predict::factor
    set beibias::predict::factor 1.0001
} -body {
    set unlisted [check_one nmos_tt_hot_long [write_text $folder/pending "misses:*  own misses\n"]]
    set listed [check_one nmos_tt_hot_long \
        [write_text $folder/pending "misses:noise_devices/nmos_tt_hot_long  planted\n"]]
    list [dict get $unlisted outside] [dict get $listed outside] [dict get $listed listed]
} -cleanup {
    set beibias::predict::factor $saved
} -result {nmos_tt_hot_long {} nmos_tt_hot_long}

test check-stale {a listed miss that passes is reported} -body {
    set result [check_one nmos_tt_hot_long \
        [write_text $folder/pending "misses:noise_devices/nmos_tt_hot_long  planted\n"]]
    dict get $result stale
} -result nmos_tt_hot_long

test check-empty {a folder with no cases fails} -body {
    file mkdir $folder/empty
    beibias::predict::check $folder/empty $folder/run $folder/pending 1
} -returnCodes error -result "no cases under $folder/empty"

test check-no-pending {a missing pending list fails} -body {
    check_one nmos_tt_hot_long $folder/no_pending
} -returnCodes error -result "no pending list at $folder/no_pending"

test check-garbled-case {a garbled case in the folder fails the check} -body {
    file delete -force $folder/bad
    file mkdir $folder/bad
    write_text $folder/bad/bad.case "device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 1 id lots\n"
    beibias::predict::check $folder/bad $folder/run [write_text $folder/pending "misses:*\n"] 1
} -returnCodes error -match glob -result {case */bad.case: id must be a positive number, not 'lots'}

cleanupTests
