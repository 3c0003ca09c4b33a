namespace eval beibias::sweep {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable drains {0.1 0.2 0.3 0.4 0.6 1.0 1.32}
    variable lengths {0.13 0.25 0.5 1 2 4 8 10}
    variable width 1.0
    # Stacks of 24 and 32 PMOS fingers at 0.1 and 0.2 V have no row whose
    # noise the fit follows, and the block has no PMOS stack that long.
    variable stacks {
        sg13_lv_nmos {1 2 3 4 5 8 12 16 24 32}
        sg13_lv_pmos {1 2 3 4 5 8 12 16}
    }
    variable gate_low -0.3
    variable gate_high 1.2
    variable gate_step 0.01
    variable frequencies {1 10 100 1e3 1e4 1e5 1e6 1e7 1e8}

    # Analyses a point: op, two tf and a noise run, which prints twice.
    variable analyses_per_point 5
}

proc beibias::sweep::polarity {device} {
    switch -- $device {
        sg13_lv_nmos {return 1}
        sg13_lv_pmos {return -1}
    }
    error "unknown device '$device' (known: sg13_lv_nmos, sg13_lv_pmos)"
}

proc beibias::sweep::gate_voltages {} {
    variable gate_low
    variable gate_high
    variable gate_step
    set count [expr {round(($gate_high - $gate_low) / $gate_step)}]
    set voltages {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend voltages [format %.2f [expr {$gate_low + $index * $gate_step}]]
    }
    return $voltages
}

# GEOMETRIES
# A general point is one device of W 1 um; a unit point is the leaf finger
# as a series stack.
proc beibias::sweep::geometry {kind device value} {
    variable width
    switch -- $kind {
        general {
            return [dict create w $width l $value fingers 1 stack 1]
        }
        unit {
            set finger [beibias::leaf::unit [string range $device end-3 end]_finger]
            return [dict create w [dict get $finger width] l [dict get $finger length] \
                fingers 1 stack $value]
        }
    }
    error "unknown table kind '$kind' (known: general, unit)"
}

# Every sweep point of the table set, as job settings.
proc beibias::sweep::points {{kinds {general unit}}} {
    variable devices
    variable corners
    variable temperatures
    variable drains
    variable lengths
    variable stacks
    set points {}
    foreach kind $kinds {
        foreach device $devices {
            set values [expr {$kind eq "general" ? $lengths : [dict get $stacks $device]}]
            foreach corner $corners {
                foreach temperature $temperatures {
                    foreach vds $drains {
                        foreach value $values {
                            lappend points [dict merge \
                                [dict create kind $kind device $device corner $corner \
                                    temp $temperature vds $vds] \
                                [geometry $kind $device $value]]
                        }
                    }
                }
            }
        }
    }
    return $points
}

proc beibias::sweep::name {point} {
    dict with point {}
    set geometry [expr {$kind eq "general" ? "l$l" : "stack$stack"}]
    return [string map {- m} "${device}_${corner}_${temp}_vds${vds}_$geometry"]
}

# DECK
# Source and bulk sit at 0 V. A PMOS gets negative gate and drain voltages,
# so the same loop serves both devices. The drain current flows through a
# 0 V meter, and a CCVS turns it into the voltage that .noise needs.
# The device or stack with its sources. The drain voltage is signed.
proc beibias::sweep::circuit {device drain w l stack} {
    set lines [list "vg g 0 dc 0 ac 1" "vd supply 0 $drain" "vmeter supply d 0" "hsense sense 0 vmeter 1"]
    set top d
    for {set index 1} {$index <= $stack} {incr index} {
        set bottom [expr {$index == $stack ? 0 : "n$index"}]
        lappend lines "xm$index $top g $bottom 0 $device w=${w}u l=${l}u ng=1"
        set top $bottom
    }
    return $lines
}

