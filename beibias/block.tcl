package require json

namespace eval beibias::block {
    variable spread_most 2.3
    variable margin_least 45.0          ;# degrees
    variable startup_most 1e-9          ;# A
    variable headroom_vdd 1.08
    variable headroom_vout 0.6
    variable temperatures {-40 27 125}
    variable loop_device ctat_follower
    variable ringing_step 0.2e-9        ;# A into d3
    variable ringing_tolerance 10.0     ;# degrees
    variable rhigh_segment 65.08e3      ;# ohm at tt, 27 C (benches/probes/leaf_units.sp)
    variable hand_tolerance 0.2
    variable supply_budget 330e-9       ;# A at tt, 27 C
    variable branch_tolerance 0.02

    variable ramp_step 0.01             ;# V

    # An ac analysis needs an op, which does not converge from scratch at
    # the cold slow corners. The loop-gain runs therefore take a nodeset
    # from a supply ramp of their own corner and check the op's output
    # current against that ramp.
    variable op_tolerance 0.02

    # Switches of the start-up branch sit in triode or off at the operating
    # point by design, so they carry no headroom margin.
    variable switches {startup_sense startup_sink startup_pull startup_push}
    variable startup_devices {startup_pull startup_push startup_sink}
}

# CORNERS
# The [[corner]] tables of the specification, each a dict of name, process,
# res, cap, vdd and temp (res and cap typ where the table names none).
proc beibias::block::corners {path} {
    if {![file exists $path]} {
        error "limits file $path is missing"
    }
    set corners {}
    set current ""
    foreach line [split [beibias::read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [expr {$line eq {[[corner]]} ? [dict create res typ cap typ] : ""}]
            continue
        }
        if {$current eq "" || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unparsed corner line '$line'"
        }
        if {$key ne "params"} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$current ne ""} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        error "$path has no \[\[corner\]\] table"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![beibias::finite [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
    }
    return $corners
}

# DECKS
proc beibias::block::deck {title netlist corner temp vdd vout control {extra_ports {}} {sources {}}} {
    set lines [list "bias100n $title" \
        [beibias::kit::mos_corner [dict get $corner process]] \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".include [file normalize $netlist]" \
        ".temp $temp"]
    set outputs {}
    for {set index 1} {$index <= $beibias::netlist::outputs} {incr index} {
        lappend outputs out$index
        lappend lines "vout$index out$index hold$index 0" "bhold$index hold$index 0 v = min($vout, v(vdd))"
    }
    lappend lines "xdut vdd 0 [join [concat $outputs $extra_ports]] bias100n" "vdd vdd 0 $vdd" {*}$sources
    lappend lines ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

proc beibias::block::probe {tag kind quantity} {
    return "@n.xdut.x$tag.nsg13_lv_$kind\[$quantity\]"
}

proc beibias::block::write_deck {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc beibias::block::run_decks {decks workers} {
    set jobs [lmap {name deck} $decks {dict create deck $deck folder [file rootname $deck]}]
    set results [beibias::spice::batch $jobs $workers]
    set figures {}
    foreach {name -} $decks result $results {
        dict set figures $name [dict get $result figures]
    }
    return $figures
}

# HEADROOM
# A stack is saturated when its drain-side finger is, so the margin of a
# stack is that finger's VDS less its saturation voltage, the least over its
# parallel branches.
proc beibias::block::headroom_control {drains vdd} {
    set saves {}
    foreach drain $drains {
        lassign $drain stack tag kind
        lappend saves [probe $tag $kind vds] [probe $tag $kind vdss]
    }
    set control [ramp $vdd $saves]
    foreach drain $drains {
        lassign $drain stack tag kind
        lappend control \
            "let vds_$tag = abs([probe $tag $kind vds]\[last\])" \
            "let vdss_$tag = abs([probe $tag $kind vdss]\[last\])" \
            "echo vds_$tag = \$&vds_$tag" \
            "echo vdss_$tag = \$&vdss_$tag"
    }
    return $control
}

# The operating point as the end of a supply ramp from 0 V. At the cold
# slow corners op does not converge (gmin and source stepping fail, and
# ngspice's transient op ends before the block has started), while a dc
# sweep of the supply follows the power-up through the start-up branch.
proc beibias::block::ramp {vdd saves} {
    return [list "save all [join $saves]" "dc vdd 0 $vdd $beibias::block::ramp_step" \
        "let last = length(v(vdd)) - 1"]
}

# Margins of one op: stack -> least VDS - VDSAT over its branches.
proc beibias::block::margins {drains figures} {
    set margins [dict create]
    foreach drain $drains {
        lassign $drain stack tag
        foreach key [list vds_$tag vdss_$tag] {
            if {![dict exists $figures $key]} {
                error "headroom: no $key in the op results"
            }
            if {![beibias::finite [dict get $figures $key]]} {
                error "headroom: $key is '[dict get $figures $key]'"
            }
        }
        set margin [expr {double([dict get $figures vds_$tag]) - [dict get $figures vdss_$tag]}]
        if {![dict exists $margins $stack] || $margin < [dict get $margins $stack]} {
            dict set margins $stack $margin
        }
    }
    return $margins
}

# Worst margin of every stack over several ops: stack -> {margin where}.
proc beibias::block::worst_margins {runs} {
    set worst [dict create]
    dict for {where margins} $runs {
        dict for {stack margin} $margins {
            if {![dict exists $worst $stack] || $margin < [lindex [dict get $worst $stack] 0]} {
                dict set worst $stack [list $margin $where]
            }
        }
    }
    return $worst
}

# Stacks that are judged: a diode's drain sits at its own gate, so in weak
# inversion its VDS is below its saturation voltage by nature, and the
# switches are left out as well.
proc beibias::block::judged {stack} {
    variable switches
    set device [regsub {^output\d+$} $stack output]
    lassign [beibias::netlist::known $device] kind terminals
    if {$device in $switches} {
        return switch
    }
    if {[lindex $terminals 0] eq [lindex $terminals 1]} {
        return diode
    }
    return judged
}

# Stacks below zero margin, diodes and switches left out.
proc beibias::block::negative_margins {worst} {
    set negative {}
    dict for {stack entry} $worst {
        if {[judged $stack] ne "judged"} {
            continue
        }
        if {[lindex $entry 0] < 0} {
            lappend negative $stack
        }
    }
    return $negative
}

# START-UP CURRENT
proc beibias::block::startup_control {drains vdd} {
    variable startup_devices
    set saves {}
    foreach drain $drains {
        lassign $drain stack tag kind
        if {$stack in $startup_devices} {
            lappend saves [probe $tag $kind ids]
        }
    }
    set control [ramp $vdd $saves]
    foreach drain $drains {
        lassign $drain stack tag kind
        if {$stack in $startup_devices} {
            lappend control "let startup_$tag = abs([probe $tag $kind ids]\[last\])" \
                "echo startup_$tag = \$&startup_$tag"
        }
    }
    return $control
}

# Current that the start-up branch puts into the loops: every branch of the
# pull, the push and the sink.
proc beibias::block::startup_current {drains figures} {
    variable startup_devices
    set sum 0.0
    set seen {}
    foreach drain $drains {
        lassign $drain stack tag
        if {$stack ni $startup_devices} {
            continue
        }
        if {![dict exists $figures startup_$tag] || ![beibias::finite [dict get $figures startup_$tag]]} {
            error "start-up: no current of $tag in the op results"
        }
        set sum [expr {$sum + [dict get $figures startup_$tag]}]
        lappend seen $stack
    }
    foreach device $startup_devices {
        if {$device ni $seen} {
            error "start-up: the block has no $device"
        }
    }
    return $sum
}

# PTAT CURRENT
# The current of the core's wide branch at tt, 27 C, and the hand value
# n UT ln K / R1, with n from the unit table's gm/ID at the diode's current
# density (n UT = 1 / (gm/ID)).
proc beibias::block::core_control {drains vdd} {
    set saves {}
    foreach drain $drains {
        lassign $drain stack tag kind
        if {$stack eq "core_nmos_wide"} {
            lappend saves [probe $tag $kind ids]
        }
    }
    set control [ramp $vdd $saves]
    lappend control "let core = 0"
    foreach probe $saves {
        lappend control "let core = core + abs($probe\[last\])"
    }
    lappend control "echo core = \$&core"
    return $control
}

proc beibias::block::hand_ptat {sizing current} {
    variable rhigh_segment
    foreach {name kind} {core_nmos_diode nmos_finger core_nmos_wide nmos_finger core_resistor rhigh_segment} {
        if {[dict get $sizing devices $name leaf] ne $kind} {
            error "hand PTAT: $name is not made of $kind"
        }
    }
    if {![beibias::finite $current] || $current <= 0} {
        error "hand PTAT: the simulated core current is '$current'"
    }
    set diode [dict get $sizing devices core_nmos_diode]
    set wide [dict get $sizing devices core_nmos_wide]
    set ratio [expr {double([dict get $wide parallel]) * [dict get $diode series]
        / ([dict get $wide series] * [dict get $diode parallel])}]
    set width [expr {[dict get [beibias::leaf::unit nmos_finger] width] * [dict get $diode parallel]}]
    set stack [dict get $diode series]
    set gm_id [dict get [beibias::tables::lookup unit sg13_lv_nmos tt 27 0.2 $stack \
        [expr {$current / $width}]] gm_id]
    set resistor [dict get $sizing devices core_resistor]
    set r1 [expr {$rhigh_segment * [dict get $resistor series] / [dict get $resistor parallel]}]
    set hand [expr {log($ratio) / ($gm_id * $r1)}]
    return [dict create k $ratio gm_id $gm_id r1 $r1 hand $hand ratio [expr {$hand / $current}]]
}

proc beibias::block::hand_agrees {ratio} {
    variable hand_tolerance
    return [expr {abs($ratio - 1) <= $hand_tolerance}]
}

# NODESET
# Inner nets of a netlist written by beibias::netlist, and a control that
# prints their voltages at the end of a supply ramp.
proc beibias::block::inner_nets {text} {
    set ports [lrange [regexp -inline -line {^\.subckt (.*)$} $text] 1 end]
    set ports [lrange [lindex $ports 0] 1 end]
    set nets {}
    foreach line [split $text \n] {
        if {![string match x* $line]} {
            continue
        }
        foreach word [lrange $line 1 end] {
            if {$word in {sg13_lv_nmos sg13_lv_pmos rhigh rppd cap_cmim}} {
                break
            }
            if {$word ni $ports && $word ni $nets} {
                lappend nets $word
            }
        }
    }
    return $nets
}

proc beibias::block::nets_control {nets vdd} {
    set control [reference_ramp $vdd]
    foreach net $nets {
        lappend control "let net = v(xdut.$net)" "let value = net\[last\]" "echo node_$net = \$&value"
    }
    return $control
}

# SUPPLY BRANCHES
# Every PMOS stack on vdd but the outputs, read at its source-side fingers,
# against the supply current less the outputs at the end of the same ramp.
proc beibias::block::branch_fingers {sizing} {
    set fingers {}
    foreach {name kind terminals} $beibias::netlist::devices {
        if {$kind ne "pmos" || [lindex $terminals 2] ne "vdd" || $name eq "output"} {
            continue
        }
        set entry [dict get $sizing devices $name]
        set parallel [dict get $entry parallel]
        for {set branch 1} {$branch <= $parallel} {incr branch} {
            lappend fingers [list $name [beibias::leaf::tag $name $branch 1 $parallel [dict get $entry series]]]
        }
    }
    return $fingers
}

proc beibias::block::branch_control {fingers vdd} {
    set control [ramp $vdd [lmap finger $fingers {probe [lindex $finger 1] pmos ids}]]
    foreach finger $fingers {
        set tag [lindex $finger 1]
        lappend control "let branch_$tag = abs([probe $tag pmos ids]\[last\])" "echo branch_$tag = \$&branch_$tag"
    }
    lappend control "let outputs = 0"
    for {set index 1} {$index <= $beibias::netlist::outputs} {incr index} {
        lappend control "let current = i(vout$index)" "let outputs = outputs + current\[last\]"
    }
    lappend control "let total = i(vdd)" "let own = -total\[last\] - outputs" "echo own_supply = \$&own"
    return $control
}

# Branch -> current, and the supply less the outputs.
proc beibias::block::branches {fingers figures} {
    set branches [dict create]
    foreach finger $fingers {
        lassign $finger name tag
        if {![dict exists $figures branch_$tag] || ![beibias::finite [dict get $figures branch_$tag]]} {
            error "branches: no current of $tag in the run"
        }
        if {![dict exists $branches $name]} {
            dict set branches $name 0.0
        }
        dict set branches $name [expr {[dict get $branches $name] + [dict get $figures branch_$tag]}]
    }
    if {![dict exists $figures own_supply]} {
        error "branches: no supply current in the run"
    }
    return [list $branches [dict get $figures own_supply]]
}

# The ramp's voltages as a .nodeset for a netlist whose opened net is
# split into the bench's nets node and gate.
proc beibias::block::nodeset {values nets opened_nets} {
    set nodeset {}
    foreach net $nets {
        if {![dict exists $values node_$net]} {
            error "nodeset: no voltage of $net in the ramp"
        }
        if {$net in $opened_nets} {
            lappend nodeset "v(xdut.$net)=[dict get $values node_$net]"
        } else {
            lappend nodeset "v(node)=[dict get $values node_$net]" "v(gate)=[dict get $values node_$net]"
        }
    }
    return ".nodeset [join $nodeset]"
}

# LOOP GAIN
# The loop is broken at the follower's gate by a source in series, which
# keeps the operating point; the gate is a far higher impedance than the
# compensated node that drives it.
# The ramp of the nets run, whose output current the loop's op is checked
# against. Both netlists are the same in DC.
proc beibias::block::reference_ramp {vdd} {
    return [list {*}[ramp $vdd {}] "let ramp_iout = i(vout1)\[last\]" "echo ramp_iout = \$&ramp_iout"]
}

proc beibias::block::loop_control {vdd} {
    return [list \
        "op" \
        "let op_iout = i(vout1)" \
        "echo op_iout = \$&op_iout" \
        "ac dec 40 1 100meg" \
        "let loop = -v(node)/v(gate)" \
        "let magnitude = db(loop)" \
        "let phase = 180/pi*cph(loop)" \
        "let dc_db = magnitude\[0\]" \
        "echo dc_db = \$&dc_db" \
        "meas ac unity_hz when magnitude=0 fall=1" \
        "meas ac unity_phase find phase when magnitude=0 fall=1" \
        "let margin = 180 + unity_phase" \
        "echo unity_hz = \$&unity_hz" \
        "echo margin_deg = \$&margin"]
}

proc beibias::block::loop_margin {figures} {
    variable op_tolerance
    foreach key {ramp_iout op_iout dc_db unity_hz margin_deg} {
        if {![dict exists $figures $key]} {
            error "loop gain: no $key in the run"
        }
        if {![beibias::finite [dict get $figures $key]]} {
            error "loop gain: $key is '[dict get $figures $key]'"
        }
    }
    set ramp [dict get $figures ramp_iout]
    if {$ramp == 0 || abs([dict get $figures op_iout] / $ramp - 1) > $op_tolerance} {
        error "loop gain: the op's output current [dict get $figures op_iout] A is not that of the\
            supply ramp, $ramp A, so the loop was not run at the operating point"
    }
    if {[dict get $figures dc_db] <= 0} {
        error "loop gain: the loop gain never reaches 0 dB, so its margin is not decided"
    }
    return [dict get $figures margin_deg]
}

# Least margin of several runs: {margin where}.
proc beibias::block::least_margin {runs} {
    if {[dict size $runs] == 0} {
        error "loop gain: no runs"
    }
    set least ""
    dict for {where figures} $runs {
        set margin [loop_margin $figures]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $where]
        }
    }
    return $least
}

proc beibias::block::margin_holds {margin} {
    variable margin_least
    return [expr {$margin >= $margin_least}]
}

# RINGING
# A small current step into the compensated node d3 of the closed loop. The
# follower's source (g3) follows d3 through the second pole, so its
# overshoot is that of the closed loop's pole pair. The time step is held to
# 0.1 us, which gave the same figures to six digits as ngspice's default of
# 10 ns here, in 6 s of CPU against 46 s.
proc beibias::block::ringing_control {vdd} {
    return [list \
        "tran 10n 200u 0 0.1u" \
        "let current = i(vout1)" \
        "let op_iout = current\[0\]" \
        "echo op_iout = \$&op_iout" \
        "let response = v(xdut.g3)" \
        "meas tran before avg response from=5u to=10u" \
        "meas tran after avg response from=150u to=200u" \
        "meas tran peak max response from=10u to=200u" \
        "meas tran trough min response from=10u to=200u" \
        "echo before = \$&before" \
        "echo after = \$&after" \
        "echo peak = \$&peak" \
        "echo trough = \$&trough"]
}

# Overshoot to phase margin through the damping of a pole pair.
proc beibias::block::ringing_margin {figures} {
    variable op_tolerance
    foreach key {ramp_iout op_iout before after peak trough} {
        if {![dict exists $figures $key] || ![beibias::finite [dict get $figures $key]]} {
            error "ringing: no $key in the run"
        }
    }
    set ramp [dict get $figures ramp_iout]
    if {$ramp == 0 || abs([dict get $figures op_iout] / $ramp - 1) > $op_tolerance} {
        error "ringing: the run did not start at the operating point of the supply ramp"
    }
    dict with figures {}
    set step [expr {double($after) - $before}]
    if {$step == 0} {
        error "ringing: the step did not move the loop"
    }
    set extreme [expr {$step > 0 ? $peak : $trough}]
    set overshoot [expr {($extreme - $after) / $step}]
    if {$overshoot <= 0} {
        error "ringing: no overshoot, so the damping is not decided"
    }
    set logarithm [expr {-log($overshoot)}]
    set damping [expr {$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}]
    set root [expr {sqrt(sqrt(1 + 4 * $damping ** 4) - 2 * $damping ** 2)}]
    set margin [expr {atan(2 * $damping / $root) * 180 / acos(-1)}]
    return [dict create overshoot $overshoot damping $damping margin $margin]
}

# STEP AGAINST LOOP GAIN
# The step bench's margins on the schematic (signoff's values.csv, row
# phase_margin, where "CORNER temp=T") against the loop-gain runs of the
# same corner and temperature.
proc beibias::block::write_loops {loops path} {
    set lines [list run,margin_deg]
    dict for {run figures} $loops {
        lappend lines "$run,[loop_margin $figures]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc beibias::block::read_loops {path} {
    if {![file exists $path]} {
        error "step check: loop margins $path are missing"
    }
    set lines [split [string trim [beibias::read_file $path]] \n]
    if {[lindex $lines 0] ne "run,margin_deg"} {
        error "step check: $path does not begin with run,margin_deg"
    }
    set loops {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^(\w+)_(-?\d+),([^,]+)$} [string trim $line] -> corner temp margin]
                || ![beibias::finite $margin]} {
            error "step check: unparsed line $number of $path: $line"
        }
        dict set loops "$corner temp=$temp" $margin
    }
    if {[dict size $loops] == 0} {
        error "step check: $path holds no run"
    }
    return $loops
}

