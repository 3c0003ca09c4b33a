namespace eval beibias::trnoise {
    variable run_length 0.05            ;# s
    variable step 10e-6                 ;# s, one sample a step
    variable band {316.227766 1e4}      ;# Hz, points of the .noise grid
    variable share 0.95                 ;# of the .noise power, taken by the sources
    variable tolerance 0.2
    variable seeds {1 2}

    # ngspice's trnoise draws a new sequence on every run whether the seed
    # is set by .options seed, setseed or rndseed, so each source is a PWL
    # current whose samples beibias draws from the fitted density with a
    # fixed seed.
}

# The band starts 16 bins of the run above DC. The Hann window smears a
# 1/f density over a few bins, which cost 5 % of its power with the band
# starting at the fifth bin (100 Hz) and 2 % from the sixteenth.
proc beibias::trnoise::band {} {
    variable band
    return $band
}

# SOURCE FIT
# White level and flicker law of one group from the .noise run: the
# channel's thermal part averaged over the band, and the flicker part
# through its values at 1 Hz and 1 kHz.
proc beibias::trnoise::fit {frequencies white flicker} {
    set top -1
    set index 0
    foreach frequency $frequencies {
        if {abs($frequency / 1000.0 - 1.0) < 1e-6} {
            set top $index
        }
        incr index
    }
    if {$top < 0 || abs([lindex $frequencies 0] - 1.0) > 1e-6} {
        error "a source fit needs points at 1 Hz and 1 kHz"
    }
    foreach value [concat $white $flicker] {
        if {![beibias::finite $value] || $value < 0} {
            error "a source fit needs densities of at least 0, not '$value'"
        }
    }
    set level [expr {[beibias::blocknoise::band_power $frequencies $white] \
        / ([lindex $frequencies end] - [lindex $frequencies 0])}]
    set low [lindex $flicker 0]
    set high [lindex $flicker $top]
    if {$low <= 0 || $high <= 0} {
        return [dict create white $level flicker 0.0 alpha 1.0]
    }
    set alpha [expr {log($low / $high) / log(1000.0)}]
    return [dict create white $level flicker $low alpha $alpha]
}

proc beibias::trnoise::density {fit frequency} {
    return [expr {[dict get $fit white] + [dict get $fit flicker] / pow($frequency, [dict get $fit alpha])}]
}

# SOURCES
# Gaussian samples of one seed, coloured in the frequency domain: a unit
# sequence of step T has the one-sided density 2T, so each bin is scaled by
# sqrt(S/(2T)). The DC bin is left empty. The sequence is periodic in the
# FFT length, of which the run takes the first 'count' samples.
proc beibias::trnoise::samples {fit seed count} {
    variable step
    if {![string is integer -strict $seed] || $seed < 1} {
        error "a seed must be a positive integer, not '$seed'"
    }
    set size 1
    while {$size < $count} {
        set size [expr {$size * 2}]
    }
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set real {}
    for {set index 0} {$index < $size} {incr index} {
        set uniform [expr {1.0 - rand()}]
        lappend real [expr {sqrt(-2.0 * log($uniform)) * cos(2.0 * $pi * rand())}]
    }
    lassign [fft $real [lrepeat $size 0.0]] real imaginary

    for {set bin 0} {$bin < $size} {incr bin} {
        set frequency [expr {min($bin, $size - $bin) / ($size * $step)}]
        set gain [expr {$bin == 0 ? 0.0 : sqrt([density $fit $frequency] / (2.0 * $step))}]
        lset real $bin [expr {$gain * [lindex $real $bin]}]
        lset imaginary $bin [expr {-$gain * [lindex $imaginary $bin]}]
    }

    # Inverse by the conjugate
    lassign [fft $real $imaginary] real imaginary
    return [lmap value [lrange $real 0 [expr {$count - 1}]] {expr {$value / $size}}]
}

# A PWL current source from drain to source of a group, one corner a step.
proc beibias::trnoise::source {name drain source values} {
    variable step
    set corners {}
    set index 0
    foreach value $values {
        lappend corners [format "%.8g %.6g" [expr {$index * $step}] $value]
        incr index
    }
    set lines [list "inoise_$name $drain $source pwl("]
    for {set first 0} {$first < [llength $corners]} {incr first 8} {
        lappend lines "+ [join [lrange $corners $first [expr {$first + 7}]] { }]"
    }
    lappend lines "+ )"
    return $lines
}

