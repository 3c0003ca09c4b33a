namespace eval beibias::crossings {
    variable processes {tt ss ff sf fs}
    variable resistors {typ bcs wcs}
    variable capacitors {typ bcs wcs}
    variable temperatures {-40 125}
    variable supplies {1.08 1.32}
    variable loads {0.2 0.6}
    variable outputs 8
    variable row iout
}

# POINTS
# Every process against every resistor and capacitor corner, at both ends of
# the temperature, supply and output ranges.
proc beibias::crossings::points {} {
    variable processes
    variable resistors
    variable capacitors
    variable temperatures
    variable supplies
    variable loads
    set points {}
    foreach process $processes {
        foreach res $resistors {
            foreach cap $capacitors {
                foreach temp $temperatures {
                    foreach vdd $supplies {
                        foreach vout $loads {
                            lappend points [dict create process $process res $res cap $cap \
                                temp $temp vdd $vdd vout $vout]
                        }
                    }
                }
            }
        }
    }
    return $points
}

proc beibias::crossings::name {point} {
    return [join [lmap key {process res cap temp vdd vout} {dict get $point $key}] _]
}

proc beibias::crossings::crossing {point} {
    return [join [lmap key {process res cap} {dict get $point $key}] _]
}

proc beibias::crossings::place {point} {
    return [format "%s C, %s V, %s V out" [dict get $point temp] [dict get $point vdd] [dict get $point vout]]
}

