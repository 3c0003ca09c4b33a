namespace eval beibias::netlist {
    variable outputs 8
    variable ports {vdd vss}

    # Leaf cell of each kind of device
    variable leaves {
        pmos  pmos_finger
        nmos  nmos_finger
        rhigh rhigh_segment
        rppd  rppd_segment
        cmim  cmim_unit
    }

    # BLOCK TOPOLOGY
    # name kind terminals; MOS terminals are drain gate source, resistors
    # and capacitors a b (a capacitor's a is its top plate).
    variable devices {
        core_pmos_diode   pmos {g1 g1 vdd}
        core_pmos_copy    pmos {n1 g1 vdd}
        core_nmos_diode   nmos {n1 n1 vss}
        core_nmos_wide    nmos {x2 n1 s2}
        core_cascode      nmos {g1 d3 x2}
        core_resistor     rhigh {s2 vss}
        ctat_stack        nmos {d3 g3 vss}
        ctat_follower     nmos {d4 d3 g3}
        ctat_resistor     rppd {g3 vss}
        ctat_pmos_diode   pmos {d4 d4 vdd}
        ctat_pmos_copy    pmos {d3 d4 vdd}
        ctat_core_copy    pmos {d3 g1 vdd}
        ctat_compensation cmim {d3 vss}
        core_ctat_copy    pmos {n1 d4 vdd}
        startup_sense     pmos {su pb vdd}
        startup_sink      nmos {su vss x2}
        startup_hold      cmim {su vss}
        startup_pull      pmos {n1 su g1}
        startup_push      pmos {d3 su vdd}
        sink_ptat         nmos {pb n1 vss}
        sink_ctat         nmos {pb g3 vss}
        line_diode        pmos {pb pb vdd}
        filter_resistor   rhigh {pb pf}
        filter_capacitor  cmim {pf vdd}
        output            pmos {out pf vdd}
    }
}

proc beibias::netlist::known {name} {
    variable devices
    foreach {device kind terminals} $devices {
        if {$device eq $name} {
            return [list $kind $terminals]
        }
    }
    return {}
}

proc beibias::netlist::port_list {} {
    variable outputs
    variable ports
    set list $ports
    for {set index 1} {$index <= $outputs} {incr index} {
        lappend list out$index
    }
    return $list
}

