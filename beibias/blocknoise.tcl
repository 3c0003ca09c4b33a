namespace eval beibias::blocknoise {
    variable corner tt
    variable temp 27
    variable vout 0.4
    variable band {1 1e4}
    variable points_per_decade 20
    variable output 1
    variable chain_factor 1.3

    # Noise sources of the PSP model that sit between drain and source of
    # the channel, which is what the tables and the predictor describe.
    variable channel_sources {flicker idid ididedge}

    # Segment values at tt, 27 C (benches/probes/leaf_units.sp)
    variable segments {rhigh 65.08e3 rppd 50.92e3}
}

# GROUPS
# Every transistor and resistor of the sizing as one group, with the nets
# across the whole stack and the tag of each finger or segment. Of the eight
# outputs only the one under test is a group.
proc beibias::blocknoise::groups {sizing} {
    variable output
    beibias::netlist::check_sizing $sizing
    set groups {}
    foreach {name kind terminals} $beibias::netlist::devices {
        if {$kind eq "cmim"} {
            continue
        }
        set entry [dict get $sizing devices $name]
        set series [dict get $entry series]
        set parallel [dict get $entry parallel]
        set stack $name
        if {$kind in {pmos nmos}} {
            lassign $terminals drain gate source
        } else {
            lassign $terminals drain source
        }
        if {$name eq "output"} {
            set stack output$output
            set drain out$output
        }
        set tags {}
        for {set branch 1} {$branch <= $parallel} {incr branch} {
            for {set step 1} {$step <= $series} {incr step} {
                lappend tags [beibias::leaf::tag $stack $branch $step $parallel $series]
            }
        }
        set drain_tag [beibias::leaf::tag $stack 1 $series $parallel $series]
        lappend groups [dict create name $stack kind $kind drain $drain source $source \
            series $series parallel $parallel tags $tags drain_tag $drain_tag]
    }
    return $groups
}

proc beibias::blocknoise::node {net} {
    if {$net eq "vss"} {
        return 0
    }
    if {$net eq "vdd" || [string match out* $net]} {
        return $net
    }
    return xdut.$net
}

proc beibias::blocknoise::voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# DECKS
proc beibias::blocknoise::tt_corner {limits} {
    variable corner
    foreach entry [beibias::block::corners $limits] {
        if {[dict get $entry name] eq $corner} {
            return $entry
        }
    }
    error "$limits has no corner named $corner"
}

# One op and one noise run of the output under test with a summary at every
# point. The spectra of every noise source go to noise1.raw.
proc beibias::blocknoise::noise_deck {netlist corner groups} {
    variable temp
    variable vout
    variable band
    variable points_per_decade
    variable output
    lassign $band low high
    set control {op}
    foreach group $groups {
        set name [dict get $group name]
        set drain [node [dict get $group drain]]
        set source [node [dict get $group source]]
        lappend control "let vds = abs([voltage $drain] - [voltage $source])" "echo vds_$name = \$&vds"
        if {[dict get $group kind] in {pmos nmos}} {
            set probe [beibias::block::probe [dict get $group drain_tag] [dict get $group kind] ids]
            lappend control "let current = abs($probe)" "echo id_$name = \$&current"
        }
    }
    lappend control "let current = abs(i(vout$output))" "echo output_current = \$&current" \
        "noise v(sense) vdd dec $points_per_decade $low $high 1" \
        "let total = onoise_total" "echo total = \$&total" \
        "setplot previous" "set filetype=ascii" "write noise1.raw all" \
        "let points = length(frequency)" "echo points = \$&points"
    return [beibias::block::deck "noise summary" $netlist $corner $temp "dc [dict get $corner vdd] ac 1" \
        $vout $control {} [list "hsense sense 0 vout$output 1"]]
}

# A unit ac current across the whole group, read at the output under test.
# The op goes straight to source stepping, because gmin stepping fails at tt
# first and took four fifths of a run, and source stepping alone gave the
# same gains to six digits.
proc beibias::blocknoise::gain_deck {netlist corner group} {
    variable temp
    variable vout
    variable band
    variable points_per_decade
    variable output
    lassign $band low high
    set drain [node [dict get $group drain]]
    set source [node [dict get $group source]]
    set control [list "ac dec $points_per_decade $low $high" \
        "let gain = mag(i(vout$output))" "let hertz = real(frequency)" "let index = 0" \
        "while index lt length(hertz)" \
        "  let point = hertz\[index\]" "  let value = gain\[index\]" \
        "  echo \"gain \$&point \$&value\"" "  let index = index + 1" "end"]
    return [beibias::block::deck "gain of [dict get $group name]" $netlist $corner $temp \
        [dict get $corner vdd] $vout $control {} \
        [list "iinject $drain $source dc 0 ac 1" ".option noopiter gminsteps=0"]]
}