# Step margins against loop margins: {pairs {where {loop step}} largest
# {difference where}}. Every run must have its partner.
proc beibias::block::step_agreement {loops rows} {
    set steps {}
    foreach entry $rows {
        lassign $entry row where value
        if {$row ne "phase_margin"} {
            continue
        }
        if {[dict exists $steps $where]} {
            error "step check: two step runs at $where"
        }
        dict set steps $where $value
    }
    foreach where [dict keys $steps] {
        if {![dict exists $loops $where]} {
            error "step check: no loop-gain run at $where"
        }
    }
    set pairs {}
    set largest ""
    dict for {where loop} $loops {
        if {![dict exists $steps $where]} {
            error "step check: no step run at $where"
        }
        set step [dict get $steps $where]
        dict set pairs $where [list $loop $step]
        set difference [expr {abs($step - $loop)}]
        if {$largest eq "" || $difference > [lindex $largest 0]} {
            set largest [list $difference $where]
        }
    }
    return [dict create pairs $pairs largest $largest]
}

proc beibias::block::step_agrees {agreement} {
    variable ringing_tolerance
    return [expr {[lindex [dict get $agreement largest] 0] <= $ringing_tolerance}]
}

# SPREAD
# Largest over least output current, from the text of signoff's iout item
# in report.json ("N values from LEAST to MOST").
proc beibias::block::spread {report item} {
    if {![file exists $report]} {
        error "spread: report $report is missing"
    }
    if {[catch {::json::json2dict [beibias::read_file $report]} data]} {
        error "spread: report $report is not JSON: $data"
    }
    if {![dict exists $data checks spec items]} {
        error "spread: report $report has no spec check"
    }
    foreach entry [dict get $data checks spec items] {
        if {[dict get $entry name] eq $item} {
            return [spread_of [dict get $entry text]]
        }
    }
    error "spread: report $report has no item $item"
}

