namespace eval beibias::size {
    variable temperatures {-40 27 125}
    variable iterations 60              ;# of each fixed point and Newton search
    variable tolerance 1e-7             ;# relative, of the loop currents
    variable passes 3                   ;# node-voltage passes of the model
    variable least_drain 0.1            ;# V, the tables' least VDS
    variable weak_idw 1e-10             ;# A/um, where gm/ID gives the slope factor
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# LOOKUPS
# All devices are stacks of leaf fingers, so every lookup goes to the unit
# tables. A MOS name is mapped to its device, stack and parallel count.
proc beibias::size::device {sizing name} {
    lassign [beibias::netlist::known $name] kind
    if {$kind ni {pmos nmos}} {
        error "$name is no transistor of the block"
    }
    set entry [dict get $sizing devices $name]
    set unit [beibias::leaf::unit [dict get $entry leaf]]
    return [dict create name $name device sg13_lv_$kind stack [dict get $entry series] \
        parallel [dict get $entry parallel] width [dict get $unit width]]
}

proc beibias::size::clamp_drain {vds} {
    variable least_drain
    set greatest [lindex $beibias::sweep::drains end]
    return [expr {min(max($vds, $least_drain), $greatest)}]
}

# Table values of a device at a drain voltage and current. A drain voltage
# below the tables' least is looked up at the least, since the lowest block
# still describes a stack whose upper fingers are in triode, and one above
# the greatest at the greatest.
proc beibias::size::at_current {model state device vds current} {
    if {![beibias::finite $current] || $current <= 0} {
        error "[dict get $device name]: current '$current' is not positive"
    }
    set idw [expr {$current / ([dict get $device parallel] * [dict get $device width])}]
    if {[catch {beibias::tables::lookup unit [dict get $device device] [dict get $state process] \
            [dict get $state temp] [clamp_drain $vds] [dict get $device stack] $idw} values]} {
        error "[dict get $device name]: $values"
    }
    return $values
}

proc beibias::size::gate_voltage {model state device vds current} {
    return [dict get [at_current $model $state $device $vds $current] vgs]
}

# A diode's gate voltage is its drain voltage, found by repeated lookup.
proc beibias::size::diode_voltage {model state device current} {
    set vgs 0.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set vgs [gate_voltage $model $state $device $vgs $current]
    }
    return $vgs
}

# Drain current at a gate voltage, by Newton steps in log ID/W: the slope
# of VGS over ln ID/W is 1/(gm/ID). A gate voltage outside the table
# block's range stops the model.
proc beibias::size::current_at {model state device vds vgs} {
    variable iterations
    set table [beibias::tables::cached [beibias::tables::path unit [dict get $device device] \
        [dict get $state process] [beibias::tables::swept_temperature [dict get $state temp]]]]
    set drain [clamp_drain $vds]
    set stack [dict get $device stack]
    if {[catch {beibias::tables::idw_range $table $drain $stack} range]} {
        error "[dict get $device name]: $range"
    }
    lassign $range low high
    set least [dict get [beibias::tables::lookup_in $table $drain $stack $low] vgs]
    set greatest [dict get [beibias::tables::lookup_in $table $drain $stack $high] vgs]
    if {$vgs < $least || $vgs > $greatest} {
        error "[dict get $device name]: gate voltage [format %.4f $vgs] V is outside the table's\
            [format %.4f $least] to [format %.4f $greatest] V at [dict get $state process]\
            [dict get $state temp] C, stack $stack, vds [format %.3f $drain]"
    }
    set idw [expr {sqrt($low * $high)}]
    for {set step 0} {$step < $iterations} {incr step} {
        set values [beibias::tables::lookup_in $table $drain $stack $idw]
        set error [expr {$vgs - [dict get $values vgs]}]
        if {abs($error) < 1e-7} {
            return [expr {$idw * [dict get $device parallel] * [dict get $device width]}]
        }
        set idw [expr {min(max($idw * exp($error * [dict get $values gm_id]), $low), $high)}]
    }
    error "[dict get $device name]: no current found for a gate voltage of [format %.4f $vgs] V"
}

