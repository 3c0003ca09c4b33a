source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch step]

# STAND-IN DECKS
# The bench's own control section on sources in place of the block. g3 holds
# 0.3 V in the sweep and follows a PWL wave in the transient, which steps by
# 0.2 mV at 150 us and overshoots by 10 % of the step. Every other labelled
# net is a fixed source, and output 1 carries 100 nA.
proc control_section {} {
    set text [beibias::read_file benches/step.sp]
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "benches/step.sp has no control section"
    }
    return [string range $text $start+1 end]
}

set nets {g1 n1 x2 s2 d3 g3 d4 pb pf su}

proc standin {name {levels {}} {left_out {}}} {
    set level [dict merge {start 0.3 early 0.3 before 0.3 extreme 0.30022 late 0.3002 final 0.3002
        current 100n} $levels]
    dict with level {}
    set wave [join [list 0 $start 1u $start 1.01u $early 100u $early 100.01u $before 150u $before \
        160u $extreme 175u $final 350u $final 350.01u $late 400u $late 400.01u $final 450u $final]]
    set lines [list "step stand-in $name" "vdd vdd 0 1.2" "vout1 out1 0 0" \
        "iout1 0 out1 dc 100n pwl(0 $current 450u $current)" "vg3 xdut.g3 0 dc 0.3 pwl($wave)"]
    foreach net $::nets {
        if {$net in $left_out} {
            continue
        }
        if {$net ne "g3"} {
            lappend lines "v$net xdut.$net 0 0.5"
        }
        lappend lines "vseed_$net seed_$net 0 0"
    }
    set deck [file join $::folder decks $name.sp]
    beibias::block::write_deck $deck "[join $lines \n]\n[control_section]"
    return [dict create deck $deck folder [file join $::folder $name] then [list apply {{text} {return $text}}]]
}

set jobs [list \
    [standin rising] \
    [standin falling {early 0.3 before 0.3 extreme 0.29978 late 0.2998 final 0.2998}] \
    [standin flat {extreme 0.3002}] \
    [standin drift_inside {early 0.2999902}] \
    [standin drift_past {early 0.2999898}] \
    [standin drift_past_above {early 0.3000102}] \
    [standin tail_past {late 0.3002102}] \
    [standin start_near {start 0.3009}] \
    [standin start_past {start 0.3011}] \
    [standin current_near {current 100.09n}] \
    [standin current_past {current 100.11n}]]
set results {}
foreach job $jobs result [beibias::spice::batch $jobs 2] {
    dict set results [file tail [dict get $job folder]] [dict get $result result]
}

# The printed margin, or "none".
proc margin {run} {
    if {![regexp -line {^\s*phase_margin_deg\s*=\s*(\S+)\s*$} [dict get $::results $run] -> value]} {
        return none
    }
    return $value
}

proc near {value expected} {
    return [expr {$value ne "none" && abs($value - $expected) <= 0.01}]
}

set expected [dict get [beibias::block::ringing_margin {ramp_iout 1 op_iout 1 before 0.3
    after 0.3002 peak 0.30022 trough 0.3}] margin]

# MARGIN FROM THE OVERSHOOT
test step-margin-rising {10 % overshoot of a rising step gives the margin of its damping} -body {
    near [margin rising] $expected
} -result 1

test step-margin-falling {10 % overshoot of a falling step gives the same margin} -body {
    near [margin falling] $expected
} -result 1

test step-margin-flat {a response without overshoot gets the margin of damping 1} -body {
    near [margin flat] 76.3454
} -result 1

# SETTLED BEFORE AND AFTER
test step-drift {a drift before the step just inside 5 % passes, just past it above or below does not} -body {
    list [expr {[margin drift_inside] ne "none"}] [margin drift_past] [margin drift_past_above]
} -result {1 none none}

test step-tail {a drift at the end just past 5 % of the step prints no margin} -body {
    margin tail_past
} -result none

# START AGAINST THE SWEEP
test step-start-voltage {g3 within 1 mV of the sweep's end passes, just past it does not} -body {
    list [expr {[margin start_near] ne "none"}] [margin start_past]
} -result {1 none}

test step-start-current {output 1 within 0.1 % of the sweep's end passes, just past it does not} -body {
    list [expr {[margin current_near] ne "none"}] [margin current_past]
} -result {1 none}

# MISSING NET
test step-missing-net {a stand-in without the labelled net pf fails the run} -body {
    beibias::spice::batch [list [standin missing {} pf]] 1
} -returnCodes error -match glob -result {*rror*}

cleanupTests
