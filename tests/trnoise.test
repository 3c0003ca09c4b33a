source [file join [file dirname [info script]] helpers.tcl]

set cases tests/cases/trnoise

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

proc grid {} {
    set frequencies {}
    for {set index 0} {$index <= 80} {incr index} {
        lappend frequencies [expr {pow(10.0, $index / 20.0)}]
    }
    return $frequencies
}

# BAND
test band-edges {from the sixteenth bin of the run up to 10 kHz} -body {
    beibias::trnoise::band
} -result {316.227766 1e4}

# SOURCE FIT
test fit-white-flicker {white level and 1/f law from the grid} -body {
    set frequencies [grid]
    set white [lmap f $frequencies {expr {4e-28}}]
    set flicker [lmap f $frequencies {expr {3e-25 / $f}}]
    set fit [beibias::trnoise::fit $frequencies $white $flicker]
    list [near [dict get $fit white] 4e-28 1e-9] [near [dict get $fit flicker] 3e-25 1e-9] \
        [format %.6f [dict get $fit alpha]]
} -result {1 1 1.000000}

test fit-steeper {a law of 1/f^1.2 gives alpha 1.2} -body {
    set frequencies [grid]
    set fit [beibias::trnoise::fit $frequencies [lrepeat 81 0.0] [lmap f $frequencies {expr {1e-24 * pow($f, -1.2)}}]]
    format %.6f [dict get $fit alpha]
} -result 1.200000

test fit-no-flicker {a resistor fits white alone} -body {
    set fit [beibias::trnoise::fit [grid] [lrepeat 81 1e-28] [lrepeat 81 0.0]]
    list [dict get $fit flicker] [dict get $fit alpha]
} -result {0.0 1.0}

test fit-no-kilohertz {a grid without 1 kHz fails} -body {
    beibias::trnoise::fit {1 10 100} {1 1 1} {1 1 1}
} -returnCodes error -result {a source fit needs points at 1 Hz and 1 kHz}

test fit-garbled {a garbled density fails} -body {
    set frequencies [grid]
    beibias::trnoise::fit $frequencies [lreplace [lrepeat 81 1e-28] 3 3 nan] [lrepeat 81 0.0]
} -returnCodes error -result {a source fit needs densities of at least 0, not 'nan'}

test fit-negative {a negative density fails} -body {
    beibias::trnoise::fit [grid] [lrepeat 81 1e-28] [lreplace [lrepeat 81 1e-25] 0 0 -1e-25]
} -returnCodes error -result {a source fit needs densities of at least 0, not '-1e-25'}

# SOURCES
test density-sum {white level plus the flicker law} -body {
    beibias::trnoise::density {white 1e-26 flicker 1e-23 alpha 1.0} 1000.0
} -result 2e-26

test samples-repeat {one seed gives one sequence, another seed another} -body {
    set fit {white 1e-26 flicker 1e-23 alpha 1.0}
    set first [beibias::trnoise::samples $fit 3 64]
    list [llength $first] [expr {$first eq [beibias::trnoise::samples $fit 3 64]}] \
        [expr {$first eq [beibias::trnoise::samples $fit 4 64]}]
} -result {64 1 0}

test samples-white {a white density of 1e-26 A2/Hz over 100 Hz to 10 kHz} -body {
    set fit {white 1e-26 flicker 0.0 alpha 1.0}
    set sum 0.0
    foreach seed {1 2 3 4} {
        set sum [expr {$sum + [beibias::trnoise::band_power [beibias::trnoise::samples $fit $seed 5001] 1e-5 100 1e4]}]
    }
    near [expr {$sum / 4}] [expr {1e-26 * 9900}] 0.05
} -result 1

# A whole period of 8192 samples needs no window: its periodogram is the
# generated spectrum, drawn with eight seeds.
proc period_power {values low high} {
    set size [llength $values]
    lassign [beibias::trnoise::fft $values [lrepeat $size 0.0]] real imaginary
    set sum 0.0
    for {set bin 1} {$bin < $size / 2} {incr bin} {
        set frequency [expr {$bin / ($size * 1e-5)}]
        if {$frequency >= $low && $frequency < $high} {
            set sum [expr {$sum + pow([lindex $real $bin], 2) + pow([lindex $imaginary $bin], 2)}]
        }
    }
    return [expr {2.0 * $sum / ($size * $size)}]
}

test samples-flicker {a 1/f density puts K ln 10 in each decade} -body {
    set fit {white 0.0 flicker 1e-23 alpha 1.0}
    set low 0.0
    set high 0.0
    foreach seed {1 2 3 4 5 6 7 8} {
        set values [beibias::trnoise::samples $fit $seed 8192]
        set low [expr {$low + [period_power $values 100 1e3] / 8}]
        set high [expr {$high + [period_power $values 1e3 1e4] / 8}]
    }
    list [near $low [expr {1e-23 * log(10.0)}] 0.15] [near $high [expr {1e-23 * log(10.0)}] 0.05]
} -result {1 1}

test band-power-flicker {the window keeps a 1/f density within 3 % from the sixteenth bin} -body {
    set fit {white 0.0 flicker 1e-23 alpha 1.0}
    set sum 0.0
    foreach seed {1 2 3 4 5 6 7 8} {
        set values [beibias::trnoise::samples $fit $seed 8192]
        set sum [expr {$sum + [beibias::trnoise::band_power [lrange $values 0 5000] 1e-5 {*}[beibias::trnoise::band]] \
            / [period_power $values {*}[beibias::trnoise::band]]}]
    }
    near [expr {$sum / 8}] 1.0 0.03
} -result 1