# Slope factor n of a device from its weak-inversion gm/ID, for the body
# effect of a raised source: the threshold rises by (n - 1) VSB.
proc beibias::size::slope_factor {state device vds} {
    variable weak_idw
    variable boltzmann
    variable charge
    set values [beibias::tables::lookup unit [dict get $device device] [dict get $state process] \
        [dict get $state temp] [clamp_drain $vds] [dict get $device stack] $weak_idw]
    set thermal [expr {$boltzmann * ([dict get $state temp] + 273.15) / $charge}]
    return [expr {1.0 / ($thermal * [dict get $values gm_id])}]
}

# DC MODEL
# The block's operating point from the tables at one process, resistor
# corner, temperature, supply and output voltage. 'segments' holds the
# rhigh and rppd segment values of that resistor corner and temperature.
# Unknowns are the core current I2 (M2 and R1) and the CTAT current (R2).
proc beibias::size::model {sizing} {
    set model {}
    foreach name {core_pmos_diode core_pmos_copy core_nmos_diode core_nmos_wide core_cascode ctat_stack
            ctat_follower ctat_pmos_diode ctat_pmos_copy ctat_core_copy core_ctat_copy sink_ptat sink_ctat
            line_diode output} {
        dict set model $name [device $sizing $name]
    }
    return $model
}

proc beibias::size::resistance {sizing name segments} {
    set entry [dict get $sizing devices $name]
    set kind [lindex [beibias::netlist::known $name] 0]
    return [expr {[dict get $entry series] * [dict get $segments $kind] / double([dict get $entry parallel])}]
}

# Both loops, whose currents do not depend on the sinks and outputs.
proc beibias::size::loops {sizing state segments} {
    variable passes
    set model [model $sizing]
    set r1 [resistance $sizing core_resistor $segments]
    set r2 [resistance $sizing ctat_resistor $segments]
    set nodes [dict create x2 0.35 d3 0.9 g3 0.3 n1 0.35 g1 0.8 pb 0.6]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set point [solve_loops $model $state $nodes $r1 $r2 [dict get $state vdd]]
        set nodes [dict get $point nodes]
    }
    dict set point r1 $r1
    dict set point r2 $r2
    return $point
}

# Sinks, bias line and one output at a given output voltage.
proc beibias::size::line {sizing state point} {
    variable passes
    set model [model $sizing]
    set vdd [dict get $state vdd]
    set vsg_line [expr {$vdd - 0.6}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set pb [expr {$vdd - $vsg_line}]
        set ptat [current_at $model $state [dict get $model sink_ptat] $pb [dict get $point vgs1]]
        set ctat [current_at $model $state [dict get $model sink_ctat] $pb [dict get $point vg3]]
        set line [expr {$ptat + $ctat}]
        set vsg_line [diode_voltage $model $state [dict get $model line_diode] $line]
    }
    set output [current_at $model $state [dict get $model output] \
        [expr {$vdd - [dict get $state vout]}] $vsg_line]
    return [dict create sink_ptat $ptat sink_ctat $ctat line $line vsg_line $vsg_line pb [expr {$vdd - $vsg_line}] \
        output $output supply [expr {2.0 * [dict get $point i2] + [dict get $point i_r2] \
        + [dict get $point ctat_copy] + [dict get $point core_copy_d3] + [dict get $point core_copy_n1] + $line}]]
}

