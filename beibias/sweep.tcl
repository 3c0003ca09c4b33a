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

    # Noise gate voltages: every 20 mV up to 0.4 V and every 50 mV above,
    # with -0.29 V beside the lower end (doc/tables.md, Sweeps)
    variable noise_fine_high 0.4
    variable noise_fine_step 0.02
    variable noise_coarse_step 0.05
    variable noise_gates {}

    variable gate_offset 0.001          ;# V, either side, for gm
    variable drain_offset 0.0025        ;# of VDS, either side, for gds
    variable sense_gain 1e12            ;# V/A
    variable raw_file noise.raw
    variable options "reltol=1e-6 vntol=1e-9 noopiter gminfactor=1000"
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

# Gate voltages of the noise runs, the given list or the default grid.
proc beibias::sweep::noise_voltages {} {
    variable noise_gates
    variable gate_low
    variable gate_high
    variable gate_step
    variable noise_fine_high
    variable noise_fine_step
    variable noise_coarse_step
    if {[llength $noise_gates] > 0} {
        return $noise_gates
    }
    set voltages [concat [grid $gate_low 0 $noise_fine_high $noise_fine_step] \
        [grid $noise_fine_high 1 $gate_high $noise_coarse_step]]
    lappend voltages [format %.2f [expr {$gate_low + $gate_step}]]
    return [lsort -real -unique $voltages]
}