# SPECTRUM
# In-place radix-2 FFT of lists of real and imaginary parts.
proc beibias::trnoise::fft {real imaginary} {
    set size [llength $real]
    if {$size < 2 || ($size & ($size - 1)) != 0 || [llength $imaginary] != $size} {
        error "an FFT needs a power of two of points, not $size"
    }
    set bits [expr {int(round(log($size) / log(2)))}]
    for {set index 0} {$index < $size} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        if {$reversed > $index} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $reversed]
            lset imaginary $reversed $swap
        }
    }
    set pi [expr {acos(-1.0)}]
    for {set length 2} {$length <= $size} {set length [expr {$length * 2}]} {
        set half [expr {$length / 2}]
        set angle [expr {-2.0 * $pi / $length}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $size} {incr start $length} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imaginary $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Mean-square value of evenly spaced samples between two frequencies: a
# straight line is taken out, a Hann window applied and its power restored,
# and the one-sided bins inside the band are summed.
proc beibias::trnoise::band_power {samples step low high} {
    set count [llength $samples]
    if {$count < 16} {
        error "a band power needs at least 16 samples, not $count"
    }
    foreach value $samples {
        if {![beibias::finite $value]} {
            error "unparsed sample '$value'"
        }
    }

    # Trend
    set middle [expr {($count - 1) / 2.0}]
    set mean 0.0
    set slope 0.0
    set spread 0.0
    foreach value $samples {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]
    set index 0
    foreach value $samples {
        set slope [expr {$slope + ($index - $middle) * ($value - $mean)}]
        set spread [expr {$spread + ($index - $middle) * ($index - $middle)}]
        incr index
    }
    set slope [expr {$slope / $spread}]

    # Window
    set pi [expr {acos(-1.0)}]
    set size 1
    while {$size < $count} {
        set size [expr {$size * 2}]
    }
    set windowed {}
    set window_power 0.0
    for {set index 0} {$index < $count} {incr index} {
        set window [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / ($count - 1))}]
        set window_power [expr {$window_power + $window * $window}]
        lappend windowed [expr {$window * ([lindex $samples $index] - $mean - $slope * ($index - $middle))}]
    }
    set window_power [expr {$window_power / $count}]
    lappend windowed {*}[lrepeat [expr {$size - $count}] 0.0]
    lassign [fft $windowed [lrepeat $size 0.0]] real imaginary

    set sum 0.0
    set spacing [expr {1.0 / ($size * $step)}]
    for {set bin 1} {$bin < $size / 2} {incr bin} {
        set frequency [expr {$bin * $spacing}]
        if {$frequency >= $low && $frequency <= $high} {
            set sum [expr {$sum + pow([lindex $real $bin], 2) + pow([lindex $imaginary $bin], 2)}]
        }
    }
    return [expr {2.0 * $sum / ($count * $size * $window_power)}]
}

# Samples written by wrdata: time and value on each line, evenly spaced.
proc beibias::trnoise::read_samples {path step} {
    if {![file exists $path]} {
        error "samples $path are missing"
    }
    set values {}
    set previous ""
    foreach line [split [beibias::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![beibias::finite [lindex $fields 0]] || ![beibias::finite [lindex $fields 1]]} {
            error "unparsed line in $path: $line"
        }
        lassign $fields time value
        if {$previous ne "" && abs($time - $previous - $step) > 1e-3 * $step} {
            error "samples in $path are not $step s apart at $time s"
        }
        set previous $time
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no samples in $path"
    }
    return $values
}

# Power of a density between two frequencies of the .noise grid.
proc beibias::trnoise::in_band {frequencies densities low high} {
    set points {}
    set values {}
    foreach f $frequencies value $densities {
        if {$f >= $low * (1 - 1e-9) && $f <= $high * (1 + 1e-9)} {
            lappend points $f
            lappend values $value
        }
    }
    if {abs([lindex $points 0] / $low - 1.0) > 1e-6 || abs([lindex $points end] / $high - 1.0) > 1e-6} {
        error "the band $low to $high Hz does not start and end on points of the noise run"
    }
    return [beibias::blocknoise::band_power $points $values]
}

# The largest items, {power ...} each, until their sum reaches the target.
proc beibias::trnoise::choose {items target} {
    foreach item $items {
        if {![beibias::finite [lindex $item 0]] || [lindex $item 0] < 0} {
            error "an output power of '[lindex $item 0]' is no number of at least 0"
        }
    }
    set chosen {}
    set sum 0.0
    foreach item [lsort -real -decreasing -index 0 $items] {
        if {$sum >= $target} {
            break
        }
        lappend chosen $item
        set sum [expr {$sum + [lindex $item 0]}]
    }
    if {$sum < $target} {
        error "the groups carry [format %.3g $sum] of the [format %.3g $target] asked for"
    }
    return $chosen
}