# The two loops at given node voltages, by a fixed point of both currents:
# the CTAT current is the stack's VGS over R2, and I2 the core's VGS
# difference over n2 R1, the factor n2 taking the body effect of M2's
# raised source. Each update contracts, since 1/gm of the stack is a fifth
# of R2 and the two diodes' 1/gm nearly cancel against R1.
proc beibias::size::solve_loops {model state nodes r1 r2 vdd} {
    variable iterations
    variable tolerance
    set wide [dict get $model core_nmos_wide]
    set slope [slope_factor $state $wide [expr {[dict get $nodes x2] - 0.05}]]
    set ctat 50e-9
    set i2 30e-9
    for {set step 0} {$step < $iterations} {incr step} {
        set vsg4 [diode_voltage $model $state [dict get $model ctat_pmos_diode] $ctat]
        set vsg1 [diode_voltage $model $state [dict get $model core_pmos_diode] $i2]
        set from_ctat [current_at $model $state [dict get $model core_ctat_copy] \
            [expr {$vdd - [dict get $nodes n1]}] $vsg4]
        set vgs1 [diode_voltage $model $state [dict get $model core_nmos_diode] [expr {$i2 + $from_ctat}]]
        set vgs2 [gate_voltage $model $state $wide [expr {[dict get $nodes x2] - $i2 * $r1}] $i2]
        set core [expr {max($vgs1 - $vgs2, 1e-4) / ($slope * $r1)}]

        set copy [current_at $model $state [dict get $model ctat_pmos_copy] [expr {$vdd - [dict get $nodes d3]}] $vsg4]
        set from_core [current_at $model $state [dict get $model ctat_core_copy] \
            [expr {$vdd - [dict get $nodes d3]}] $vsg1]
        set vg3 [gate_voltage $model $state [dict get $model ctat_stack] [dict get $nodes d3] [expr {$copy + $from_core}]]
        set loop [expr {$vg3 / $r2}]

        set change [expr {max(abs($core / $i2 - 1.0), abs($loop / $ctat - 1.0))}]
        set i2 [expr {0.5 * ($i2 + $core)}]
        set ctat [expr {0.5 * ($ctat + $loop)}]
        if {$change < $tolerance} {
            break
        }
    }
    if {$change >= $tolerance} {
        error "the core and the CTAT loop found no operating point in $iterations steps\
            at [dict get $state process] [dict get $state temp] C"
    }

    # Follower and cascode gates set the upper nodes
    set follower [dict get $model ctat_follower]
    set raised [expr {([slope_factor $state $follower $vg3] - 1.0) * $vg3}]
    set d3 [expr {$vg3 + [gate_voltage $model $state $follower [expr {$vdd - $vsg4 - $vg3}] $ctat] + $raised}]
    set cascode [dict get $model core_cascode]
    set s2 [expr {$i2 * $r1}]
    set x2 [expr {$d3 - [gate_voltage $model $state $cascode [expr {$vdd - $vsg1 - [dict get $nodes x2]}] $i2] \
        - ([slope_factor $state $cascode 0.4] - 1.0) * [dict get $nodes x2]}]
    set nodes [dict create x2 [expr {max($x2, $s2 + 0.05)}] d3 $d3 g3 $vg3 n1 $vgs1 \
        g1 [expr {$vdd - $vsg1}] pb [dict get $nodes pb]]
    return [dict create i2 $i2 i_r2 $ctat vgs1 $vgs1 vsg1 $vsg1 vsg4 $vsg4 vg3 $vg3 m1 [expr {$i2 + $from_ctat}] \
        ctat_copy $copy core_copy_d3 $from_core core_copy_n1 $from_ctat stack_current [expr {$copy + $from_core}] \
        nodes $nodes]
}

# SEGMENTS
# Segment and unit values of the passives at every resistor corner and
# temperature, from one op a corner and temperature. The voltages across a
# segment in the block are a few millivolts, hence 10 mV here.
proc beibias::size::segments {corners folder workers} {
    variable temperatures
    set wanted {}
    foreach corner $corners {
        foreach temp $temperatures {
            set key "[dict get $corner res] $temp"
            if {$key ni $wanted} {
                lappend wanted $key
            }
        }
    }
    set rhigh [beibias::leaf::unit rhigh_segment]
    set rppd [beibias::leaf::unit rppd_segment]
    set cmim [beibias::leaf::unit cmim_unit]
    set jobs {}
    foreach key $wanted {
        lassign $key res temp
        set name [string map {- m} seg_${res}_$temp]
        set deck [join [list "segment values, res $res, $temp C" \
            ".lib cornerRES.lib res_$res" ".temp $temp" \
            "vrhigh rh 0 0.01" \
            "xrhigh rh 0 0 rhigh w=[dict get $rhigh width]u l=[dict get $rhigh length]u b=0" \
            "vrppd rp 0 0.01" \
            "xrppd rp 0 0 rppd w=[dict get $rppd width]u l=[dict get $rppd length]u b=0" \
            ".lib cornerCAP.lib cap_$res" "vcap top 0 dc 0 ac 1" \
            "xcap top 0 cap_cmim w=[dict get $cmim width]u l=[dict get $cmim length]u" \
            ".control" "set num_threads=1" "op" \
            "let rhigh = -0.01 / i(vrhigh)" "let rppd = -0.01 / i(vrppd)" \
            {echo rhigh = $&rhigh} {echo rppd = $&rppd} \
            "ac lin 1 1k 1k" "let cmim = abs(imag(i(vcap))) / (2 * pi * 1e3)" {echo cmim = $&cmim} \
            ".endc" ".end"] \n]
        lappend jobs [dict create deck [beibias::block::write_deck [file join $folder $name.sp] $deck] \
            folder [file join $folder $name] expected {rhigh rppd cmim}]
    }
    set values {}
    foreach key $wanted result [beibias::spice::batch $jobs $workers] {
        dict set values $key [dict get $result figures]
    }
    return $values
}

