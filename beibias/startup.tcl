namespace eval beibias::startup {
    variable cases {ramp forced}
    variable points {tt ss_wcs_cold}   ;# corners of the final-current check
    variable vout 0.4
    variable tolerance 0.01
    variable startup_bench benches/startup.sp
    variable dc_bench benches/dc.sp
}

# BENCH FIGURES
# The start-up bench prints settle_us and iout_final_na in pairs, every
# output of the ramp case and then of the forced case.
proc beibias::startup::figures {text} {
    variable cases
    set outputs $beibias::netlist::outputs
    set pairs {}
    set settle ""
    foreach line [split $text \n] {
        if {![regexp {^\s*(settle_us|iout_final_na)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![beibias::finite $value]} {
            error "start-up bench: unparsed value '$value' for $name"
        }
        if {$name eq "settle_us"} {
            if {$settle ne ""} {
                error "start-up bench: settle_us $settle has no iout_final_na after it"
            }
            set settle $value
        } else {
            if {$settle eq ""} {
                error "start-up bench: iout_final_na $value has no settle_us before it"
            }
            lappend pairs [list $settle $value]
            set settle ""
        }
    }
    set expected [expr {[llength $cases] * $outputs}]
    if {$settle ne "" || [llength $pairs] != $expected} {
        error "start-up bench: [llength $pairs] pairs of settle_us and iout_final_na where $expected belong"
    }
    set result {}
    foreach case $cases {
        dict set result $case [lrange $pairs 0 $outputs-1]
        set pairs [lrange $pairs $outputs end]
    }
    return $result
}

# FINAL CURRENT AGAINST THE DC BENCH
# The worst ratio of ramp-case final current to dc bench current, as a list
# of ratio and output number.
proc beibias::startup::worst_ratio {final dc} {
    if {[llength $final] != [llength $dc] || [llength $final] == 0} {
        error "[llength $final] final currents against [llength $dc] dc currents"
    }
    set worst {}
    set output 0
    foreach current $final reference $dc {
        incr output
        if {![beibias::finite $reference] || $reference <= 0} {
            error "output $output: dc current '$reference' is not positive"
        }
        set ratio [expr {double($current) / $reference}]
        if {$worst eq "" || abs($ratio - 1) > abs([lindex $worst 0] - 1)} {
            set worst [list $ratio $output]
        }
    }
    return $worst
}

proc beibias::startup::agrees {ratio} {
    variable tolerance
    return [expr {abs($ratio - 1) <= $tolerance}]
}

proc beibias::startup::check {netlist limits folder {workers 0}} {
    variable points
    variable vout
    variable startup_bench
    variable dc_bench
    set chosen {}
    foreach corner [beibias::block::corners $limits] {
        if {[dict get $corner name] in $points} {
            dict set chosen [dict get $corner name] $corner
        }
    }
    foreach name $points {
        if {![dict exists $chosen $name]} {
            error "$limits has no corner $name"
        }
    }
    file delete -force $folder
    set jobs {}
    foreach name $points {
        set corner [dict get $chosen $name]
        foreach {kind bench} [list startup $startup_bench dc $dc_bench] {
            set point [dict merge [dict filter $corner key process res cap temp vdd] [list vout $vout]]
            set deck [beibias::block::write_deck [file join $folder decks ${kind}_$name.sp] \
                [beibias::crossings::deck $bench $netlist $point]]
            lappend jobs [dict create deck $deck folder [file join $folder ${kind}_$name] \
                then [list apply {{text} {return $text}}]]
        }
    }
    set results [beibias::spice::batch $jobs $workers]
    set rows {}
    foreach name $points {
        set startup [figures [dict get [lindex $results 0] result]]
        set dc [dict get [beibias::crossings::currents [dict get [lindex $results 1] result]] outputs]
        set results [lrange $results 2 end]
        set final [lmap pair [dict get $startup ramp] {lindex $pair 1}]
        lassign [worst_ratio $final $dc] ratio output
        lappend rows [dict create corner $name vdd [dict get $chosen $name vdd] \
            final $final dc $dc ratio $ratio output $output agrees [agrees $ratio]]
    }
    return $rows
}

proc beibias::startup::report {rows} {
    variable vout
    variable tolerance
    set lines [list "| Corner | Supply (V) | Worst output | Ramp final (nA) | dc bench (nA) | Ratio | Within [expr {$tolerance * 100}] % |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set index [expr {[dict get $row output] - 1}]
        lappend lines [format "| %s | %s | %d | %.4f | %.4f | %.5f | %s |" \
            [dict get $row corner] [dict get $row vdd] [dict get $row output] \
            [lindex [dict get $row final] $index] [lindex [dict get $row dc] $index] \
            [dict get $row ratio] [expr {[dict get $row agrees] ? "yes" : "no"}]]
    }
    return "[join $lines \n]\n\nOutputs held at $vout V.\n"
}