# RAW FILE
# An ascii raw file of one real plot: a dict of the frequencies and, for
# every variable, its name and values, in file order (names can repeat).
proc beibias::blocknoise::read_raw {path} {
    if {![file exists $path]} {
        error "raw file $path is missing"
    }
    set lines [split [beibias::read_file $path] \n]
    set count ""
    set points ""
    set names {}
    set at 0
    foreach line $lines {
        incr at
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[regexp {^\t(\d+)\t([^\t]+)\t} $line -> index name]} {
            lappend names $name
            continue
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $count < 2} {
        error "raw file $path: unreadable header"
    }
    set values [regexp -all -inline {\S+} [join [lrange $lines $at end] " "]]
    if {[llength $values] != $points * ($count + 1)} {
        error "raw file $path: [llength $values] values where [expr {$points * ($count + 1)}] belong"
    }
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $values [expr {$point * ($count + 1)}] [expr {($point + 1) * ($count + 1) - 1}]]
        if {[lindex $row 0] != $point} {
            error "raw file $path: point [lindex $row 0] where $point belongs"
        }
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $row $index+1]
            if {![beibias::finite $value]} {
                error "raw file $path: unparsed value '$value'"
            }
            lset columns $index [concat [lindex $columns $index] $value]
        }
    }
    if {[lindex $names 0] ne "frequency"} {
        error "raw file $path: the first variable is [lindex $names 0], not frequency"
    }
    return [dict create frequencies [lindex $columns 0] names [lrange $names 1 end] \
        columns [lrange $columns 1 end]]
}

# Splits a noise vector name into the instance tag and the source.
proc beibias::blocknoise::source_of {name} {
    if {[regexp {^onoise_[a-z]\.xdut\.x([A-Za-z0-9_]+)\.(nsg13_lv_[np]mos|nr1|r1)(?:_(.+))?$} $name \
            -> tag - source]} {
        return [list $tag $source]
    }
    return {}
}

# Output power density of each group at each point, from its channel
# sources and from all of its sources. A vector of the output under test
# that belongs to no group, or an unknown name, stops the check.
proc beibias::blocknoise::contributions {raw groups} {
    variable channel_sources
    set owner {}
    foreach group $groups {
        foreach tag [dict get $group tags] {
            dict set owner $tag [dict get $group name]
        }
    }
    set points [llength [dict get $raw frequencies]]
    set zero [lrepeat $points 0.0]
    set result {}
    foreach group $groups {
        dict set result [dict get $group name] [dict create channel $zero flicker $zero all $zero]
    }
    set others $zero
    foreach name [dict get $raw names] column [dict get $raw columns] {
        if {$name eq "onoise_spectrum" || [string match inoise_* $name]} {
            continue
        }
        set parts [source_of $name]
        if {$parts eq ""} {
            error "unknown noise vector '$name'"
        }
        lassign $parts tag source
        if {$source eq ""} {
            continue
        }
        set power [lmap value $column {expr {$value * $value}}]
        if {![dict exists $owner $tag]} {
            set others [lmap a $others b $power {expr {$a + $b}}]
            continue
        }
        set group [dict get $owner $tag]
        set entry [dict get $result $group]
        dict set entry all [lmap a [dict get $entry all] b $power {expr {$a + $b}}]
        if {$source in $channel_sources} {
            dict set entry channel [lmap a [dict get $entry channel] b $power {expr {$a + $b}}]
        }
        if {$source eq "flicker"} {
            dict set entry flicker [lmap a [dict get $entry flicker] b $power {expr {$a + $b}}]
        }
        dict set result $group $entry
    }
    return [list $result $others]
}

# BAND POWER
# Each interval between points is taken as a power law, as ngspice does.
proc beibias::blocknoise::band_power {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "band power needs two or more points with a density each"
    }
    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            s1 [lrange $densities 0 end-1] s2 [lrange $densities 1 end] {
        foreach value [list $f1 $f2 $s1 $s2] {
            if {![beibias::finite $value] || $value < 0} {
                error "band power needs positive frequencies and densities, not '$value'"
            }
        }
        if {$f2 <= $f1} {
            error "frequencies must rise, not $f1 then $f2 Hz"
        }
        if {$s1 == 0 || $s2 == 0} {
            set total [expr {$total + ($s1 + $s2) / 2.0 * ($f2 - $f1)}]
            continue
        }
        set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
        if {abs($exponent + 1.0) < 1e-9} {
            set total [expr {$total + $s1 * $f1 * log($f2 / $f1)}]
        } else {
            set total [expr {$total + $s1 * $f1 / ($exponent + 1.0) * (pow($f2 / $f1, $exponent + 1.0) - 1.0)}]
        }
    }
    return $total
}