proc beibias::sweep::deck {point} {
    variable frequencies
    dict with point {}
    set sign [polarity $device]
    set drain [format %.3f [expr {$sign * $vds}]]
    set gates [lmap vgs [gate_voltages] {format %.2f [expr {$sign * $vgs}]}]

    set lines [list "$device [name $point]" [beibias::kit::mos_corner $corner] ".temp $temp"]
    lappend lines {*}[circuit $device $drain $w $l $stack]
    lappend lines ".control" "set num_threads=1"
    lappend lines "foreach gate $gates"
    lappend lines \
        "  alter vg dc=\$gate" \
        "  op" \
        "  let current=i(vmeter)" \
        "  set current=\$&current" \
        "  tf v(sense) vg" \
        "  let slope=transfer_function" \
        "  set gate_slope=\$&slope" \
        "  tf v(sense) vd" \
        "  let slope=transfer_function" \
        "  set drain_slope=\$&slope" \
        "  noise v(sense) vg dec 1 [lindex $frequencies 0] [lindex $frequencies end]" \
        "  setplot previous" \
        "  let spectrum=onoise_spectrum^2" \
        "  echo frequencies \$&frequency" \
        "  echo point \$gate \$current \$gate_slope \$drain_slope \$&spectrum" \
        "  destroy all" \
        "end" ".endc" ".end"
    return [join $lines \n]\n
}

proc beibias::sweep::steps {} {
    variable analyses_per_point
    return [expr {[llength [gate_voltages]] * $analyses_per_point}]
}

# PARSE
# Turns one run's log into rows of |VGS|, ID, gm, gds and Sid at each
# frequency, with the signs of a PMOS taken out. ID is the current through
# the 0 V meter into the drain, so leakage can give it either sign.
proc beibias::sweep::parse_rows {point text} {
    variable frequencies
    dict with point {}
    set sign [polarity $device]

    set lines [lsort -unique [lsearch -all -inline -glob [split $text \n] "Doing analysis at TEMP = *"]]
    foreach line $lines {
        set seen [lindex $line 5]
        if {![beibias::finite $seen] || abs($seen - $temp) > 1e-6} {
            error "run [name $point] simulated at $seen C where $temp C was set"
        }
    }
    set count [llength $frequencies]
    foreach row [lsort -unique [beibias::spice::rows $text frequencies $count]] {
        foreach seen $row expected $frequencies {
            if {abs($seen / $expected - 1.0) > 1e-4} {
                error "run [name $point] printed frequencies $row where $frequencies belong"
            }
        }
    }
    set rows {}
    foreach row [beibias::spice::rows $text point [expr {4 + $count}]] {
        set spectrum [lrange $row 4 end]
        lassign $row gate current gate_slope drain_slope
        lappend rows [list [expr {$sign * $gate}] [expr {$sign * $current}] \
            $gate_slope $drain_slope {*}$spectrum]
    }
    return $rows
}

proc beibias::sweep::parse {point text} {
    set rows [parse_rows $point $text]
    set expected [llength [gate_voltages]]
    if {[llength $rows] != $expected} {
        error "run [name $point] printed [llength $rows] points where $expected belong"
    }
    return $rows
}

# RUN
# Runs every point, one run folder each under 'folder', and writes each
# point's settings and rows to a file 'rows' beside its log as its run ends.
# Returns the paths of those files and the seconds of each run.
proc beibias::sweep::run {points folder {workers 0}} {
    set jobs {}
    foreach point $points {
        set run [file join $folder [dict get $point kind] [name $point]]
        file mkdir [file dirname $run]
        set deck [file join [file dirname $run] [name $point].sp]
        set channel [open $deck w]
        puts -nonewline $channel [deck $point]
        close $channel
        lappend jobs [dict create deck $deck folder $run steps [steps] \
            then [list [namespace current]::write_rows $point [file join $run rows]]]
    }
    set results [beibias::spice::batch $jobs $workers]
    return [dict create paths [lmap result $results {dict get $result result}] \
        seconds [lmap result $results {dict get $result seconds}]]
}

proc beibias::sweep::write_rows {point path text} {
    set rows [parse $point $text]
    set channel [open $path w]
    puts $channel [list header $point]
    foreach row $rows {
        puts $channel [list row {*}$row]
    }
    close $channel
    return $path
}

# Reads a rows file back as a dict of header and rows.
proc beibias::sweep::read_rows {path} {
    variable frequencies
    if {![file exists $path]} {
        error "sweep result $path is missing"
    }
    set text [beibias::read_file $path]
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match "header *" $line] && ![string match "row *" $line]} {
            error "unparsed line in $path: $line"
        }
    }
    set headers [lsearch -all -inline -glob [split $text \n] "header *"]
    if {[llength $headers] != 1 || [catch {lindex [lindex $headers 0] 1} header] || $header eq ""} {
        error "sweep result $path has no single header"
    }
    if {[catch {beibias::spice::rows $text row [expr {4 + [llength $frequencies]}]} rows]} {
        error "sweep result $path: $rows"
    }
    return [dict create header $header rows $rows]
}