# SIZING FILE
# A Tcl dict, lines starting with # left out. Every device of the topology
# needs its leaf cell and whole series and parallel counts of at least 1.
proc beibias::netlist::read_sizing {path} {
    if {![file exists $path]} {
        error "sizing $path is missing"
    }
    set text [join [lsearch -all -inline -not -regexp [split [beibias::read_file $path] \n] {^\s*#}] \n]
    if {[catch {check_sizing $text} message]} {
        error "sizing $path: $message"
    }
    return $text
}

proc beibias::netlist::check_sizing {sizing} {
    variable devices
    variable leaves
    if {[catch {dict size $sizing}] || ![dict exists $sizing devices]
            || [catch {dict size [dict get $sizing devices]}]} {
        error "not a dict with a 'devices' entry"
    }
    set given [dict get $sizing devices]
    foreach name [dict keys $given] {
        if {[known $name] eq ""} {
            error "device $name is not part of the block"
        }
    }
    foreach {name kind -} $devices {
        if {![dict exists $given $name]} {
            error "device $name is missing"
        }
        set entry [dict get $given $name]
        if {[catch {dict size $entry}]} {
            error "device $name: '$entry' is not a dict"
        }
        foreach key {leaf series parallel} {
            if {![dict exists $entry $key]} {
                error "device $name has no $key"
            }
        }
        set leaf [dict get $entry leaf]
        if {[catch {beibias::leaf::unit $leaf} message]} {
            error "device $name: $message"
        }
        if {$leaf ne [dict get $leaves $kind]} {
            error "device $name is a $kind device and needs the leaf cell [dict get $leaves $kind], not $leaf"
        }
        foreach key {series parallel} {
            set count [dict get $entry $key]
            if {![string is integer -strict $count] || $count < 1} {
                error "device $name: $key count '$count' is not a whole number of at least 1"
            }
        }
        if {$kind eq "cmim" && [dict get $entry series] != 1} {
            error "device $name: capacitor units are only placed in parallel"
        }
    }
}

# NETLIST
# Every finger, segment and unit is an instance of its own, with no m=, so
# that the kit draws mismatch for each of them as it does on silicon.
proc beibias::netlist::instances {name kind terminals entry {suffix ""}} {
    set unit [beibias::leaf::unit [dict get $entry leaf]]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set series [dict get $entry series]
    set parallel [dict get $entry parallel]
    set lines {}
    if {$kind in {pmos nmos}} {
        lassign $terminals drain gate source
        set bulk [expr {$kind eq "pmos" ? "vdd" : "vss"}]
        set model sg13_lv_$kind
    } else {
        lassign $terminals drain source
    }
    for {set branch 1} {$branch <= $parallel} {incr branch} {
        set low $source
        for {set step 1} {$step <= $series} {incr step} {
            set tag [beibias::leaf::tag $name$suffix $branch $step $parallel $series]
            set high [expr {$step == $series ? $drain : "${name}${suffix}_${branch}_${step}"}]
            switch -- $kind {
                pmos - nmos {
                    lappend lines "x$tag $high $gate $low $bulk $model w=${width}u l=${length}u ng=1"
                }
                rhigh - rppd {
                    lappend lines "x$tag $high $low vss $kind w=${width}u l=${length}u b=0"
                }
                cmim {
                    lappend lines "x$tag $high $low cap_cmim w=${width}u l=${length}u"
                }
            }
            set low $high
        }
    }
    return $lines
}

# The whole block as one subcircuit. 'opens' maps a device to the net that
# takes the place of its gate, which becomes a port (loop-gain benches).
proc beibias::netlist::text {sizing {opens {}} {title ""}} {
    variable devices
    variable outputs
    check_sizing $sizing
    set given [dict get $sizing devices]
    set ports [port_list]
    dict for {device net} $opens {
        lassign [known $device] kind terminals
        if {$kind ni {pmos nmos}} {
            error "cannot open the gate of '$device': no such transistor in the block"
        }
        lappend ports $net
        if {[lindex $terminals 1] ni $ports} {
            lappend ports [lindex $terminals 1]
        }
    }
    set lines {}
    if {$title ne ""} {
        lappend lines "* $title"
    }
    lappend lines ".subckt bias100n [join $ports]"
    foreach {name kind terminals} $devices {
        set entry [dict get $given $name]
        if {[dict exists $opens $name]} {
            lset terminals 1 [dict get $opens $name]
        }
        lappend lines "* [string toupper [string map {_ { }} $name]]"
        if {$name eq "output"} {
            for {set index 1} {$index <= $outputs} {incr index} {
                lappend lines {*}[instances $name $kind [lreplace $terminals 0 0 out$index] $entry $index]
            }
        } else {
            lappend lines {*}[instances $name $kind $terminals $entry]
        }
    }
    lappend lines ".ends bias100n"
    return "[join $lines \n]\n"
}

# The drain-side finger of every branch of every MOS stack, as
# {stack tag kind}; the outputs are stacks output1 to output8.
proc beibias::netlist::drain_fingers {sizing} {
    variable devices
    variable outputs
    check_sizing $sizing
    set list {}
    foreach {name kind -} $devices {
        if {$kind ni {pmos nmos}} {
            continue
        }
        set entry [dict get $sizing devices $name]
        set series [dict get $entry series]
        set parallel [dict get $entry parallel]
        set stacks [list $name]
        if {$name eq "output"} {
            set stacks {}
            for {set index 1} {$index <= $outputs} {incr index} {
                lappend stacks output$index
            }
        }
        foreach stack $stacks {
            for {set branch 1} {$branch <= $parallel} {incr branch} {
                lappend list [list $stack [beibias::leaf::tag $stack $branch $series $parallel $series] $kind]
            }
        }
    }
    return $list
}

proc beibias::netlist::write {sizing_path target {opens {}}} {
    set sizing [read_sizing $sizing_path]
    set title "bias100n: generated by beibias netlist from the sizing [file tail $sizing_path], do not edit"
    set text [text $sizing $opens $title]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}
