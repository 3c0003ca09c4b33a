source [file join [file dirname [info script]] helpers.tcl]

set cases tests/cases/mismatch

# Every term within 1e-6 of its hand value
proc agrees {prediction hand} {
    foreach {key value} $hand {
        if {abs([dict get $prediction {*}$key] / $value - 1.0) > 1e-6} {
            return 0
        }
    }
    return 1
}

# Hand values for four fingers of 1 um by 10 um in series, gm/ID 6.5, weak-
# inversion gm/ID 32, and the kit's PMOS numbers, worked in a separate
# script: q at the source 32 / 6.5 - 1 = 3.92308, level q^2 + q = 19.3136,
# charges 3.92308, 3.33865, 2.64751, 1.75353, 0.
set kit {vt 0.0022 beta 0.0033 width 0.004 length 0.002}
set hand {
    finger_vt 6.957010852e-4
    finger_beta 1.043551628e-3
    finger_width 4e-3
    finger_length 2e-4
    stack_factor 1.219788129
    {terms vt} 6.235861864e-6
    {terms beta} 2.7225e-7
    {terms width} 4e-6
    {terms length} 1e-8
    output 3.243163866e-3
    pair_pct 0.4586526325
}

# FORMULA
test formula-hand {each term of the formula against its hand value} -body {
    agrees [beibias::mismatch::predict 1.0 10.0 4 1 6.5 32.0 $kit] $hand
} -result 1

test formula-area {a planted factor-2 area of the finger misses the hand value} -body {
    set planted [dict create vt [expr {0.0022 / sqrt(2)}] beta [expr {0.0033 / sqrt(2)}] width 0.004 length 0.002]
    set prediction [beibias::mismatch::predict 1.0 10.0 4 1 6.5 32.0 $planted]
    list [agrees $prediction $hand] [format %.4f [dict get $prediction pair_pct]]
} -result {0 0.3812}

test formula-series {a stack counted as one finger misses the hand value} -body {
    agrees [beibias::mismatch::predict 1.0 10.0 1 1 6.5 32.0 $kit] $hand
} -result 0

test formula-parallel {two stacks in parallel halve every variance} -body {
    set one [beibias::mismatch::predict 1.0 10.0 4 1 6.5 32.0 $kit]
    set two [beibias::mismatch::predict 1.0 10.0 4 2 6.5 32.0 $kit]
    format %.6f [expr {[dict get $one pair_pct] / [dict get $two pair_pct]}]
} -result 1.414214

test formula-bad-width {a width of zero stops} -body {
    beibias::mismatch::predict 0 10.0 4 1 6.5 32.0 $kit
} -returnCodes error -result {mismatch: width '0' is not a positive number}

# STACK WEIGHTS
test weights-strong {shares grow towards the drain and add up to 1} -body {
    set shares [beibias::mismatch::weights 6.5 32.0 4]
    list [lmap share $shares {format %.4f $share}] [format %.6f [expr [join $shares +]]]
} -result {{0.1490 0.1762 0.2279 0.4470} 1.000000}

test weights-weak {equal shares in weak inversion} -body {
    lmap share [beibias::mismatch::weights 32.0 32.0 4] {format %.4f $share}
} -result {0.2500 0.2500 0.2500 0.2500}

test weights-near-weak {shares tend to equal just above weak inversion} -body {
    lmap share [beibias::mismatch::weights 31.999 32.0 4] {format %.4f $share}
} -result {0.2500 0.2500 0.2500 0.2500}

test weights-above-weak {a gm/ID above the weak-inversion gm/ID stops} -body {
    beibias::mismatch::weights 33.0 32.0 4
} -returnCodes error -result {mismatch: gm/ID 33.0 is above the weak-inversion gm/ID 32.0}

test weights-garbled {a gm/ID that is not a number stops} -body {
    beibias::mismatch::weights six 32.0 4
} -returnCodes error -result {mismatch: gm/ID 'six' is not a positive number}

# KIT NUMBERS
test kit-pmos {the kit's PMOS numbers, widths and lengths in um} -body {
    set numbers [beibias::mismatch::kit_numbers pmos]
    lmap key {vt beta width length} {format %.6g [dict get $numbers $key]}
} -result {0.0022 0.0033 0.004 0.002}

test kit-missing-parameter {a kit file without the width term stops} -body {
    beibias::mismatch::kit_numbers pmos $cases/kit_no_width.lib
} -returnCodes error -match glob -result {mismatch: * has no .param sg13g2_lv_pmos_dw_mm}

test kit-missing-file {a missing kit file stops} -body {
    beibias::mismatch::kit_numbers pmos $cases/nosuch.lib
} -returnCodes error -match glob -result {mismatch: kit file * is missing}