# JUDGEMENT
proc beibias::trnoise::agrees {ratio} {
    variable tolerance
    if {![beibias::finite $ratio] || $ratio <= 0} {
        error "ratio '$ratio' is not a positive number"
    }
    return [expr {abs($ratio - 1.0) <= $tolerance}]
}

# CHECK
# The .noise run and gains of the block check, the sources of the largest
# groups fitted from it, then one transient a seed with those sources alone.
proc beibias::trnoise::check {sizing_path limits folder {workers 0}} {
    variable run_length
    variable step
    variable share
    variable seeds
    set sizing [beibias::netlist::read_sizing $sizing_path]
    set corner [beibias::blocknoise::tt_corner $limits]
    set run [beibias::blocknoise::simulate $sizing $corner [file join $folder ac] $workers]
    set frequencies [dict get $run frequencies]
    lassign [band] low high

    # Groups by output power in the band, largest first
    set total [in_band $frequencies [dict get $run spectrum] $low $high]
    set ranked {}
    foreach group [dict get $run groups] {
        set name [dict get $group name]
        set entry [dict get $run contributions $name]
        set power [in_band $frequencies [dict get $entry all] $low $high]
        set carried [in_band $frequencies [dict get $entry [expr {[dict get $group kind] in {pmos nmos} ? "channel" : "all"}]] $low $high]
        lappend ranked [list $power $carried $group]
    }
    set taken {}
    set covered 0.0
    set carried_sum 0.0
    foreach item [choose $ranked [expr {$share * $total}]] {
        lassign $item power carried group
        set name [dict get $group name]
        set squares [dict get $run gains $name]
        set entry [dict get $run contributions $name]
        if {[dict get $group kind] in {pmos nmos}} {
            set flicker [dict get $entry flicker]
            set white [lmap c [dict get $entry channel] f $flicker {expr {max(0.0, $c - $f)}}]
        } else {
            set flicker [lrepeat [llength $frequencies] 0.0]
            set white [dict get $entry all]
        }
        set fit [fit $frequencies [lmap c $white g $squares {expr {$c / $g}}] \
            [lmap c $flicker g $squares {expr {$c / $g}}]]
        lappend taken [list $name $power $fit [beibias::blocknoise::node [dict get $group drain]] \
            [beibias::blocknoise::node [dict get $group source]]]
        set covered [expr {$covered + $power}]
        set carried_sum [expr {$carried_sum + $carried}]
    }

    # Transients
    set jobs {}
    set netlist [file join $folder ac bias100n.spice]
    set vdd [dict get $corner vdd]
    set count [expr {int(round($run_length / $step)) + 1}]
    foreach seed $seeds {
        set lines {}
        set index 0
        foreach item $taken {
            lassign $item name power fit drain source
            incr index
            lappend lines {*}[source $name $drain $source [samples $fit [expr {1000 * $seed + $index}] $count]]
        }
        set control [list "tran $step $run_length 0 $step" "linearize i(vout$beibias::blocknoise::output)" \
            "wrdata samples.txt i(vout$beibias::blocknoise::output)" "echo samples = 1"]
        set deck [beibias::block::deck "transient noise, seed $seed" $netlist $corner \
            $beibias::blocknoise::temp $vdd $beibias::blocknoise::vout $control {} \
            $lines]
        lappend jobs [dict create deck [beibias::block::write_deck [file join $folder tran_$seed.sp] $deck] \
            folder [file join $folder tran_$seed] expected samples \
            steps 10]
    }
    beibias::spice::batch $jobs $workers
    set powers {}
    foreach seed $seeds {
        set samples [read_samples [file join $folder tran_$seed samples.txt] $step]
        lappend powers [band_power $samples $step $low $high]
    }
    set transient [expr {sqrt([tcl::mathop::+ {*}$powers] / [llength $powers])}]

    set noise [expr {sqrt($total)}]
    set ratio [expr {$transient / $noise}]
    return [dict create low $low high $high taken [lmap item $taken {lrange $item 0 2}] covered [expr {$covered / $total}] \
        carried [expr {$carried_sum / $total}] \
        powers $powers transient $transient noise $noise ratio $ratio agrees [agrees $ratio]]
}