# DESIGN INPUT
proc beibias::size::read_design {path} {
    if {![file exists $path]} {
        error "design input $path is missing"
    }
    set text [join [lsearch -all -inline -not -regexp [split [beibias::read_file $path] \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "design input $path is not a Tcl dict"
    }
    foreach {section keys} {
        targets {output_current output_band outputs supply_budget spread_budget line_budget noise_budget
            mismatch_budget headroom_vdd vout_range}
        choices {ratio core_current ctat_current output_gm_id sink_ptat_series sink_ctat_range
            line_diode_range filter_tau filter_units}
    } {
        if {![dict exists $text $section]} {
            error "design input $path has no $section"
        }
        foreach key $keys {
            if {![dict exists $text $section $key]} {
                error "design input $path: $section has no $key"
            }
            foreach value [dict get $text $section $key] {
                if {![beibias::finite $value] || $value <= 0} {
                    error "design input $path: $section $key '[dict get $text $section $key]' is not positive"
                }
            }
        }
    }
    if {![dict exists $text fixed]} {
        error "design input $path has no fixed devices"
    }
    return $text
}

# CHOICE OF COUNTS
# The whole count nearest a continuous one in log terms, from candidates
# given as {count value} pairs: the pair whose value is nearest the target.
proc beibias::size::nearest {candidates target} {
    if {[llength $candidates] == 0} {
        error "no candidates for a target of $target"
    }
    set best ""
    foreach candidate [lsort -integer -index 0 $candidates] {
        lassign $candidate count value
        if {![beibias::finite $value] || $value <= 0} {
            error "candidate $count has the value '$value'"
        }
        set distance [expr {abs(log($value / $target))}]
        if {$best eq "" || $distance < $best_distance - 1e-12} {
            set best $count
            set best_distance $distance
        }
    }
    return $best
}

# The candidate of least value, the fewer count on a tie.
proc beibias::size::least {candidates} {
    if {[llength $candidates] == 0} {
        error "no candidates to choose from"
    }
    set best ""
    foreach candidate [lsort -integer -index 0 $candidates] {
        lassign $candidate count value
        if {![beibias::finite $value]} {
            error "candidate $count has the value '$value'"
        }
        if {$best eq "" || $value < $best_value - 1e-12} {
            set best $count
            set best_value $value
        }
    }
    return $best
}

# CONDITIONS
# Every corner at every table temperature, at the corner's supply or at a
# given one.
proc beibias::size::states {corners {vdd ""} {vout 0.4}} {
    variable temperatures
    set states {}
    foreach corner $corners {
        foreach temp $temperatures {
            lappend states [dict create name [dict get $corner name] process [dict get $corner process] \
                res [dict get $corner res] temp $temp \
                vdd [expr {$vdd eq "" ? [dict get $corner vdd] : $vdd}] vout $vout]
        }
    }
    return $states
}

proc beibias::size::segments_of {segments state} {
    return [dict get $segments "[dict get $state res] [dict get $state temp]"]
}

# Least and greatest output over the states at both ends of the output
# range, with the loops of each state solved once.
proc beibias::size::band {sizing states points vouts} {
    set least Inf
    set greatest 0.0
    foreach state $states point $points {
        foreach vout $vouts {
            set output [dict get [line $sizing [dict replace $state vout $vout] $point] output]
            set least [expr {min($least, $output)}]
            set greatest [expr {max($greatest, $output)}]
        }
    }
    return [list $least $greatest]
}

# SIZING
proc beibias::size::size {design_path limits folder workers} {
    set design [read_design $design_path]
    set targets [dict get $design targets]
    set choices [dict get $design choices]
    set corners [beibias::block::corners $limits]
    set segments [segments $corners [file join $folder segments] $workers]
    lassign [dict get $targets output_band] band_low band_high
    set centre [expr {sqrt($band_low * $band_high)}]
    set typical [dict create name tt process tt res typ temp 27 vdd 1.2 vout 0.4]
    set typical_segments [segments_of $segments $typical]

    # Starting counts
    set sizing [dict create block bias100n devices [dict get $design fixed]]
    dict set sizing devices core_nmos_wide [list leaf nmos_finger series 1 parallel [dict get $choices ratio]]
    dict set sizing devices core_resistor {leaf rhigh_segment series 26 parallel 1}
    dict set sizing devices ctat_resistor {leaf rppd_segment series 90 parallel 1}
    dict set sizing devices sink_ptat [list leaf nmos_finger series [dict get $choices sink_ptat_series] parallel 1]
    lassign [dict get $choices sink_ctat_range] sink_low sink_high
    lassign [dict get $choices line_diode_range] line_low line_high
    dict set sizing devices sink_ctat [list leaf nmos_finger series [expr {($sink_low + $sink_high) / 2}] parallel 1]
    dict set sizing devices line_diode [list leaf pmos_finger series [expr {($line_low + $line_high) / 2}] parallel 1]
    dict set sizing devices filter_capacitor [list leaf cmim_unit series 1 parallel [dict get $choices filter_units]]
    dict set sizing devices filter_resistor {leaf rhigh_segment series 1 parallel 1}
    dict set sizing devices output {leaf pmos_finger series 1 parallel 1}

    # Output stack for its gm/ID at the band's centre, tt, 27 C
    set candidates {}
    foreach stack [dict get $beibias::sweep::stacks sg13_lv_pmos] {
        set values [beibias::tables::lookup unit sg13_lv_pmos tt 27 [expr {1.2 - 0.4}] $stack $centre]
        lappend candidates [list $stack [dict get $values gm_id]]
    }
    dict set sizing devices output series [nearest_reached "output gm/ID" $candidates [dict get $choices output_gm_id]]

    # R1 and R2 in whole segments for the two currents at tt, 27 C
    foreach {name key target} [list core_resistor i2 [dict get $choices core_current] \
            ctat_resistor i_r2 [dict get $choices ctat_current]] {
        for {set step 0} {$step < 8} {incr step} {
            set point [loops $sizing $typical $typical_segments]
            set count [dict get $sizing devices $name series]
            set next [expr {max(1, int(round($count * [dict get $point $key] / $target)))}]
            if {$next == $count} {
                break
            }
            dict set sizing devices $name series $next
        }
        set candidates {}
        foreach count [list [expr {$count - 1}] $count [expr {$count + 1}]] {
            if {$count < 1} {
                continue
            }
            dict set sizing devices $name series $count
            lappend candidates [list $count [dict get [loops $sizing $typical $typical_segments] $key]]
        }
        dict set sizing devices $name series [nearest_reached "$name for $key" $candidates $target]
    }

    # Loops at every corner and temperature
    set states [states $corners]
    set points [lmap state $states {loops $sizing $state [segments_of $segments $state]}]
    set vouts [dict get $targets vout_range]

    # CTAT sink for the least spread, then the line diode for the centre
    set candidates {}
    for {set count $sink_low} {$count <= $sink_high} {incr count} {
        dict set sizing devices sink_ctat series $count
        lassign [band $sizing $states $points $vouts] least greatest
        lappend candidates [list $count [expr {$greatest / $least}]]
    }
    dict set sizing devices sink_ctat series [least $candidates]
    set candidates {}
    for {set count $line_low} {$count <= $line_high} {incr count} {
        dict set sizing devices line_diode series $count
        lassign [band $sizing $states $points $vouts] least greatest
        lappend candidates [list $count [expr {sqrt($least * $greatest)}]]
    }
    dict set sizing devices line_diode series [nearest_reached "line diode for the band centre" $candidates $centre]

    # Filter
    set resistance [expr {[dict get $choices filter_tau] / ([dict get $choices filter_units] \
        * [dict get $typical_segments cmim] * [dict get $typical_segments rhigh])}]
    dict set sizing devices filter_resistor series [expr {max(1, int(round($resistance)))}]

    return [dict create sizing $sizing segments $segments states $states points $points design $design]
}

# As nearest, but a target outside the candidates' values is out of reach.
proc beibias::size::nearest_reached {what candidates target} {
    set values [lmap candidate $candidates {lindex $candidate 1}]
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$target < $least * 0.98 || $target > $greatest * 1.02} {
        error "no whole number of units reaches the target of $what,\
            [format %.4g $target] (the counts reach [format %.4g $least] to [format %.4g $greatest])"
    }
    return [nearest $candidates $target]
}

# HEADROOM
# VDS of each judged stack less 2/(gm/ID), the saturation voltage of a
# device from weak to strong inversion. Diodes and start-up switches are
# not judged, as in the block check.
proc beibias::size::margins {sizing state point line} {
    set model [model $sizing]
    set vdd [dict get $state vdd]
    set nodes [dict get $point nodes]
    set pb [dict get $line pb]
    set stacks [list \
        core_pmos_copy [expr {$vdd - [dict get $nodes n1]}] [dict get $point i2] \
        core_nmos_wide [expr {[dict get $nodes x2] - [dict get $point i2] * [dict get $point r1]}] [dict get $point i2] \
        core_cascode [expr {[dict get $nodes g1] - [dict get $nodes x2]}] [dict get $point i2] \
        ctat_stack [dict get $nodes d3] [dict get $point stack_current] \
        ctat_pmos_copy [expr {$vdd - [dict get $nodes d3]}] [dict get $point ctat_copy] \
        ctat_core_copy [expr {$vdd - [dict get $nodes d3]}] [dict get $point core_copy_d3] \
        core_ctat_copy [expr {$vdd - [dict get $nodes n1]}] [dict get $point core_copy_n1] \
        sink_ptat $pb [dict get $line sink_ptat] \
        sink_ctat $pb [dict get $line sink_ctat] \
        output [expr {$vdd - [dict get $state vout]}] [dict get $line output]]
    set margins {}
    foreach {name vds current} $stacks {
        set values [at_current $model $state [dict get $model $name] $vds $current]
        dict set margins $name [expr {$vds - 2.0 / [dict get $values gm_id]}]
    }
    return $margins
}

# PREDICTIONS
# Output current over the output range at every corner and temperature at
# the corner's supply, supply current at 1.2 V, line change from 1.08 V to 1.32 V, and the
# least headroom margin of each stack at 1.08 V with the output at the top
# of its range.
proc beibias::size::predict {sizing corners segments vouts headroom_vdd} {
    set rows {}
    foreach state [states $corners] {
        set point [loops $sizing $state [segments_of $segments $state]]
        set outputs [lmap vout [concat $vouts 0.4] {
            dict get [line $sizing [dict replace $state vout $vout] $point] output}]
        set row [dict create name [dict get $state name] temp [dict get $state temp] \
            vdd [dict get $state vdd] least [tcl::mathfunc::min {*}$outputs] \
            greatest [tcl::mathfunc::max {*}$outputs] typical [lindex $outputs end]]

        # Line change, each end of the output range
        set ends {}
        foreach vdd [lsort -real -unique [list 1.08 1.2 1.32 $headroom_vdd]] {
            set supplied [dict replace $state vdd $vdd]
            set loop [loops $sizing $supplied [segments_of $segments $state]]
            dict set ends $vdd [lmap vout $vouts {
                dict get [line $sizing [dict replace $supplied vout $vout] $loop] output}]
            if {$vdd == 1.2} {
                dict set row supply [dict get [line $sizing $supplied $loop] supply]
            }
            if {$vdd == $headroom_vdd} {
                set low [dict replace $supplied vout [lindex $vouts end]]
                set margins [margins $sizing $low $loop [line $sizing $low $loop]]
                check_margins [dict map {name margin} $margins {
                    list $margin "[dict get $state name], [dict get $state temp] C"}]
                dict set row margins $margins
            }
        }
        set change 0.0
        foreach high [dict get $ends 1.32] low [dict get $ends 1.08] middle [dict get $ends 1.2] {
            set change [expr {max($change, 100.0 * abs($high - $low) / $middle)}]
        }
        dict set row line_change $change
        lappend rows $row
    }
    return $rows
}

# Least margin of each stack over all rows, with where it is.
proc beibias::size::worst_margins {rows} {
    set worst {}
    foreach row $rows {
        dict for {name margin} [dict get $row margins] {
            if {![dict exists $worst $name] || $margin < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $margin "[dict get $row name], [dict get $row temp] C"]
            }
        }
    }
    return $worst
}