proc beibias::block::spread_of {text} {
    if {![regexp {(\d+) values from (\S+) to ([^\s;]+)} $text -> count first second]} {
        error "spread: unparsed item text '$text'"
    }
    foreach value [list $first $second] {
        if {![beibias::finite $value] || $value <= 0} {
            error "spread: '$value' is not a positive current"
        }
    }
    set least [expr {min(double($first), double($second))}]
    set most [expr {max(double($first), double($second))}]
    return [dict create count $count least $least most $most spread [expr {$most / $least}]]
}

proc beibias::block::spread_holds {spread} {
    variable spread_most
    return [expr {$spread <= $spread_most}]
}

# CHECK
# Op runs for headroom and start-up current, loop-gain runs and one
# ringing run, on the schematic written from 'sizing'.
proc beibias::block::check {sizing limits folder {workers 0}} {
    variable headroom_vdd
    variable headroom_vout
    variable temperatures
    variable loop_device
    variable ringing_step
    variable ringing_tolerance

    set sizing_text [beibias::netlist::read_sizing $sizing]
    file delete -force $folder
    file mkdir $folder
    set netlist [beibias::netlist::write $sizing [file join $folder bias100n.spice]]
    set opened [beibias::netlist::write $sizing [file join $folder bias100n_open.spice] \
        [list $loop_device gate]]
    set drains [beibias::netlist::drain_fingers $sizing_text]
    set nets [inner_nets [beibias::read_file $netlist]]
    set opened_nets [inner_nets [beibias::read_file $opened]]
    set corners [corners $limits]

    set decks {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach temp $temperatures {
            set run headroom_${name}_$temp
            dict set decks $run [write_deck [file join $folder $run.sp] \
                [deck "headroom $name $temp C" $netlist $corner $temp $headroom_vdd $headroom_vout \
                    [headroom_control $drains $headroom_vdd]]]
            set run nets_${name}_$temp
            dict set decks $run [write_deck [file join $folder $run.sp] \
                [deck "nets $name $temp C" $netlist $corner $temp [dict get $corner vdd] 0.4 \
                    [nets_control $nets [dict get $corner vdd]]]]
        }
        if {[dict get $corner process] eq "ff"} {
            foreach vdd {1.08 1.2 1.32} {
                set run startup_${name}_$vdd
                dict set decks $run [write_deck [file join $folder $run.sp] \
                    [deck "start-up current $name $vdd V" $netlist $corner 125 $vdd 0.4 \
                        [startup_control $drains $vdd]]]
            }
        }
        if {$name eq "tt"} {
            set typical $corner
        }
    }
    if {![info exists typical]} {
        error "$limits has no tt corner for the ringing run"
    }
    dict set decks core [write_deck [file join $folder core.sp] \
        [deck "core current tt 27 C" $netlist $typical 27 [dict get $typical vdd] 0.4 \
            [core_control $drains [dict get $typical vdd]]]]

    set fingers [branch_fingers $sizing_text]
    dict set decks branches [write_deck [file join $folder branches.sp] \
        [deck "supply branches tt 27 C" $netlist $typical 27 [dict get $typical vdd] 0.4 \
            [branch_control $fingers [dict get $typical vdd]]]]

    set figures [run_decks $decks $workers]

    # Loop gain and ringing from the nodesets of the ramps
    set loop_decks {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach temp $temperatures {
            set nodeset [nodeset [dict get $figures nets_${name}_$temp] $nets $opened_nets]
            set run loop_${name}_$temp
            dict set loop_decks $run [write_deck [file join $folder $run.sp] \
                [deck "loop gain $name $temp C" $opened $corner $temp [dict get $corner vdd] 0.4 \
                    [loop_control [dict get $corner vdd]] {gate node} \
                    [list "vinject gate node dc 0 ac 1" $nodeset]]]
        }
    }
    dict set loop_decks ringing [write_deck [file join $folder ringing.sp] \
        [deck "ringing tt 27 C" $opened $typical 27 [dict get $typical vdd] 0.4 \
            [ringing_control [dict get $typical vdd]] {gate node} \
            [list "vclose gate node 0" "istep 0 node pwl(0 0 10u 0 10.01u $ringing_step)" \
                [nodeset [dict get $figures nets_tt_27] $nets $opened_nets]]]]
    set loop_figures [run_decks $loop_decks $workers]
    dict for {run values} $loop_figures {
        set nets_run [expr {$run eq "ringing" ? "nets_tt_27" : "nets_[string range $run 5 end]"}]
        if {![dict exists $figures $nets_run ramp_iout]} {
            error "$run: no output current from the ramp of $nets_run"
        }
        dict set loop_figures $run ramp_iout [dict get $figures $nets_run ramp_iout]
    }
    set figures [dict merge $figures $loop_figures]
    set headroom {}
    set loops {}
    set startup {}
    dict for {run values} $figures {
        switch -glob -- $run {
            headroom_* {dict set headroom [string range $run 9 end] [margins $drains $values]}
            loop_* {dict set loops [string range $run 5 end] $values}
            startup_* {dict set startup [string range $run 8 end] [startup_current $drains $values]}
        }
    }
    set worst [worst_margins $headroom]
    set least [least_margin $loops]
    set ringing [ringing_margin [dict get $figures ringing]]
    set typical_margin [loop_margin [dict get $loops tt_27]]
    set largest_startup {0 none}
    dict for {where current} $startup {
        if {$current > [lindex $largest_startup 0]} {
            set largest_startup [list $current $where]
        }
    }
    lassign [branches $fingers [dict get $figures branches]] branch_list own_supply
    set ptat [hand_ptat $sizing_text [dict get $figures core core]]
    dict set ptat core [dict get $figures core core]
    return [dict create worst $worst negative [negative_margins $worst] loops $loops least $least ptat $ptat \
        branches $branch_list own_supply $own_supply \
        ringing $ringing typical_margin $typical_margin \
        ringing_agrees [expr {abs([dict get $ringing margin] - $typical_margin) <= $ringing_tolerance}] \
        startup $startup largest_startup $largest_startup]
}