test samples-seed {a seed that is no positive integer fails} -body {
    beibias::trnoise::samples {white 1e-26 flicker 0.0 alpha 1.0} 0 64
} -returnCodes error -result {a seed must be a positive integer, not '0'}

test source-lines {a PWL current, eight corners a line} -body {
    set lines [beibias::trnoise::source output1 out1 vdd [lrepeat 10 1e-12]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {4 {inoise_output1 out1 vdd pwl(} {+ 8e-05 1e-12 9e-05 1e-12} {+ )}}

# SPECTRUM
test fft-impulse {an impulse has a flat spectrum} -body {
    lassign [beibias::trnoise::fft {1.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}] real imaginary
    list $real $imaginary
} -result {{1.0 1.0 1.0 1.0} {0.0 0.0 0.0 0.0}}

test fft-size {a size that is no power of two fails} -body {
    beibias::trnoise::fft {1 2 3} {0 0 0}
} -returnCodes error -result {an FFT needs a power of two of points, not 3}

test band-power-sine {a sine of amplitude 2 inside the band has mean square 2} -body {
    set samples {}
    for {set index 0} {$index < 5000} {incr index} {
        lappend samples [expr {2.0 * sin(2.0 * acos(-1.0) * 1000.0 * $index * 1e-5)}]
    }
    near [beibias::trnoise::band_power $samples 1e-5 100 1e4] 2.0 0.02
} -result 1

test band-power-outside {a sine below the band is left out} -body {
    set samples {}
    for {set index 0} {$index < 5000} {incr index} {
        lappend samples [expr {2.0 * sin(2.0 * acos(-1.0) * 40.0 * $index * 1e-5)}]
    }
    expr {[beibias::trnoise::band_power $samples 1e-5 100 1e4] < 0.01}
} -result 1

test band-power-trend {a ramp is taken out} -body {
    set samples {}
    for {set index 0} {$index < 5000} {incr index} {
        lappend samples [expr {1e-3 * $index}]
    }
    expr {[beibias::trnoise::band_power $samples 1e-5 100 1e4] < 1e-12}
} -result 1

test band-power-garbled {a garbled sample fails} -body {
    beibias::trnoise::band_power [concat [lrepeat 20 1.0] garbled] 1e-5 100 1e4
} -returnCodes error -result {unparsed sample 'garbled'}

test band-power-few {fewer than 16 samples fail} -body {
    beibias::trnoise::band_power {1 2 3} 1e-5 100 1e4
} -returnCodes error -result {a band power needs at least 16 samples, not 3}

# SAMPLES
test samples-read {time and value lines} -body {
    beibias::trnoise::read_samples $cases/samples.txt 1e-5
} -result {1.0e-07 -2.0e-07 3.0e-07 0.0e+00}

test samples-garbled {a garbled line fails} -body {
    beibias::trnoise::read_samples $cases/samples_garbled.txt 1e-5
} -returnCodes error -match glob -result {unparsed line in *samples_garbled.txt: *}

test samples-uneven {samples off the step fail} -body {
    beibias::trnoise::read_samples $cases/samples_uneven.txt 1e-5
} -returnCodes error -match glob -result {samples in * are not 1e-5 s apart at 3.0e-05 s}

test samples-missing {a missing file fails} -body {
    beibias::trnoise::read_samples $cases/nosuch.txt 1e-5
} -returnCodes error -match glob -result {samples * are missing}

test samples-empty {an empty file fails} -body {
    beibias::trnoise::read_samples $cases/samples_empty.txt 1e-5
} -returnCodes error -match glob -result {no samples in *}

# IN BAND
test in-band-off-grid {a band edge off the grid fails} -body {
    beibias::trnoise::in_band [grid] [lrepeat 81 1.0] 150 1e4
} -returnCodes error -result {the band 150 to 1e4 Hz does not start and end on points of the noise run}

test in-band-white {a flat density over 100 Hz to 10 kHz} -body {
    near [beibias::trnoise::in_band [grid] [lrepeat 81 1.0] 100 1e4] 9900.0 1e-9
} -result 1

# CHOICE OF GROUPS
test choose-largest-first {the largest groups until the target, given in rising order} -body {
    lmap item [beibias::trnoise::choose {{1.0 a} {2.0 b} {7.0 c}} 8.5] {lindex $item 1}
} -result {c b}

test choose-falling-order {the same groups given in falling order} -body {
    lmap item [beibias::trnoise::choose {{7.0 c} {2.0 b} {1.0 a}} 8.5] {lindex $item 1}
} -result {c b}

test choose-short {groups that do not reach the target fail} -body {
    beibias::trnoise::choose {{1.0 a} {2.0 b}} 4.0
} -returnCodes error -result {the groups carry 3 of the 4 asked for}

test choose-garbled {a garbled power fails} -body {
    beibias::trnoise::choose {{1.0 a} {nan b}} 4.0
} -returnCodes error -match glob -result {an output power of 'nan' is no number of at least 0}

# JUDGEMENT
test agrees-inside-high {a ratio of 1.19 holds} -body {
    beibias::trnoise::agrees 1.19
} -result 1

test agrees-past-high {a ratio of 1.21 fails} -body {
    beibias::trnoise::agrees 1.21
} -result 0

test agrees-inside-low {a ratio of 0.81 holds} -body {
    beibias::trnoise::agrees 0.81
} -result 1

test agrees-past-low {a ratio of 0.79 fails} -body {
    beibias::trnoise::agrees 0.79
} -result 0

test agrees-garbled {a ratio that is no number fails} -body {
    beibias::trnoise::agrees garbled
} -returnCodes error -result {ratio 'garbled' is not a positive number}

cleanupTests