# PREDICTION
# The predictor's density of one group at each frequency, in A^2/Hz: its
# branches are alike and add in power.
proc beibias::blocknoise::predicted_density {prediction parallel frequencies} {
    set flicker [dict get $prediction flicker_1hz]
    set alpha [dict get $prediction alpha]
    set white [dict get $prediction white]
    return [lmap f $frequencies {expr {$parallel * ($flicker / pow($f, $alpha) + $white)}}]
}

proc beibias::blocknoise::case_of {group bias} {
    variable corner
    variable temp
    set name [dict get $group name]
    foreach key [list id_$name vds_$name] {
        if {![dict exists $bias $key]} {
            error "the noise run printed no $key"
        }
    }
    return [dict create device sg13_lv_[dict get $group kind] corner $corner temp $temp \
        vds [dict get $bias vds_$name] stack [dict get $group series] id [dict get $bias id_$name]]
}

# Resistor thermal noise by the calculator, from the segment value.
proc beibias::blocknoise::resistor_density {group frequencies} {
    variable segments
    variable temp
    set resistance [expr {[dict get $segments [dict get $group kind]] * [dict get $group series] \
        / double([dict get $group parallel])}]
    set density [beibias::noise::resistor_current $resistance [beibias::noise::kelvin $temp]]
    return [lmap f $frequencies {set density}]
}

# JUDGEMENT
# Predicted over simulated: spot ratios at the ends of the band and the
# ratio of the band rms values.
proc beibias::blocknoise::ratios {frequencies predicted simulated} {
    set ratios {}
    foreach index {0 end} {
        set s [lindex $simulated $index]
        if {$s <= 0} {
            error "simulated density at [lindex $frequencies $index] Hz is not positive"
        }
        lappend ratios [expr {sqrt([lindex $predicted $index] / $s)}]
    }
    set power [band_power $frequencies $simulated]
    if {$power <= 0} {
        error "simulated band power is not positive"
    }
    lappend ratios [expr {sqrt([band_power $frequencies $predicted] / $power)}]
    return $ratios
}

proc beibias::blocknoise::chain_holds {ratio} {
    variable chain_factor
    if {![beibias::finite $ratio] || $ratio <= 0} {
        error "chain ratio '$ratio' is not a positive number"
    }
    return [expr {$ratio <= $chain_factor && $ratio >= 1.0 / $chain_factor}]
}

# A group outside the factor is a failure unless the pending list names it,
# and a named group within the factor is a stale row.
proc beibias::blocknoise::verdict {passed name misses} {
    if {!$passed} {
        return [expr {$name in $misses ? "listed" : "outside"}]
    }
    return [expr {$name in $misses ? "stale" : ""}]
}

# Misses of this check in the pending list, by group name.
proc beibias::blocknoise::listed_misses {pending} {
    return [beibias::listed_misses $pending block_noise]
}

# SIMULATION
# The noise run of the block at tt with its summary, and a gain run for
# every group. Returns the op figures, the frequencies, each group's output
# contributions and squared gains, and the output power of the devices
# outside the groups.
proc beibias::blocknoise::simulate {sizing corner folder workers} {
    variable band
    variable points_per_decade
    set groups [groups $sizing]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder bias100n.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [beibias::netlist::text $sizing]
    close $channel

    set jobs [list [dict create deck [beibias::block::write_deck [file join $folder noise.sp] \
        [noise_deck $netlist $corner $groups]] folder [file join $folder noise] \
        expected {total points output_current}]]
    foreach group $groups {
        set name [dict get $group name]
        lappend jobs [dict create deck [beibias::block::write_deck [file join $folder gain_$name.sp] \
            [gain_deck $netlist $corner $group]] folder [file join $folder gain_$name]]
    }
    set results [beibias::spice::batch $jobs $workers]
    set bias [dict get [lindex $results 0] figures]
    set raw [read_raw [file join $folder noise noise1.raw]]
    set frequencies [dict get $raw frequencies]
    lassign $band low high
    set expected [expr {round($points_per_decade * log10($high / $low)) + 1}]
    if {[llength $frequencies] != $expected || [dict get $bias points] != $expected} {
        error "the noise run has [llength $frequencies] points, not $expected"
    }
    set spectrum ""
    foreach name [dict get $raw names] column [dict get $raw columns] {
        if {$name eq "onoise_spectrum"} {
            set spectrum [lmap value $column {expr {$value * $value}}]
        }
    }
    if {$spectrum eq ""} {
        error "the noise run wrote no output spectrum"
    }
    lassign [contributions $raw $groups] contributions others

    set gains {}
    foreach group $groups result [lrange $results 1 end] {
        set name [dict get $group name]
        set rows [beibias::spice::rows [dict get $result text] gain 2]
        if {[llength $rows] != $expected} {
            error "the gain run of $name printed [llength $rows] points, not $expected"
        }
        set squares {}
        foreach row $rows f $frequencies {
            lassign $row hertz gain
            if {abs($hertz / $f - 1.0) > 1e-4} {
                error "the gain run of $name is at $hertz Hz where the noise run is at $f Hz"
            }
            if {$gain <= 0} {
                error "the gain of $name is zero at $hertz Hz"
            }
            lappend squares [expr {$gain * $gain}]
        }
        dict set gains $name $squares
    }
    return [dict create groups $groups bias $bias frequencies $frequencies spectrum $spectrum \
        contributions $contributions gains $gains others $others]
}