# REPORT
proc beibias::block::failures {result} {
    variable margin_least
    variable startup_most
    variable ringing_tolerance
    set failures {}
    foreach stack [dict get $result negative] {
        lassign [dict get $result worst $stack] margin where
        lappend failures [format "headroom of %s is %.1f mV at %s" $stack [expr {$margin * 1000}] $where]
    }
    lassign [dict get $result least] margin where
    if {![margin_holds $margin]} {
        lappend failures [format "phase margin %.1f deg at %s, below %g deg" $margin $where $margin_least]
    }
    if {![dict get $result ringing_agrees]} {
        lappend failures [format "ringing gives %.1f deg where the loop gain at tt gives %.1f deg, more than %g deg apart" \
            [dict get $result ringing margin] [dict get $result typical_margin] $ringing_tolerance]
    }
    set ptat [dict get $result ptat]
    if {![hand_agrees [dict get $ptat ratio]]} {
        lappend failures [format "hand PTAT current %.3g A against %.3g A simulated" [dict get $ptat hand] [dict get $ptat core]]
    }
    variable supply_budget
    variable branch_tolerance
    set sum [expr [join [dict values [dict get $result branches]] +]]
    set own [dict get $result own_supply]
    if {$sum > $supply_budget} {
        lappend failures [format "supply branches sum to %.1f nA at tt, above %.0f nA" [expr {$sum * 1e9}] [expr {$supply_budget * 1e9}]]
    }
    if {$own <= 0 || abs($sum / $own - 1) > $branch_tolerance} {
        lappend failures [format "supply branches sum to %.1f nA where the supply less the outputs is %.1f nA" \
            [expr {$sum * 1e9}] [expr {$own * 1e9}]]
    }
    lassign [dict get $result largest_startup] current where
    if {$current > $startup_most} {
        lappend failures [format "start-up current %.3g A at %s, above %g A" $current $where $startup_most]
    }
    return $failures
}

