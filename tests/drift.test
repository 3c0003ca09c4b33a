source [file join [file dirname [info script]] helpers.tcl]

set cases tests/cases/drift

# Output 1 at tt from the dc bench's ramps, and the tempco bench's figure
set currents {-40 92.1353 27 93.9408 125 103.67}
set swept 744.014

proc hand {currents} {
    return [format %.2f [dict get [beibias::drift::box $currents] drift]]
}

# BOX VALUE OF THREE POINTS
test drift-box {largest less least over the current at 27 C times 165 K} -body {
    set box [beibias::drift::box $currents]
    list [dict get $box least] [dict get $box most] [dict get $box reference] [hand $currents]
} -result {92.1353 103.67 93.9408 744.16}

test drift-box-orders {largest and least in either order} -body {
    list [hand {-40 92.1353 27 93.9408 125 103.67}] [hand {-40 103.67 27 93.9408 125 92.1353}]
} -result {744.16 744.16}

test drift-box-middle {the largest at 27 C} -body {
    set box [beibias::drift::box {-40 92.0 27 104.0 125 93.0}]
    list [dict get $box least] [dict get $box most] [format %.2f [dict get $box drift]]
} -result {92.0 104.0 699.30}

test drift-box-missing {a missing temperature fails} -body {
    beibias::drift::box {-40 92.1353 125 103.67}
} -returnCodes error -result {drift: no current at 27 C}

test drift-box-garbled {a current that is not a positive number fails} -body {
    beibias::drift::box {-40 92.1353 27 nan 125 103.67}
} -returnCodes error -result {drift: 'nan' at 27 C is not a positive current}

test drift-box-negative {a negative current fails} -body {
    beibias::drift::box {-40 -92.1353 27 93.9408 125 103.67}
} -returnCodes error -result {drift: '-92.1353' at -40 C is not a positive current}

# TOLERANCE
test drift-agrees {the box value of the dc bench's currents holds} -body {
    beibias::drift::agrees [dict get [beibias::drift::box $currents] drift] $swept
} -result 1

test drift-above {0.49 % above holds, 0.51 % above fails} -body {
    list [beibias::drift::agrees [expr {$swept * 1.0049}] $swept] \
        [beibias::drift::agrees [expr {$swept * 1.0051}] $swept]
} -result {1 0}

test drift-below {0.49 % below holds, 0.51 % below fails} -body {
    list [beibias::drift::agrees [expr {$swept * 0.9951}] $swept] \
        [beibias::drift::agrees [expr {$swept * 0.9949}] $swept]
} -result {1 0}

test drift-factor-two {a factor of 2 either way fails} -body {
    list [beibias::drift::agrees [expr {$swept * 2}] $swept] \
        [beibias::drift::agrees [expr {$swept / 2}] $swept]
} -result {0 0}

test drift-sign {a swapped sign on either side fails} -body {
    list [beibias::drift::agrees [expr {-$swept}] $swept] \
        [beibias::drift::agrees $swept [expr {-$swept}]] \
        [beibias::drift::agrees 0 $swept] [beibias::drift::agrees $swept 0]
} -result {0 0 0 0}

test drift-reference {the reference at -40 C or at 125 C fails} -body {
    set box [beibias::drift::box $currents]
    set span [expr {([dict get $box most] - [dict get $box least]) * 1e6 / 165}]
    list [beibias::drift::agrees [expr {$span / [dict get $currents -40]}] $swept] \
        [beibias::drift::agrees [expr {$span / [dict get $currents 125]}] $swept] \
        [beibias::drift::agrees [expr {$span / [dict get $currents 27]}] $swept]
} -result {0 0 1}

# SWEPT VALUE
test drift-swept {the figure of the tempco bench in report.json} -body {
    beibias::drift::swept $cases/within.json spec.drift.schematic
} -result 744.014

test drift-swept-missing-report {a missing report fails} -body {
    beibias::drift::swept $cases/nosuch.json spec.drift.schematic
} -returnCodes error -match glob -result {drift: report * is missing}

test drift-swept-not-json {a report that is not JSON fails} -body {
    beibias::drift::swept $cases/garbled.json spec.drift.schematic
} -returnCodes error -match glob -result {drift: report * is not JSON*}

test drift-swept-missing-figure {a report without the figure fails} -body {
    beibias::drift::swept $cases/no_figure.json spec.drift.schematic
} -returnCodes error -match glob -result {drift: report * has no figure spec.drift.schematic}

test drift-swept-garbled {a figure that is not a number fails} -body {
    beibias::drift::swept $cases/garbled_figure.json spec.drift.schematic
} -returnCodes error -result {drift: figure spec.drift.schematic is '744 ppm/K', not a number}

# DC BENCH CURRENTS
test drift-currents {output 1 at the end of supply ramps at tt rises with temperature} -body {
    set folder [scratch drift]
    set found [beibias::drift::currents cells/bias100n.spice signoff/bias100n.limits.toml $folder/dc]
    list [dict keys $found] [expr {[dict get $found -40] < [dict get $found 27]
        && [dict get $found 27] < [dict get $found 125]}]
} -result {{-40 27 125} 1}

cleanupTests
