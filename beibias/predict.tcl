namespace eval beibias::predict {
    variable case_keys {device corner temp vds w l stack id gm_id}
    variable spots {1 1e4}
    variable band {1 1e4}
    variable factor 1.3
    variable points_per_decade 20
    variable search_steps 60
}

# CASES
# A case names a device, a corner, a table temperature and a drain voltage,
# then either W and L of one device or a stack count of leaf fingers, then
# either the drain current or gm/ID.
proc beibias::predict::check_case {case {extra {}}} {
    variable case_keys
    if {[catch {dict size $case}]} {
        error "a case must be a list of keys and values, not: $case"
    }
    dict for {key value} $case {
        if {$key ni $case_keys && $key ni $extra} {
            error "unknown key '$key' in case (known: [join [concat $case_keys $extra] {, }])"
        }
    }
    foreach key {device corner temp vds} {
        if {![dict exists $case $key]} {
            error "case has no $key"
        }
    }
    set single [expr {[dict exists $case w] || [dict exists $case l]}]
    if {$single == [dict exists $case stack]} {
        error "case needs either w and l or stack"
    }
    if {$single && !([dict exists $case w] && [dict exists $case l])} {
        error "case needs both w and l"
    }
    if {[dict exists $case id] == [dict exists $case gm_id]} {
        error "case needs either id or gm_id"
    }
    foreach key {vds w l stack id gm_id} {
        if {[dict exists $case $key]} {
            beibias::noise::positive $key [dict get $case $key]
        }
    }
    if {![beibias::finite [dict get $case temp]]} {
        error "case temperature '[dict get $case temp]' is not a number"
    }
    if {[dict exists $case stack] && ![string is integer -strict [dict get $case stack]]} {
        error "stack must be a whole number of fingers, not '[dict get $case stack]'"
    }
    beibias::sweep::polarity [dict get $case device]
    return $case
}

