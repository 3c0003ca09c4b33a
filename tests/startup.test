source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch startup]

# STAND-IN DECKS
# The bench's own control section, with PWL currents in place of the two
# blocks' outputs and voltage sources on the forced nets. Each output rises
# to 100 nA by 50 us, or by 50 us after the release in the forced case, so
# it enters the 5 % band at 47.5 us. The currents are copied from PWL voltage
# sources, because ngspice put a time point on every corner of those but not
# on every corner of a PWL current, and the bench's step reaches 4 us.
proc control_section {} {
    set text [beibias::read_file benches/startup.sp]
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "benches/startup.sp has no control section"
    }
    return [string range $text $start+1 end]
}

proc standin {name {waves {}} {nets {}} {left_out {}}} {
    set lines [list "start-up stand-in $name" "vdd vdd 0 pwl(0 0 10u 1.2)"]
    set forced {g1 {pwl(0 0 10u 1.2)} d4 {pwl(0 0 10u 1.2)} n1 0 d3 0 g3 0}
    foreach {net value} [dict merge $forced $nets] {
        lappend lines "v$net xforced.$net 0 $value"
    }
    foreach case {ramp forced} {
        for {set output 1} {$output <= 8} {incr output} {
            set source $case$output
            if {$source in $left_out} {
                continue
            }
            set wave [expr {$case eq "ramp" ? "pwl(0 0 50u 100n)" : "pwl(0 0 200u 0 250u 100n)"}]
            if {[dict exists $waves $source]} {
                set wave [dict get $waves $source]
            }
            lappend lines "vwave_$source wave_$source 0 $wave" "g$source 0 $source wave_$source 0 1" \
                "v$source $source 0 0"
        }
    }
    set deck [file join $::folder decks $name.sp]
    beibias::block::write_deck $deck "[join $lines \n]\n[control_section]"
    return [dict create deck $deck folder [file join $::folder $name] then [list apply {{text} {return $text}}]]
}

set jobs [list \
    [standin plain] \
    [standin above {ramp3 {pwl(0 0 50u 150n 123.4u 105n 200u 100n)}}] \
    [standin below {ramp5 {pwl(0 0 87.6u 95n 150u 100n)}}] \
    [standin again {ramp8 {pwl(0 0 50u 100n 300u 100n 305u 110n 315u 110n 320u 100n)}}] \
    [standin forced_above {forced2 {pwl(0 0 200u 0 220u 160n 277.7u 105n 400u 100n)}}] \
    [standin forced_below {forced6 {pwl(0 0 200u 0 200.1u 40n 331.2u 95n 500u 100n)}}] \
    [standin untaken {} {g1 {pwl(0 0 10u 0.5)}}] \
    [standin near_zero {} {n1 0.009}] \
    [standin past_zero {} {n1 0.011}] \
    [standin near_supply {} {d4 {pwl(0 0 10u 1.191)}}] \
    [standin past_supply {} {d4 {pwl(0 0 10u 1.189)}}]]
set results {}
foreach job $jobs result [beibias::spice::batch $jobs 2] {
    dict set results [file tail [dict get $job folder]] [beibias::startup::figures [dict get $result result]]
}

proc settle {run case output} {
    return [lindex [dict get $::results $run $case] [expr {$output - 1}] 0]
}

proc finals {run case} {
    return [lmap pair [dict get $::results $run $case] {format %.4g [lindex $pair 1]}]
}

# Within 0.25 us.
proc near {value expected} {
    return [expr {abs($value - $expected) <= 0.25}]
}

# SETTLING ON STAND-IN WAVEFORMS
test startup-settle-plain {every output enters the band at 47.5 us, from the start and from the release} -body {
    list [near [settle plain ramp 1] 47.5] [near [settle plain forced 8] 47.5] [finals plain ramp]
} -result {1 1 {100 100 100 100 100 100 100 100}}

test startup-settle-above {a current that enters the band from above} -body {
    list [near [settle above ramp 3] 123.4] [near [settle above ramp 2] 47.5]
} -result {1 1}

test startup-settle-below {a current that enters the band from below} -body {
    near [settle below ramp 5] 87.6
} -result 1

test startup-settle-again {a current that leaves the band and enters again gives the later time} -body {
    near [settle again ramp 8] 317.5
} -result 1

test startup-settle-forced {the forced case is counted from the release, from above and from below} -body {
    list [near [settle forced_above forced 2] 77.7] [near [settle forced_below forced 6] 131.2]
} -result {1 1}

# FORCED NETS
test startup-untaken {a force that did not take prints 0 for the forced case only} -body {
    list [finals untaken ramp] [finals untaken forced]
} -result {{100 100 100 100 100 100 100 100} {0 0 0 0 0 0 0 0}}

test startup-force-tolerance {a forced net within 10 mV of its value takes, just past it does not} -body {
    list [lindex [finals near_zero forced] 0] [lindex [finals past_zero forced] 0] \
        [lindex [finals near_supply forced] 0] [lindex [finals past_supply forced] 0]
} -result {100 0 100 0}

# MISSING AND GARBLED FIGURES
test startup-missing-source {a stand-in without one output's source fails the run} -body {
    beibias::spice::batch [list [standin missing {} {} forced8]] 1
} -returnCodes error -match glob -result {*rror*}

test startup-figures-missing {fifteen pairs fail} -body {
    set text [join [lrepeat 15 "settle_us = 47.5\niout_final_na = 100"] \n]
    beibias::startup::figures $text
} -returnCodes error -result {start-up bench: 15 pairs of settle_us and iout_final_na where 16 belong}

test startup-figures-garbled {a value that is not a number fails} -body {
    set text [join [lrepeat 16 "settle_us = 47.5\niout_final_na = 100"] \n]
    beibias::startup::figures [string map {"settle_us = 47.5\niout" "settle_us = nan\niout"} $text]
} -returnCodes error -result {start-up bench: unparsed value 'nan' for settle_us}

test startup-figures-unpaired {a final current without its settling time fails} -body {
    set text "iout_final_na = 100\n[join [lrepeat 16 "settle_us = 47.5\niout_final_na = 100"] \n]"
    beibias::startup::figures $text
} -returnCodes error -result {start-up bench: iout_final_na 100 has no settle_us before it}

# FINAL CURRENT AGAINST THE DC BENCH
test startup-ratio-inside {just inside 1 % passes} -body {
    lassign [beibias::startup::worst_ratio {100.99 100} {100 100}] ratio output
    list [beibias::startup::agrees $ratio] $output
} -result {1 1}

test startup-ratio-past {just past 1 % fails, above and below} -body {
    list [beibias::startup::agrees [lindex [beibias::startup::worst_ratio {101.01} {100}] 0]] \
        [beibias::startup::agrees [lindex [beibias::startup::worst_ratio {98.99} {100}] 0]]
} -result {0 0}

test startup-ratio-orders {the worse output is named in both orders} -body {
    list [lindex [beibias::startup::worst_ratio {100.2 99.5} {100 100}] 1] \
        [lindex [beibias::startup::worst_ratio {99.5 100.2} {100 100}] 1]
} -result {2 1}

test startup-ratio-count {unequal counts fail} -body {
    beibias::startup::worst_ratio {100 100} {100}
} -returnCodes error -result {2 final currents against 1 dc currents}

cleanupTests