# CHECK
# Predicts every transistor group from the tables and every resistor by the
# calculator, and sums the predictions through the simulated gains into the
# output noise of the whole chain.
proc beibias::blocknoise::check {sizing_path limits pending folder {workers 0}} {
    set sizing [beibias::netlist::read_sizing $sizing_path]
    set corner [tt_corner $limits]
    set misses [listed_misses $pending]
    set run [simulate $sizing $corner $folder $workers]
    dict with run {}
    set expected [llength $frequencies]

    # Devices
    set rows {}
    set chain [lrepeat $expected 0.0]
    set verdicts {outside {} listed {} stale {}}
    set all {}
    set unpredicted [lrepeat $expected 0.0]
    foreach group $groups {
        set name [dict get $group name]
        set squares [dict get $gains $name]
        set resistor [expr {[dict get $group kind] ni {pmos nmos}}]
        set simulated [lmap c [dict get $contributions $name [expr {$resistor ? "all" : "channel"}]] \
            g $squares {expr {$c / $g}}]
        if {$resistor} {
            set predicted [resistor_density $group $frequencies]
            set row [list $name - [format %.3f [dict get $bias vds_$name]] -]
        } else {
            set case [case_of $group $bias]
            set row [list $name [format %.4g [dict get $case id]] [format %.3f [dict get $case vds]]]
            if {[catch {beibias::predict::device $case} prediction]} {
                lappend rows "| [join $row { | }] | - | - | - | - | no prediction: $prediction |"
                set unpredicted [lmap a $unpredicted b [dict get $contributions $name all] {expr {$a + $b}}]
                set verdict [verdict 0 $name $misses]
                dict lappend verdicts $verdict $name
                continue
            }
            set predicted [predicted_density $prediction [dict get $group parallel] $frequencies]
            lappend row [format %.3g [dict get $prediction gm_id]]
        }
        set chain [lmap a $chain g $squares p $predicted {expr {$a + $g * $p}}]
        set group_ratios [ratios $frequencies $predicted $simulated]
        lappend all {*}[lmap ratio $group_ratios {list $ratio $name}]
        set passed [expr {[lsearch -all -inline -not [lmap ratio $group_ratios {beibias::predict::within $ratio}] 1] eq ""}]
        lappend row {*}[lmap ratio $group_ratios {format %.3f $ratio}]
        lappend rows "| [join $row { | }] | [expr {$passed ? {within} : {outside}}] |"
        set verdict [verdict $passed $name $misses]
        if {$verdict ne ""} {
            dict lappend verdicts $verdict $name
        }
    }

    # Chain
    set simulated_total [dict get $bias total]
    set predicted_total [expr {sqrt([band_power $frequencies $chain])}]
    set chain_ratio [expr {$predicted_total / $simulated_total}]
    set left_out [expr {[band_power $frequencies $others] / ($simulated_total * $simulated_total)}]
    set unpredicted [expr {[band_power $frequencies $unpredicted] / ($simulated_total * $simulated_total)}]
    set current [dict get $bias output_current]

    set lines [list \
        "| device | ID (A) | VDS (V) | gm/ID (1/V) | ratio 1 Hz | ratio 10 kHz | ratio 1 Hz to 10 kHz | |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows]
    set worst [expr {[llength $all] ? [beibias::predict::worst [lmap item $all {lindex $item 0}]] : ""}]
    set worst_device ""
    foreach item $all {
        if {[lindex $item 0] == $worst} {
            set worst_device [lindex $item 1]
            break
        }
    }
    return [dict create lines $lines devices [llength $groups] outside [dict get $verdicts outside] \
        listed [dict get $verdicts listed] stale [dict get $verdicts stale] worst $worst worst_device $worst_device simulated_total $simulated_total \
        predicted_total $predicted_total chain_ratio $chain_ratio chain_holds [chain_holds $chain_ratio] \
        current $current left_out $left_out unpredicted $unpredicted]
}