proc beibias::predict::read_case {path} {
    if {![file exists $path]} {
        error "case $path is missing"
    }
    set text [string trim [join [lsearch -all -inline -not -regexp \
        [split [beibias::read_file $path] \n] {^\s*#}] \n]]
    if {[catch {check_case $text} message]} {
        error "case $path: $message"
    }
    return $text
}

# GATE AREA
# The predictor's own W*L, apart from the table builder's normalisation.
proc beibias::predict::gate_area {width length stack} {
    return [expr {$width * $length * $stack}]
}

# PREDICTION
# Drain-current noise of one device, or of a stack counted as one device,
# from the table at the case's corner, temperature, drain voltage and
# geometry: gm^2 times the flicker per unit gate area over the gate area
# at f^alpha, plus 4kT gamma gm. Spot values are root densities in A/rtHz
# and the band value is in A rms.
proc beibias::predict::device {case {spots {}} {band {}}} {
    check_case $case {}
    if {$spots eq ""} {
        set spots $beibias::predict::spots
    }
    if {$band eq ""} {
        set band $beibias::predict::band
    }
    foreach frequency $spots {
        beibias::noise::positive "spot frequency" $frequency
    }
    if {[llength $band] != 2} {
        error "a band needs a lower and an upper frequency, not '$band'"
    }
    dict with case {}
    foreach key {vds w l id gm_id} {
        if {[info exists $key]} {
            set $key [expr {double([set $key])}]
        }
    }
    if {[dict exists $case stack]} {
        set kind unit
        set finger [beibias::leaf::unit [string range $device end-3 end]_finger]
        set w [dict get $finger width]
        set l [dict get $finger length]
        set geometry $stack
    } else {
        set kind general
        set stack 1
        set geometry $l
    }
    beibias::kit::mos_corner $corner
    set temp [beibias::tables::swept_temperature $temp]
    set table [beibias::tables::cached [beibias::tables::path $kind $device $corner $temp]]

    # Bias
    if {[dict exists $case gm_id]} {
        set idw [beibias::tables::idw_at_gm_id $table $vds $geometry $gm_id]
    } else {
        set idw [expr {$id / $w}]
    }
    set values [beibias::tables::lookup_in $table $vds $geometry $idw]
    set current [expr {$idw * $w}]
    set gm [expr {[dict get $values gm_id] * $current}]
    set gamma [dict get $values gamma]
    set alpha [dict get $values alpha]

    # The fit holds only up to fit_hz, above which inner nodes of a stack
    # lift the spectrum.
    set top [dict get $values fit_hz]
    foreach frequency [concat $spots [lindex $band 1]] {
        if {$frequency > $top * (1 + 1e-9)} {
            error "prediction at $frequency Hz is above the fitted band of the table there, which ends at [format %g $top] Hz"
        }
    }
    set kelvin [beibias::noise::kelvin $temp]

    # Noise terms
    set area [gate_area $w $l $stack]
    set flicker [expr {$gm * $gm * [dict get $values flicker] / $area}]
    set white [beibias::noise::drain $gm $gamma $kelvin]
    set corner_hz [expr {pow($flicker / $white, 1.0 / $alpha)}]

    set result [dict create kind $kind w $w l $l stack $stack idw $idw id $current \
        vgs_table [dict get $values vgs] gm_id [dict get $values gm_id] gm $gm gamma $gamma \
        alpha $alpha flicker_area [dict get $values flicker] gate_area $area \
        white $white flicker_1hz $flicker corner_hz $corner_hz fit_hz [dict get $values fit_hz]]
    set densities {}
    foreach frequency $spots {
        lappend densities $frequency [expr {sqrt($flicker / pow($frequency, $alpha) + $white)}]
    }
    dict set result spots $densities
    dict set result band $band
    dict set result rms [beibias::noise::band [expr {sqrt($white)}] $corner_hz {*}$band $alpha]
    return $result
}

# DIRECT SIMULATION
# The same device at the same drain voltage and drain current. The gate is
# found by bisection on op in the deck, then .noise runs from the lowest spot
# to the highest, which must be the band. The drain current flows through a
# 0 V meter that a CCVS senses, as in the sweeps.
proc beibias::predict::deck {name case prediction} {
    variable points_per_decade
    variable band
    lassign $band low high
    set last [expr {round($points_per_decade * log10($high / $low))}]

    set lines [biased_device "noise check $name" $case $prediction]
    lappend lines \
        "noise v(sense) vg dec $points_per_decade $low $high" \
        "let total = onoise_total" \
        "echo total = \$&total" \
        "setplot previous" \
        "let spot_low = onoise_spectrum\[0\]" \
        "let spot_high = onoise_spectrum\[$last\]" \
        "let frequency_low = frequency\[0\]" \
        "let frequency_high = frequency\[$last\]" \
        "let points = length(frequency)" \
        "echo spot_low = \$&spot_low" \
        "echo spot_high = \$&spot_high" \
        "echo frequency_low = \$&frequency_low" \
        "echo frequency_high = \$&frequency_high" \
        "echo points = \$&points" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Title, corner, device and the control lines up to the op at the found gate.
proc beibias::predict::biased_device {title case prediction} {
    variable search_steps
    dict with case {}
    set sign [beibias::sweep::polarity $device]
    set drain [format %.6g [expr {$sign * $vds}]]
    set current [format %.9g [dict get $prediction id]]
    set lines [list $title [beibias::kit::mos_corner $corner] ".temp $temp"]
    lappend lines {*}[beibias::sweep::circuit $device $drain \
        [dict get $prediction w] [dict get $prediction l] [dict get $prediction stack]]
    lappend lines ".control" "set num_threads=1"
    lappend lines \
        "set low = $beibias::sweep::gate_low" \
        "set high = $beibias::sweep::gate_high" \
        "repeat $search_steps" \
        "  let middle = (\$low + \$high) / 2" \
        "  set middle = \"\$&middle\"" \
        "  let gate = $sign * middle" \
        "  alter vg dc = \$&gate" \
        "  op" \
        "  if $sign * i(vmeter) < $current" \
        "    set low = \"\$middle\"" \
        "  else" \
        "    set high = \"\$middle\"" \
        "  end" \
        "  destroy all" \
        "end" \
        "let gate = $sign * (\$low + \$high) / 2" \
        "alter vg dc = \$&gate" \
        "op" \
        "let current = $sign * i(vmeter)" \
        "let vgs = $sign * v(g)" \
        "echo id = \$&current" \
        "echo vgs = \$&vgs"
    return $lines
}

# A search that ends at a rail has not reached the current, so its gate
# voltage is refused.
proc beibias::predict::reached {name prediction figures} {
    set target [dict get $prediction id]
    if {abs([dict get $figures id] / $target - 1.0) > 1e-4} {
        error "case $name: the gate search reached [dict get $figures id] A, not $target A"
    }
}

# The simulated figures, once the run's bias and frequencies are checked.
proc beibias::predict::simulated {name prediction figures} {
    variable band
    variable points_per_decade
    lassign $band low high
    reached $name $prediction $figures
    foreach {key value} [list frequency_low $low frequency_high $high] {
        if {abs([dict get $figures $key] / $value - 1.0) > 1e-6} {
            error "case $name: the noise run has $key [dict get $figures $key] Hz, not $value Hz"
        }
    }
    set points [expr {round($points_per_decade * log10($high / $low)) + 1}]
    if {[dict get $figures points] != $points} {
        error "case $name: the noise run has [dict get $figures points] points, not $points"
    }
    return [dict create vgs [dict get $figures vgs] \
        spots [list $low [dict get $figures spot_low] $high [dict get $figures spot_high]] \
        rms [dict get $figures total]]
}

# GATE VOLTAGE
# The general tables hold W 1 um only, and at the same ID/W the gate voltage
# of another width can differ by tens of mV (narrow-width effect). The gate
# voltage of the device asked for is therefore found by op of that device,
# with the same search as the direct noise run.
proc beibias::predict::gate {name case prediction folder} {
    variable search_steps
    check_case $case
    beibias::spice::under_build $folder
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join [concat [biased_device "gate $name" $case $prediction] .endc .end] \n]
    close $channel
    set figures [beibias::spice::run $deck [file join $folder $name] {id vgs} [expr {$search_steps + 1}]]
    reached $name $prediction $figures
    return [dict get $figures vgs]
}

# CHECK
# Predicted over simulated noise current, at the two spots and over the
# band. A ratio within a factor either way passes.
proc beibias::predict::within {ratio} {
    variable factor
    if {![beibias::finite $ratio] || $ratio <= 0} {
        error "ratio '$ratio' is not a positive number"
    }
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# Of several ratios, the one furthest from 1 on a log scale.
proc beibias::predict::worst {ratios} {
    if {[llength $ratios] == 0} {
        error "no ratios to judge"
    }
    set worst ""
    foreach ratio $ratios {
        if {![beibias::finite $ratio] || $ratio <= 0} {
            error "ratio '$ratio' is not a positive number"
        }
        if {$worst eq "" || abs(log($ratio)) > abs(log($worst))} {
            set worst $ratio
        }
    }
    return $worst
}

proc beibias::predict::compare {prediction simulation} {
    variable spots
    set ratios {}
    foreach frequency $spots {
        lappend ratios [expr {[dict get $prediction spots $frequency] / [dict get $simulation spots $frequency]}]
    }
    lappend ratios [expr {[dict get $prediction rms] / [dict get $simulation rms]}]
    return $ratios
}

# Misses of this check listed in the pending list, by case name.
proc beibias::predict::listed_misses {pending} {
    return [beibias::listed_misses $pending noise_devices]
}

# Runs every case of a folder against its direct .noise run and writes the
# table of results. Returns the lines of the table and the verdict; a case
# outside the factor that is not a listed miss, or a listed miss that now
# passes, fails the check.
proc beibias::predict::check {cases folder pending {workers 0}} {
    variable factor
    set paths [lsort [glob -nocomplain -directory $cases *.case]]
    if {[llength $paths] == 0} {
        error "no cases under $cases"
    }
    set misses [listed_misses $pending]
    file delete -force $folder
    file mkdir $folder

    set jobs {}
    set predictions {}
    foreach path $paths {
        set name [file rootname [file tail $path]]
        set case [read_case $path]
        if {[catch {device $case} prediction]} {
            error "case $name: $prediction"
        }
        dict set predictions $name [list $case $prediction]
        set deck [file join $folder $name.sp]
        set channel [open $deck w]
        puts -nonewline $channel [deck $name $case $prediction]
        close $channel
        lappend jobs [dict create deck $deck folder [file join $folder $name] \
            expected {id vgs total spot_low spot_high frequency_low frequency_high points}]
    }
    set results [beibias::spice::batch $jobs $workers]

    set lines [list \
        "| case | ID (A) | gm/ID (1/V) | 1 Hz predicted | 1 Hz simulated | ratio | 10 kHz predicted | 10 kHz simulated | ratio | 1 Hz to 10 kHz predicted | simulated | ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set outside {}
    set listed {}
    set stale {}
    set all {}
    foreach result $results {name pair} $predictions {
        lassign $pair case prediction
        set simulation [simulated $name $prediction [dict get $result figures]]
        set ratios [compare $prediction $simulation]
        lappend all {*}[lmap ratio $ratios {list $ratio $name}]
        set row [list $name [format %.4g [dict get $prediction id]] [format %.3g [dict get $prediction gm_id]]]
        foreach frequency [dict keys [dict get $simulation spots]] ratio [lrange $ratios 0 1] {
            lappend row [format %.4g [dict get $prediction spots $frequency]] \
                [format %.4g [dict get $simulation spots $frequency]] [format %.3f $ratio]
        }
        lappend row [format %.4g [dict get $prediction rms]] [format %.4g [dict get $simulation rms]] \
            [format %.3f [lindex $ratios 2]]
        lappend lines "| [join $row { | }] |"
        set passed [expr {[lsearch -all -inline -not [lmap ratio $ratios {within $ratio}] 1] eq ""}]
        if {!$passed && $name in $misses} {
            lappend listed $name
        } elseif {!$passed} {
            lappend outside $name
        } elseif {$name in $misses} {
            lappend stale $name
        }
    }
    set worst [worst [lmap item $all {lindex $item 0}]]
    foreach item $all {
        if {[lindex $item 0] == $worst} {
            set worst_case [lindex $item 1]
            break
        }
    }
    return [dict create lines $lines cases [llength $paths] outside $outside listed $listed \
        stale $stale worst $worst worst_case $worst_case]
}