# Voltages from 'start' plus 'first' steps up to 'stop', to 10 mV.
proc beibias::sweep::grid {start first stop step} {
    set voltages {}
    for {set index $first} {$start + $index * $step <= $stop + 1e-9} {incr index} {
        lappend voltages [format %.2f [expr {$start + $index * $step}]]
    }
    return $voltages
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

# ONE DEVICE
# The device or stack of one point with its sources, as the predictor's
# decks run it. Source and bulk sit at 0 V, and a PMOS gets negative gate
# and drain voltages. The drain current flows through a 0 V meter, and a
# CCVS turns it into the voltage that .noise needs. The drain is signed.
proc beibias::sweep::circuit {device drain w l stack} {
    set lines [list "vg g 0 dc 0 ac 1" "vd supply 0 $drain" "vmeter supply d 0" "hsense sense 0 vmeter 1"]
    return [concat $lines [stack_lines xm n d $device $w $l $stack]]
}

# Fingers in series from 'top' down to ground, bulk at 0 V, gates on g.
proc beibias::sweep::stack_lines {instance node top device w l stack} {
    set lines {}
    for {set finger 1} {$finger <= $stack} {incr finger} {
        set bottom [expr {$finger == $stack ? 0 : "$node$finger"}]
        lappend lines "$instance$finger $top g $bottom 0 $device w=${w}u l=${l}u ng=1"
        set top $bottom
    }
    return $lines
}

# TABLE DECK
# One deck sweeps every block of a table. The gates of all blocks hang on
# one source through a 0 V offset source, and every drain sits at its VDS
# times the voltage of one scale source, so that two offset sweeps each give
# gm and gds of every block. A CCVS of 1 TV/A on each meter makes ngspice
# converge the drain current to reltol rather than to abstol, which at
# picoamperes would leave it several percent off. The noise CCVSs sum all
# meters into one output, and the noise run's own contribution of each
# device, summed over a block, gives that block's spectrum.
proc beibias::sweep::table_name {point} {
    dict with point {}
    return [string map {- m} ${device}_${corner}_$temp]
}

# Blocks grouped by kind and table, each group in its given order.
proc beibias::sweep::tables {points} {
    set tables [dict create]
    foreach point $points {
        dict lappend tables [list [dict get $point kind] [table_name $point]] $point
    }
    return $tables
}

proc beibias::sweep::block_lines {index point} {
    variable sense_gain
    dict with point {}
    set drain [format %.3f [expr {[polarity $device] * $vds}]]
    set previous [expr {$index == 1 ? 0 : "noise[expr {$index - 1}]"}]
    set lines [list "e$index supply$index 0 scale 0 $drain" "vmeter$index supply$index d$index 0" \
        "hsense$index sense$index 0 vmeter$index $sense_gain" \
        "hnoise$index noise$index $previous vmeter$index 1"]
    return [concat $lines [stack_lines x${index}f n${index}_ d$index $device $w $l $stack]]
}

proc beibias::sweep::deck {points} {
    variable frequencies
    variable raw_file
    variable gate_low
    variable gate_high
    variable gate_step
    variable gate_offset
    variable drain_offset
    variable options
    if {[llength $points] == 0} {
        error "a table deck needs at least one block"
    }
    set first [lindex $points 0]
    set device [dict get $first device]
    set sign [polarity $device]
    foreach point $points {
        foreach key {kind device corner temp} {
            if {[dict get $point $key] ne [dict get $first $key]} {
                error "block [name $point] does not belong to table [table_name $first]"
            }
        }
    }
    set lines [list "$device [dict get $first kind] table [table_name $first]" \
        [beibias::kit::mos_corner [dict get $first corner]] ".temp [dict get $first temp]" \
        ".option $options" "vg gate 0 dc 0 ac 1" "vgate_offset g gate 0" "vdrain_scale scale 0 1"]
    set index 0
    foreach point $points {
        lappend lines {*}[block_lines [incr index] $point]
    }
    set count $index

    # Centre, gate up and down, drain up and down. The sweeps run from the
    # top down, because a sweep upwards lost convergence near the top in
    # long PMOS stacks at -40 C, and the recovered point sat 1e-5 off in
    # current for the rest of that sweep, enough to spoil gds there.
    set sweep [format "dc vg %.2f %.2f %.2f" [expr {$sign * $gate_high}] [expr {$sign * $gate_low}] \
        [expr {-$sign * $gate_step}]]
    lappend lines ".control" "set num_threads=1" $sweep "echo gates \$&v(gate)"
    lappend lines "alter vgate_offset dc=$gate_offset" $sweep
    lappend lines "alter vgate_offset dc=-$gate_offset" $sweep
    lappend lines "alter vgate_offset dc=0" "alter vdrain_scale dc=[expr {1 + $drain_offset}]" $sweep
    lappend lines "alter vdrain_scale dc=[expr {1 - $drain_offset}]" $sweep
    lappend lines "alter vdrain_scale dc=1"
    set index 0
    foreach point $points {
        incr index
        set step [format %.6g [expr {2 * $drain_offset * $sign * [dict get $point vds]}]]
        lappend lines \
            "let current$index=dc1.vmeter$index#branch" \
            "let gm$index=(dc2.vmeter$index#branch-dc3.vmeter$index#branch)/[expr {2 * $gate_offset}]" \
            "let gds$index=(dc4.vmeter$index#branch-dc5.vmeter$index#branch)/($step)" \
            "echo current $index \$&current$index" "echo gm $index \$&gm$index" "echo gds $index \$&gds$index"
    }
    lappend lines "destroy all"

    # Noise runs. Each run's spectral plot goes to a binary raw file, because
    # printing the contributions of several hundred devices by name took a
    # third of the run.
    set gates [lmap gate [noise_voltages] {format %.2f [expr {$sign * $gate}]}]
    lappend lines "set filetype=binary" "set appendwrite" "foreach gate $gates" "  alter vg dc=\$gate" \
        "  noise v(noise$count) vg dec 1 [lindex $frequencies 0] [lindex $frequencies end] 1" \
        "  setplot previous" "  echo frequencies \$&frequency" "  echo noise \$gate" \
        "  write $raw_file" "  destroy all" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Analyses a table: five dc sweeps and the noise runs, which print twice.
proc beibias::sweep::steps {} {
    return [expr {5 + 2 * [llength [noise_voltages]]}]
}

# PARSE
# Turns one table run's log into a dict of block name and rows of |VGS|, ID,
# gm, gds and Sid at each frequency, with the signs of a PMOS taken out. ID
# is the current through the 0 V meter into the drain, so leakage can give
# it either sign. 'spectra' holds one dict of block and spectrum a noise
# run, as read_noise returns them. The spectrum is that of .noise at the
# noise gate voltages and interpolated between them.
proc beibias::sweep::parse {points text spectra} {
    variable frequencies
    set first [lindex $points 0]
    set table [table_name $first]
    set temp [dict get $first temp]
    set sign [polarity [dict get $first device]]

    set lines [lsort -unique [lsearch -all -inline -glob [split $text \n] "Doing analysis at TEMP = *"]]
    if {[llength $lines] == 0} {
        error "run $table printed no analysis temperature"
    }
    foreach line $lines {
        set seen [lindex $line 5]
        if {![beibias::finite $seen] || abs($seen - $temp) > 1e-6} {
            error "run $table simulated at $seen C where $temp C was set"
        }
    }

    set gates [lreverse [gate_voltages]]
    set rows [beibias::spice::rows $text gates [llength $gates]]
    if {[llength $rows] != 1} {
        error "run $table printed [llength $rows] gate lists where one belongs"
    }
    foreach seen [lindex $rows 0] gate $gates {
        if {abs($sign * $seen - $gate) > 1e-6} {
            error "run $table swept the gate over [lindex $rows 0] where $gates belong"
        }
    }
    set count [llength $frequencies]
    foreach row [lsort -unique [beibias::spice::rows $text frequencies $count]] {
        foreach seen $row expected $frequencies {
            if {abs($seen / $expected - 1.0) > 1e-4} {
                error "run $table printed frequencies $row where $frequencies belong"
            }
        }
    }

    # Columns of the dc sweeps, one line a block each
    set blocks [llength $points]
    foreach tag {current gm gds} {
        set column [dict create]
        foreach row [beibias::spice::rows $text $tag [expr {1 + [llength $gates]}]] {
            set index [lindex $row 0]
            if {![string is integer -strict $index] || $index < 1 || $index > $blocks
                    || [dict exists $column $index]} {
                error "run $table printed a $tag line for block '$index' of $blocks blocks"
            }
            dict set column $index [lrange $row 1 end]
        }
        if {[dict size $column] != $blocks} {
            error "run $table printed $tag for [dict size $column] of $blocks blocks"
        }
        set columns($tag) $column
    }

    set noise_gates [noise_voltages]
    set runs [beibias::spice::rows $text noise 1]
    if {[llength $runs] != [llength $noise_gates] || [llength $spectra] != [llength $noise_gates]} {
        error "run $table printed [llength $runs] noise runs and wrote [llength $spectra] where [llength $noise_gates] belong"
    }
    foreach run $runs gate $noise_gates {
        if {abs($sign * [lindex $run 0] - $gate) > 1e-6} {
            error "run $table ran noise at [lindex $run 0] V where $gate V belongs"
        }
    }
    set result [dict create]
    set index 0
    foreach point $points {
        incr index
        set block_spectra [dict create]
        foreach gate $noise_gates run $spectra {
            if {![dict exists $run $index]} {
                error "run $table wrote no noise for block $index"
            }
            dict set block_spectra $gate [dict get $run $index]
        }
        set rows {}
        foreach gate $gates current [dict get $columns(current) $index] \
                gm [dict get $columns(gm) $index] gds [dict get $columns(gds) $index] {
            lappend rows [list $gate [expr {$sign * $current}] $gm $gds]
        }
        dict set result [name $point] [interpolate [lreverse $rows] $block_spectra]
    }
    return $result
}

# INTERPOLATION
# Fills in the spectrum of every row from the noise points by a natural
# cubic spline of ln(Sid/ID) over VGS at each frequency. The knots are the
# noise points from the top down to the last one with a positive current,
# after any at the top with a current of zero or below, where a long stack
# at high temperature runs above its current's peak. Above the knots ln(Sid)
# is taken straight between noise points. Rows below the knots lie below
# any valid range and are left out.
proc beibias::sweep::interpolate {rows spectra} {
    variable frequencies
    set currents [dict create]
    foreach row $rows {
        dict set currents [lindex $row 0] [lindex $row 1]
    }
    set noise_gates [lsort -real [dict keys $spectra]]
    foreach gate $noise_gates {
        if {![dict exists $currents $gate]} {
            error "noise point at $gate V lies off the gate grid"
        }
        if {[tcl::mathfunc::min {*}[dict get $spectra $gate]] <= 0} {
            error "noise density at $gate V is not positive"
        }
    }
    set knots {}
    foreach gate [lreverse $noise_gates] {
        if {[dict get $currents $gate] > 0} {
            set knots [linsert $knots 0 $gate]
        } elseif {[llength $knots] > 0} {
            break
        }
    }
    if {[llength $knots] < 2} {
        error "fewer than two noise points with a positive current"
    }
    set low [lindex $knots 0]
    set high [lindex $knots end]
    set count [llength $frequencies]
    for {set frequency 0} {$frequency < $count} {incr frequency} {
        set values [lmap gate $knots {
            expr {log([lindex [dict get $spectra $gate] $frequency] / [dict get $currents $gate])}
        }]
        set curves($frequency) [spline $knots $values]
    }
    set result {}
    foreach row $rows {
        set gate [lindex $row 0]
        if {$gate < $low - 1e-9} {
            continue
        }
        if {[dict exists $spectra $gate]} {
            lappend result [concat $row [dict get $spectra $gate]]
        } elseif {$gate < $high} {
            set spectrum {}
            for {set frequency 0} {$frequency < $count} {incr frequency} {
                lappend spectrum [expr {exp([spline_at $curves($frequency) $gate]) * [lindex $row 1]}]
            }
            lappend result [concat $row $spectrum]
        } else {
            set above [lsearch -real -sorted -bisect $noise_gates $gate]
            set left [lindex $noise_gates $above]
            set right [lindex $noise_gates $above+1]
            set weight [expr {($gate - $left) / ($right - $left)}]
            set spectrum [lmap lower [dict get $spectra $left] upper [dict get $spectra $right] {
                expr {exp((1.0 - $weight) * log($lower) + $weight * log($upper))}
            }]
            lappend result [concat $row $spectrum]
        }
    }
    return $result
}

# Knots, values and second derivatives of a natural cubic spline.
proc beibias::sweep::spline {knots values} {
    set count [llength $knots]
    set second [lrepeat $count 0.0]
    if {$count < 3} {
        return [list $knots $values $second]
    }
    # Tridiagonal system for the inner second derivatives
    set diagonal {}
    set right {}
    for {set index 1} {$index < $count - 1} {incr index} {
        set before [expr {double([lindex $knots $index]) - [lindex $knots $index-1]}]
        set after [expr {double([lindex $knots $index+1]) - [lindex $knots $index]}]
        lappend lower $before
        lappend diagonal [expr {2.0 * ($before + $after)}]
        lappend upper $after
        lappend right [expr {6.0 * (([lindex $values $index+1] - [lindex $values $index]) / $after
            - ([lindex $values $index] - [lindex $values $index-1]) / $before)}]
    }
    set inner [llength $diagonal]
    for {set index 1} {$index < $inner} {incr index} {
        set factor [expr {[lindex $lower $index] / [lindex $diagonal $index-1]}]
        lset diagonal $index [expr {[lindex $diagonal $index] - $factor * [lindex $upper $index-1]}]
        lset right $index [expr {[lindex $right $index] - $factor * [lindex $right $index-1]}]
    }
    set solution [lrepeat $inner 0.0]
    lset solution end [expr {[lindex $right end] / [lindex $diagonal end]}]
    for {set index [expr {$inner - 2}]} {$index >= 0} {incr index -1} {
        lset solution $index [expr {([lindex $right $index]
            - [lindex $upper $index] * [lindex $solution $index+1]) / [lindex $diagonal $index]}]
    }
    return [list $knots $values [concat 0.0 $solution 0.0]]
}

proc beibias::sweep::spline_at {curve x} {
    lassign $curve knots values second
    set low 0
    set high [expr {[llength $knots] - 1}]
    if {$x < [lindex $knots 0] || $x > [lindex $knots end]} {
        error "spline evaluated at $x outside its knots [lindex $knots 0] to [lindex $knots end]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $knots $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set span [expr {double([lindex $knots $high]) - [lindex $knots $low]}]
    set a [expr {([lindex $knots $high] - $x) / $span}]
    set b [expr {1.0 - $a}]
    return [expr {$a * [lindex $values $low] + $b * [lindex $values $high]
        + (($a * $a * $a - $a) * [lindex $second $low] + ($b * $b * $b - $b) * [lindex $second $high])
        * $span * $span / 6.0}]
}

# NOISE FILE
# Reads the binary raw file of the noise runs, one plot a run, and returns
# one dict a run of block index and spectrum, each the sum of the squared
# contributions of the block's fingers. Every plot must carry the header of
# the first one apart from its date, the table's frequencies and finite
# values.
proc beibias::sweep::read_noise {points path} {
    variable frequencies
    if {![file exists $path]} {
        error "noise file $path is missing"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    binary scan $data a[expr {min($size, 4000000)}] head
    set end [string first "\nBinary:\n" $head]
    if {![string match "Title: *" $head] || $end < 0} {
        error "noise file $path has no raw header"
    }
    set header [string range $head 0 [expr {$end + 8}]]
    set length [string length $header]
    if {![regexp -line {^No. Variables: (\d+)$} $header - variables]
            || ![regexp -line {^No. Points: (\d+)$} $header - count]
            || $count != [llength $frequencies]} {
        error "noise file $path has no variable count or another frequency count than [llength $frequencies]"
    }
    set plotname [string first "\nPlotname:" $header]
    set body [string range $header $plotname end]

    # Columns of the fingers' totals
    set columns [dict create]
    set fingers [dict create]
    foreach {- number name} [regexp -all -inline -line {^\t(\d+)\t(\S+)\t} $header] {
        dict set columns $name $number
    }
    set index 0
    foreach point $points {
        incr index
        set device [dict get $point device]
        for {set finger 1} {$finger <= [dict get $point stack]} {incr finger} {
            set name onoise_n.x${index}f$finger.n$device
            if {![dict exists $columns $name]} {
                error "noise file $path has no column $name"
            }
            dict lappend fingers $index [dict get $columns $name]
        }
    }
    if {[dict get $columns frequency] != 0} {
        error "noise file $path does not start with the frequency"
    }

    set plot [expr {$length + 8 * $variables * $count}]
    if {$size % $plot != 0} {
        error "noise file $path holds [expr {double($size) / $plot}] plots"
    }
    set runs {}
    for {set offset 0} {$offset < $size} {incr offset $plot} {
        binary scan $data @${offset}a$length seen
        if {![string match "Title: *" $seen] || [string range $seen [string first "\nPlotname:" $seen] end] ne $body} {
            error "noise file $path has a plot at byte $offset with another header"
        }
        set run [dict create]
        for {set point 0} {$point < $count} {incr point} {
            set base [expr {$offset + $length + 8 * $variables * $point}]
            binary scan $data @${base}q frequency
            if {abs($frequency / [lindex $frequencies $point] - 1.0) > 1e-6} {
                error "noise file $path has $frequency Hz where [lindex $frequencies $point] Hz belongs"
            }
            dict for {block numbers} $fingers {
                set sum 0.0
                foreach number $numbers {
                    binary scan $data @[expr {$base + 8 * $number}]q value
                    if {![beibias::finite $value]} {
                        error "noise file $path has a value '$value' at byte [expr {$base + 8 * $number}]"
                    }
                    set sum [expr {$sum + $value * $value}]
                }
                dict lappend run $block $sum
            }
        }
        lappend runs $run
    }
    return $runs
}

# RUN
# Runs every table of 'points' in a run folder of its own under 'folder',
# and writes each block's settings and rows to a file beside the log as its
# run ends. Returns the paths of those files and the seconds of each run.
proc beibias::sweep::run {points folder {workers 0}} {
    set jobs {}
    dict for {key blocks} [tables $points] {
        lassign $key kind table
        set run [file join $folder $kind $table]
        file mkdir [file dirname $run]
        set deck [file join [file dirname $run] $table.sp]
        set channel [open $deck w]
        puts -nonewline $channel [deck $blocks]
        close $channel
        lappend jobs [dict create deck $deck folder $run steps [steps] \
            then [list [namespace current]::write_rows $blocks $run]]
    }
    set results [beibias::spice::batch $jobs $workers]
    return [dict create paths [concat {*}[lmap result $results {dict get $result result}]] \
        seconds [lmap result $results {dict get $result seconds}]]
}

proc beibias::sweep::rows_path {folder point} {
    return [file join $folder [name $point].rows]
}

proc beibias::sweep::write_rows {points folder text} {
    variable raw_file
    set path [file join $folder $raw_file]
    set blocks [parse $points $text [read_noise $points $path]]
    file delete $path
    set paths {}
    foreach point $points {
        set path [rows_path $folder $point]
        set channel [open $path w]
        puts $channel [list header $point]
        foreach row [dict get $blocks [name $point]] {
            puts $channel [list row {*}$row]
        }
        close $channel
        lappend paths $path
    }
    return $paths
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