# LIMITS
# Least and greatest output current of the iout row, in nA.
proc beibias::crossings::band {limits} {
    variable row
    if {![file exists $limits]} {
        error "limits file $limits is missing"
    }
    set section ""
    set found {}
    foreach line [split [beibias::read_file $limits] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set section $line
            set name ""
            continue
        }
        if {$section ne {[[spec]]} || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        set value [string trim $value {"}]
        if {$key eq "name"} {
            set name $value
        } elseif {$name eq $row && $key in {min max}} {
            dict set found $key $value
        }
    }
    foreach key {min max} {
        if {![dict exists $found $key]} {
            error "$limits: the $row row has no $key"
        }
        if {![beibias::finite [dict get $found $key]]} {
            error "$limits: the $row row has $key '[dict get $found $key]'"
        }
    }
    set band [list [expr {double([dict get $found min])}] [expr {double([dict get $found max])}]]
    if {[lindex $band 0] >= [lindex $band 1]} {
        error "$limits: the $row row's min is not below its max"
    }
    return $band
}

# DECKS
# The bench with the kit's corner lines after its title line, the netlist,
# the temperature, and vdd and vout put in.
proc beibias::crossings::deck {bench netlist point} {
    if {![file exists $bench]} {
        error "bench $bench is missing"
    }
    if {![file exists $netlist]} {
        error "netlist $netlist is missing"
    }
    set text [beibias::read_file $bench]
    foreach name {vdd vout} {
        if {[string first "{$name}" $text] < 0} {
            error "bench $bench has no {$name} to put the point's value in"
        }
    }
    set lines [split [string map [list {{vdd}} [dict get $point vdd] {{vout}} [dict get $point vout]] $text] \n]
    set head [list [lindex $lines 0] \
        [beibias::kit::mos_corner [dict get $point process]] \
        ".lib cornerRES.lib res_[dict get $point res]" \
        ".lib cornerCAP.lib cap_[dict get $point cap]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $point temp]"]
    return [join [concat $head [lrange $lines 1 end]] \n]
}

# RUN TEXT
# Every iout_na line of one run, in order, and its isupply_na. The figures
# of beibias::spice keep only the last value of a name, so the lines are
# counted here. Blanks are matched as spaces and tabs, because \s would take
# an empty value from the next line.
proc beibias::crossings::currents {text} {
    variable outputs
    set values {}
    foreach {- value} [regexp -all -inline -line {^[ \t]*iout_na[ \t]*=[ \t]*(.*?)[ \t]*$} $text] {
        if {![beibias::finite $value]} {
            error "unparsed output current '$value'"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] != $outputs} {
        error "[llength $values] output currents where $outputs belong"
    }
    set supplies [regexp -all -inline -line {^[ \t]*isupply_na[ \t]*=[ \t]*(.*?)[ \t]*$} $text]
    if {[llength $supplies] != 2} {
        error "[expr {[llength $supplies] / 2}] supply currents where 1 belongs"
    }
    set supply [lindex $supplies 1]
    if {![beibias::finite $supply]} {
        error "unparsed supply current '$supply'"
    }
    return [dict create outputs $values supply [expr {double($supply)}]]
}

# JUDGING
proc beibias::crossings::holds {current band} {
    lassign $band low high
    return [expr {$current >= $low && $current <= $high}]
}

# The nearer limit as a ratio, below 1 outside the band. A current at or
# below zero takes its own ratio to the lower limit, to avoid a division by
# zero.
proc beibias::crossings::margin {current band} {
    lassign $band low high
    if {$current <= 0} {
        return [expr {$current / $low}]
    }
    return [expr {min($current / $low, $high / $current)}]
}

# The entry of least or greatest value of 'key', the first met on a tie.
proc beibias::crossings::pick {entries key order} {
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [dict get $entry $key]
        set held [dict get $best $key]
        if {($order eq "least" && $value < $held) || ($order eq "greatest" && $value > $held)} {
            set best $entry
        }
    }
    return $best
}

# Least, greatest and worst output over a list of results (dicts of point
# and outputs), each as a dict of point, output, current and margin, and the
# failing points by their worst output. The crossings of process, resistor
# and capacitor corners keep the same, in the order first met.
proc beibias::crossings::judge {results band} {
    variable outputs
    if {[llength $results] == 0} {
        error "no results to judge"
    }
    set all {}
    set failing {}
    set crossings [dict create]
    foreach result $results {
        set point [dict get $result point]
        set currents [dict get $result outputs]
        if {[llength $currents] != $outputs} {
            error "[name $point] has [llength $currents] output currents where $outputs belong"
        }
        set entries {}
        set output 0
        foreach current $currents {
            incr output
            if {![beibias::finite $current]} {
                error "output $output at [name $point] is '$current', not a number"
            }
            lappend entries [dict create point $point output $output current $current \
                margin [margin $current $band]]
        }
        set worst [pick $entries margin least]
        set missed [expr {![holds [dict get $worst current] $band]}]
        if {$missed} {
            lappend failing $worst
        }
        lappend all {*}$entries
        dict lappend crossings [crossing $point] [list $entries $missed]
    }

    set rows {}
    dict for {key runs} $crossings {
        set entries [concat {*}[lmap run $runs {lindex $run 0}]]
        dict set rows $key [dict create points [llength $runs] \
            failing [tcl::mathop::+ {*}[lmap run $runs {lindex $run 1}]] \
            least [pick $entries current least] greatest [pick $entries current greatest] \
            worst [pick $entries margin least]]
    }
    return [dict create points [llength $results] least [pick $all current least] \
        greatest [pick $all current greatest] worst [pick $all margin least] \
        failing $failing crossings $rows]
}

# REPORT
proc beibias::crossings::where {entry} {
    return "[place [dict get $entry point]], output [dict get $entry output]"
}

proc beibias::crossings::csv {results band} {
    set lines [list "process,res,cap,temp_c,vdd_v,vout_v,output,iout_na,holds"]
    foreach result $results {
        set point [dict get $result point]
        set output 0
        foreach current [dict get $result outputs] {
            incr output
            lappend lines [join [concat [lmap key {process res cap temp vdd vout} {dict get $point $key}] \
                $output $current [holds $current $band]] ,]
        }
    }
    return $lines
}

proc beibias::crossings::report {judged band} {
    lassign $band low high
    set lines [list "| Process | Resistors | Capacitors | Least output (nA) | At | Greatest output (nA) | At | Failing points |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {key row} [dict get $judged crossings] {
        set least [dict get $row least]
        set greatest [dict get $row greatest]
        lappend lines [format "| %s | %.2f | %s | %.2f | %s | %d of %d |" [join [split $key _] { | }] \
            [dict get $least current] [where $least] [dict get $greatest current] [where $greatest] \
            [dict get $row failing] [dict get $row points]]
    }
    set worst [dict get $judged worst]
    lappend lines "" \
        [format "Points: %d, each with %d outputs held to %g to %g nA." [dict get $judged points] \
            $beibias::crossings::outputs $low $high] \
        [format "Least output: %.2f nA at %s, %s." [dict get $judged least current] \
            [crossing [dict get $judged least point]] [where [dict get $judged least]]] \
        [format "Greatest output: %.2f nA at %s, %s." [dict get $judged greatest current] \
            [crossing [dict get $judged greatest point]] [where [dict get $judged greatest]]] \
        [format "Worst point (nearest a limit or farthest past it, as a ratio): %s, output %d, %.2f nA." \
            [name [dict get $worst point]] [dict get $worst output] [dict get $worst current]]
    set failing [dict get $judged failing]
    if {[llength $failing] == 0} {
        lappend lines "Failing points: none."
    } else {
        lappend lines "" "| Failing point | Worst output | Current (nA) |" "|---|---|---|"
        foreach entry $failing {
            lappend lines [format "| %s | %d | %.2f |" [name [dict get $entry point]] [dict get $entry output] \
                [dict get $entry current]]
        }
    }
    return $lines
}

# STUDY
# Runs the bench at every point (all of them unless given), one run folder a
# point, and writes crossings.csv and report.md into the folder, also when a
# point fails.
proc beibias::crossings::run {bench netlist limits folder {workers 0} {points {}}} {
    set band [band $limits]
    if {[llength $points] == 0} {
        set points [points]
    }
    file delete -force $folder
    set jobs {}
    foreach point $points {
        set name [name $point]
        set deck [beibias::block::write_deck [file join $folder decks $name.sp] [deck $bench $netlist $point]]
        lappend jobs [dict create deck $deck folder [file join $folder $name] \
            expected {iout_na isupply_na} then [list [namespace current]::currents]]
    }
    set start [clock milliseconds]
    set runs [beibias::spice::batch $jobs $workers]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set results [lmap point $points run $runs {dict merge [dict get $run result] [dict create point $point]}]
    set judged [judge $results $band]
    set channel [open [file join $folder crossings.csv] w]
    puts $channel [join [csv $results $band] \n]
    close $channel
    set lines [report $judged $band]
    set channel [open [file join $folder report.md] w]
    puts $channel [join $lines \n]
    close $channel
    return [dict merge $judged [dict create band $band lines $lines seconds $seconds \
        deck_seconds [lmap run $runs {dict get $run seconds}]]]
}