# Stops the sizing on a negative margin, naming the stack.
proc beibias::size::check_margins {worst} {
    dict for {name entry} $worst {
        lassign $entry margin where
        if {![beibias::finite $margin]} {
            error "headroom of $name is '$margin'"
        }
        if {$margin < 0} {
            error "headroom margin of $name is [format %.1f [expr {1000 * $margin}]] mV at $where, 1.08 V"
        }
    }
}

# SIZING FILE AND REPORT
proc beibias::size::sizing_text {sizing design_path} {
    set lines [list "# generated by beibias size from $design_path and the device tables" "block bias100n" "devices \{"]
    foreach {name kind terminals} $beibias::netlist::devices {
        set entry [dict get $sizing devices $name]
        lappend lines [format "    %-17s \{leaf %s series %d parallel %d\}" $name [dict get $entry leaf] \
            [dict get $entry series] [dict get $entry parallel]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc beibias::size::report {source sizing rows noise sigma} {
    set nano 1e9
    set lines [list "# generated by $source and the device tables" "" \
        "Predicted figures of the sized block, from the device tables and the calculator. The\
        DC model solves the core and the VGS/R2 loop at every process corner and table\
        temperature, with the resistor segments of each corner from one op a corner." ""]

    lappend lines "## Counts" "" "| Device | Leaf | Series | Parallel |" "|---|---|---|---|"
    foreach name {core_resistor ctat_resistor sink_ptat sink_ctat line_diode output filter_resistor filter_capacitor} {
        set entry [dict get $sizing devices $name]
        lappend lines "| $name | [dict get $entry leaf] | [dict get $entry series] | [dict get $entry parallel] |"
    }

    lappend lines "" "## Output current" "" \
        "| Corner | Temperature (C) | Supply (V) | Least (nA) | Greatest (nA) | At 0.4 V (nA) | Supply current at 1.2 V (nA) | Line change (%) |" \
        "|---|---|---|---|---|---|---|---|"
    set least Inf
    set greatest 0.0
    foreach row $rows {
        lappend lines [format "| %s | %s | %.2f | %.2f | %.2f | %.2f | %.1f | %.2f |" [dict get $row name] \
            [dict get $row temp] [dict get $row vdd] [expr {$nano * [dict get $row least]}] \
            [expr {$nano * [dict get $row greatest]}] [expr {$nano * [dict get $row typical]}] \
            [expr {$nano * [dict get $row supply]}] [dict get $row line_change]]
        set least [expr {min($least, [dict get $row least])}]
        set greatest [expr {max($greatest, [dict get $row greatest])}]
    }
    lappend lines "" [format "Band %.2f to %.2f nA, spread %.3f, centre %.2f nA." [expr {$nano * $least}] \
        [expr {$nano * $greatest}] [expr {$greatest / $least}] [expr {$nano * sqrt($least * $greatest)}]]

    lappend lines "" "## Headroom at 1.08 V" "" "| Stack | Least margin (mV) | Where |" "|---|---|---|"
    dict for {name entry} [worst_margins $rows] {
        lassign $entry margin where
        lappend lines [format "| %s | %.1f | %s |" $name [expr {1000 * $margin}] $where]
    }

    lappend lines "" "## Noise and mismatch at tt, 27 C" "" "| Figure | Predicted |" "|---|---|" \
        [format "| output noise, 1 Hz to 10 kHz | %.4g A rms, %.4f %% |" [dict get $noise rms] [dict get $noise pct]] \
        [format "| sigma of the output pair | %.3f %% |" $sigma]
    return [join $lines \n]\n
}

# PREDICTED AGAINST SIMULATED
# Tolerances of each kind of figure at tt, 27 C, as a factor either way.
namespace eval beibias::size {
    variable factors {output 1.1 supply 1.1 line 1.5 noise 1.3 sigma 1.3}
}

# The figures at tt, 27 C that the benches also give, as the sizing
# predicts them.
proc beibias::size::typical_figures {sizing segments noise sigma vouts} {
    set state [dict create name tt process tt res typ temp 27 vdd 1.2 vout 0.4]
    set figures [dict create noise $noise sigma $sigma]
    set ends {}
    foreach vdd {1.08 1.2 1.32} {
        set supplied [dict replace $state vdd $vdd]
        set point [loops $sizing $supplied [segments_of $segments $supplied]]
        foreach vout $vouts {
            set line [line $sizing [dict replace $supplied vout $vout] $point]
            dict set ends $vout $vdd [dict get $line output]
            if {$vdd == 1.2} {
                dict set figures output_$vout [expr {1e9 * [dict get $line output]}]
                dict set figures supply [expr {1e9 * [dict get $line supply]}]
            }
        }
    }
    set change 0.0
    foreach vout $vouts {
        set change [expr {max($change, 100.0 * abs([dict get $ends $vout 1.32] - [dict get $ends $vout 1.08]) \
            / [dict get $ends $vout 1.2])}]
    }
    dict set figures line $change
    return $figures
}

# Rows of signoff's values.csv: row, where, value. A field may be quoted.
proc beibias::size::read_values {path} {
    if {![file exists $path]} {
        error "values $path are missing"
    }
    set rows {}
    set number 0
    foreach line [split [beibias::read_file $path] \n] {
        incr number
        if {$number == 1 || [string trim $line] eq ""} {
            continue
        }
        set fields {}
        set rest $line
        while {$rest ne ""} {
            if {[regexp {^"([^"]*)"(?:,|$)(.*)$} $rest -> field rest]
                    || [regexp {^([^,"]*)(?:,|$)(.*)$} $rest -> field rest]} {
                lappend fields $field
            } else {
                error "unparsed line $number of $path: $line"
            }
        }
        if {[llength $fields] < 3 || ![beibias::finite [lindex $fields 2]]} {
            error "unparsed line $number of $path: $line"
        }
        lappend rows [lrange $fields 0 2]
    }
    return $rows
}

# The bench figures at tt, 27 C, 1.2 V: the least output at each end of its
# range, the supply, the worst line change over both ends, the worst noise
# of the eight outputs and the sigma of the pair.
proc beibias::size::bench_figures {rows vouts} {
    set wanted [dict create supply {supply {tt temp=27 vdd=1.2}} \
        line {line {tt temp=27 vout=*}} noise {noise tt} sigma {mismatch {tt, sigma of *}}]
    foreach vout $vouts {
        dict set wanted output_$vout [list iout "tt temp=27 vdd=1.2 vout=$vout"]
    }
    set figures {}
    dict for {figure pattern} $wanted {
        lassign $pattern row where
        set values {}
        foreach entry $rows {
            if {[lindex $entry 0] eq $row && [string match $where [lindex $entry 1]]} {
                lappend values [lindex $entry 2]
            }
        }
        if {[llength $values] == 0} {
            error "no bench value of $figure ($row at $where)"
        }
        dict set figures $figure [expr {[string match output_* $figure]
            ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
    }
    return $figures
}

# Predicted over simulated for each figure, and whether it lies within its
# factor either way.
proc beibias::size::compare {predicted simulated} {
    variable factors
    set rows {}
    dict for {figure value} $simulated {
        if {![dict exists $predicted $figure]} {
            error "no predicted value of $figure"
        }
        set prediction [dict get $predicted $figure]
        foreach number [list $prediction $value] {
            if {![beibias::finite $number] || $number <= 0} {
                error "$figure: '$number' is not a positive figure"
            }
        }
        set kind [expr {[string match output_* $figure] ? "output" : $figure}]
        set factor [dict get $factors $kind]
        set ratio [expr {double($prediction) / $value}]
        lappend rows [dict create figure $figure predicted $prediction simulated $value ratio $ratio \
            factor $factor holds [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]]
    }
    return $rows
}

# The predicted figures that beibias size writes beside its report.
proc beibias::size::read_predicted {path} {
    if {![file exists $path]} {
        error "predicted figures $path are missing"
    }
    set figures {}
    foreach line [split [beibias::read_file $path] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || ![beibias::finite [lindex $line 1]]} {
            error "unparsed line in $path: $line"
        }
        dict set figures {*}$line
    }
    return $figures
}