proc beibias::block::report {result} {
    variable headroom_vdd
    variable headroom_vout
    set lines [list "# Block check" "" \
        "Headroom of every stack at $headroom_vdd V with the outputs at $headroom_vout V,\
        the least VDS - VDSAT of the drain-side finger over the corners at -40, 27 and 125 C." "" \
        "| Stack | Margin (mV) | Worst at | Judged |" "|---|---|---|---|"]
    dict for {stack entry} [dict get $result worst] {
        lassign $entry margin where
        lappend lines [format "| %s | %.1f | %s | %s |" $stack [expr {$margin * 1000}] $where [judged $stack]]
    }
    lappend lines "" "Loop gain of the VGS/R2 loop, broken at the follower's gate." "" \
        "| Run | DC gain (dB) | Unity gain (Hz) | Phase margin (deg) |" "|---|---|---|---|"
    dict for {run figures} [dict get $result loops] {
        lappend lines [format "| %s | %.1f | %.3g | %.1f |" $run [dict get $figures dc_db] \
            [dict get $figures unity_hz] [dict get $figures margin_deg]]
    }
    lassign [dict get $result least] margin where
    set ringing [dict get $result ringing]
    lappend lines "" [format "Least phase margin: %.1f deg at %s." $margin $where] \
        [format "Ringing at tt, 27 C: overshoot %.2f %%, damping %.3f, phase margin %.1f deg against %.1f deg from the loop gain." \
            [expr {[dict get $ringing overshoot] * 100}] [dict get $ringing damping] [dict get $ringing margin] \
            [dict get $result typical_margin]] \
        "" [format "PTAT current of the core at tt, 27 C: %.2f nA simulated, %.2f nA from n UT ln K / R1 (ln %g / (gm/ID %.2f per V x R1 %.3f Mohm)), ratio %.3f." \
            [expr {[dict get $result ptat core] * 1e9}] [expr {[dict get $result ptat hand] * 1e9}] [dict get $result ptat k] \
            [dict get $result ptat gm_id] [expr {[dict get $result ptat r1] / 1e6}] [dict get $result ptat ratio]] \
        "" "Supply branches at tt, 27 C, from the drain current of each PMOS stack on vdd but the outputs." "" \
        "| Branch | Current (nA) |" "|---|---|"
    set sum 0.0
    dict for {name current} [dict get $result branches] {
        lappend lines [format "| %s | %.2f |" $name [expr {$current * 1e9}]]
        set sum [expr {$sum + $current}]
    }
    lappend lines [format "| sum | %.2f |" [expr {$sum * 1e9}]] \
        [format "| supply less the outputs | %.2f |" [expr {[dict get $result own_supply] * 1e9}]] \
        "" "Current of the start-up branch into the loops at 125 C." "" "| Run | Current (pA) |" "|---|---|"
    dict for {run current} [dict get $result startup] {
        lappend lines [format "| %s | %.1f |" $run [expr {$current * 1e12}]]
    }
    return $lines
}