test kit-sizing {the output device of the sizing, gm/ID from the unit table} -body {
    set formula [beibias::mismatch::formula design/bias100n.sizing]
    list {*}[lmap key {series parallel width length} {dict get $formula $key}] [format %.3g [dict get $formula idw]] \
        [expr {[dict get $formula gm_id] > 6.0 && [dict get $formula gm_id] < 7.0}] \
        [expr {[dict get $formula weak_gm_id] > 30.0 && [dict get $formula weak_gm_id] < 34.0}]
} -result {4 1 1.0 10.0 1e-07 1 1}

# REPORT
test report-high-within {1.249 of the formula holds} -body {
    set sigma [dict get [beibias::mismatch::sigma $cases/edges.json mismatch/high_within] sigma]
    list $sigma [beibias::mismatch::holds $sigma 0.4]
} -result {0.4996 1}

test report-high-past {1.251 of the formula fails} -body {
    set sigma [dict get [beibias::mismatch::sigma $cases/edges.json mismatch/high_past] sigma]
    list $sigma [beibias::mismatch::holds $sigma 0.4]
} -result {0.5004 0}

test report-low-within {0.751 of the formula holds} -body {
    set sigma [dict get [beibias::mismatch::sigma $cases/edges.json mismatch/low_within] sigma]
    list $sigma [beibias::mismatch::holds $sigma 0.4]
} -result {0.3004 1}

test report-low-past {0.749 of the formula fails} -body {
    set sigma [dict get [beibias::mismatch::sigma $cases/edges.json mismatch/low_past] sigma]
    list $sigma [beibias::mismatch::holds $sigma 0.4]
} -result {0.2996 0}

test report-missing {a missing report fails} -body {
    beibias::mismatch::sigma $cases/nosuch.json mismatch/schematic
} -returnCodes error -match glob -result {mismatch: report * is missing}

test report-not-json {a report that is not JSON fails} -body {
    beibias::mismatch::sigma $cases/not_json.json mismatch/schematic
} -returnCodes error -match glob -result {mismatch: report * is not JSON*}

test report-missing-item {a report without the mismatch item fails} -body {
    beibias::mismatch::sigma $cases/no_item.json mismatch/schematic
} -returnCodes error -match glob -result {mismatch: report * has no item mismatch/schematic}

test report-no-value {an item of runs without a value fails} -body {
    beibias::mismatch::sigma $cases/garbled.json mismatch/no_value
} -returnCodes error -match glob -result {mismatch: unparsed item text '3 of 40 runs gave no value:*}

test report-nan {a sigma that is not a number fails} -body {
    beibias::mismatch::sigma $cases/garbled.json mismatch/nan
} -returnCodes error -result {mismatch: sigma 'nan' is not a positive number}

test report-count {a sigma of other than 40 samples fails} -body {
    beibias::mismatch::sigma $cases/garbled.json mismatch/count
} -returnCodes error -result {mismatch: the item holds sigma of 30 samples, and the tolerance is set for 40}

test report-unit {a sigma without its percent sign fails} -body {
    beibias::mismatch::sigma $cases/garbled.json mismatch/unit
} -returnCodes error -match glob -result {mismatch: unparsed item text '0.004 (at most 1)*}

# LONG RUN
test budget-at {0.7 % holds} -body {
    set sigma [beibias::mismatch::long_sigma $cases/values_at_budget.csv]
    list $sigma [beibias::mismatch::within_budget $sigma]
} -result {0.7 1}

test budget-past {0.7001 % fails} -body {
    set sigma [beibias::mismatch::long_sigma $cases/values_past_budget.csv]
    list $sigma [beibias::mismatch::within_budget $sigma]
} -result {0.7001 0}

test budget-missing {missing values fail} -body {
    beibias::mismatch::long_sigma $cases/nosuch.csv
} -returnCodes error -match glob -result {mismatch: values * are missing}

test budget-no-row {values without the mismatch row fail} -body {
    beibias::mismatch::long_sigma $cases/values_no_row.csv
} -returnCodes error -match glob -result {mismatch: * holds 0 lines of the mismatch row, not one}

test budget-twice {two lines of the mismatch row fail} -body {
    beibias::mismatch::long_sigma $cases/values_twice.csv
} -returnCodes error -match glob -result {mismatch: * holds 2 lines of the mismatch row, not one}

test budget-garbled {a sigma that is not a number fails} -body {
    beibias::mismatch::long_sigma $cases/values_garbled.csv
} -returnCodes error -match glob -result {mismatch: sigma 'seven' in * is not a positive number}

test budget-count {a run of 40 samples fails} -body {
    beibias::mismatch::long_sigma $cases/values_count.csv
} -returnCodes error -match glob -result {mismatch: * holds sigma of 40 samples, not 300}

cleanupTests
