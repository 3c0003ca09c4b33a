source [file join [file dirname [info script]] helpers.tcl]

set cases tests/cases/block_noise

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# GROUPS
test groups-every-device {every transistor and resistor is a group, and only output 1} -body {
    set sizing [beibias::netlist::read_sizing design/bias100n.sizing]
    set names [lmap group [beibias::blocknoise::groups $sizing] {dict get $group name}]
    list [llength $names] [lsearch -all -inline -glob $names output*] \
        [expr {"filter_capacitor" in $names}]
} -result {22 output1 0}

test groups-stack-nets {a stack reaches from its top drain to its bottom source} -body {
    set sizing [beibias::netlist::read_sizing design/bias100n.sizing]
    foreach group [beibias::blocknoise::groups $sizing] {
        if {[dict get $group name] eq "output1"} {
            return [dict filter $group key drain source series drain_tag tags]
        }
    }
} -result {drain out1 source vdd series 4 tags {output1_1 output1_2 output1_3 output1_4} drain_tag output1_4}

# RAW FILE
test raw-read {names and columns of a small run} -body {
    set raw [beibias::blocknoise::read_raw $cases/small.raw]
    list [dict get $raw frequencies] [llength [dict get $raw names]] [lindex [dict get $raw columns] 3]
} -result {{1.0e+00 1.0e+01 1.0e+02} 4 {2.0e-12 2.0e-12 2.0e-12}}

test raw-garbled {a garbled value fails} -body {
    beibias::blocknoise::read_raw $cases/garbled.raw
} -returnCodes error -match glob -result {*unparsed value 'garbled'}

test raw-short {a file that ends early fails} -body {
    beibias::blocknoise::read_raw $cases/short.raw
} -returnCodes error -match glob -result {*17 values where 18 belong}

test raw-missing {a missing file fails} -body {
    beibias::blocknoise::read_raw $cases/nosuch.raw
} -returnCodes error -match glob -result {raw file * is missing}

test source-names {transistor, resistor and capacitor sources} -body {
    list [beibias::blocknoise::source_of onoise_n.xdut.xsink_ctat_12.nsg13_lv_nmos_idid] \
        [beibias::blocknoise::source_of "onoise_n.xdut.xfilter_resistor_3.nr1_body thermal noise"] \
        [beibias::blocknoise::source_of onoise_r.xdut.xfilter_capacitor_1.r1_thermal] \
        [beibias::blocknoise::source_of onoise_n.xdut.xoutput1_1.nsg13_lv_pmos] \
        [beibias::blocknoise::source_of onoise_q1]
} -result {{sink_ctat_12 idid} {filter_resistor_3 {body thermal noise}} {filter_capacitor_1 thermal} {output1_1 {}} {}}

test contributions-split {channel, flicker and all sources of each group} -body {
    set raw [beibias::blocknoise::read_raw $cases/small.raw]
    set groups [list [dict create name line_diode kind pmos tags {line_diode_1}] \
        [dict create name filter_resistor kind rhigh tags {filter_resistor_1}]]
    lassign [beibias::blocknoise::contributions $raw $groups] result others
    set diode [dict get $result line_diode]
    list [lmap value [dict get $diode channel] {format %.3g $value}] \
        [lmap value [dict get $diode flicker] {format %.3g $value}] \
        [lmap value [dict get $result filter_resistor all] {format %.3g $value}] others $others
} -result {{1.7e-23 5e-24 2e-24} {1.6e-23 4e-24 1e-24} {4e-24 4e-24 4e-24} others {0.0 0.0 0.0}}

test contributions-unknown {an unknown vector fails} -body {
    set raw [dict create frequencies {1 10} names {onoise_q1_ic} columns {{1e-12 1e-12}}]
    beibias::blocknoise::contributions $raw {}
} -returnCodes error -result {unknown noise vector 'onoise_q1_ic'}

# BAND POWER
test band-white {a flat density over its band} -body {
    beibias::blocknoise::band_power {1 10 100 1000} {2.0 2.0 2.0 2.0}
} -result 1998.0

test band-flicker {1/f over three decades is K ln 1000} -body {
    near [beibias::blocknoise::band_power {1 10 100 1000} {1.0 0.1 0.01 0.001}] [expr {log(1000.0)}] 1e-9
} -result 1

test band-falling-frequency {frequencies that fall fail} -body {
    beibias::blocknoise::band_power {10 1} {1.0 1.0}
} -returnCodes error -result {frequencies must rise, not 10 then 1 Hz}

test band-garbled {a garbled density fails} -body {
    beibias::blocknoise::band_power {1 10} {1.0 x}
} -returnCodes error -match glob -result {band power needs positive frequencies and densities*}

# PREDICTION AND JUDGEMENT
test predicted-parallel {eight branches carry eight times the power of one} -body {
    set prediction {flicker_1hz 4e-24 alpha 1.0 white 1e-26}
    lmap value [beibias::blocknoise::predicted_density $prediction 8 {1 100}] {format %.4g $value}
} -result {3.208e-23 4e-25}

test resistor-thermal {77 rhigh segments at 27 C against 4kT/R} -body {
    set group [dict create kind rhigh series 77 parallel 1]
    set density [lindex [beibias::blocknoise::resistor_density $group {1}] 0]
    near $density [expr {4 * 1.380649e-23 * 300.15 / (77 * 65.08e3)}] 1e-9
} -result 1

test ratios-order {spot and band ratios, predicted over simulated} -body {
    lmap ratio [beibias::blocknoise::ratios {1 10 100} {4.0 4.0 4.0} {1.0 1.0 1.0}] {format %.3f $ratio}
} -result {2.000 2.000 2.000}

test chain-edges {just inside and just past 1.3, either way} -body {
    list [beibias::blocknoise::chain_holds 1.29] [beibias::blocknoise::chain_holds 1.31] \
        [beibias::blocknoise::chain_holds [expr {1 / 1.29}]] [beibias::blocknoise::chain_holds [expr {1 / 1.31}]]
} -result {1 0 1 0}

test chain-factor-two {a prediction planted at twice the noise fails} -body {
    set frequencies {1 10 100 1000 10000}
    set simulated {1e-22 1e-23 1e-24 2e-25 1.5e-25}
    set ratio [expr {sqrt([beibias::blocknoise::band_power $frequencies [lmap value $simulated {expr {4 * $value}}]] \
        / [beibias::blocknoise::band_power $frequencies $simulated])}]
    list [format %.3f $ratio] [beibias::blocknoise::chain_holds $ratio]
} -result {2.000 0}

test chain-garbled {a chain ratio that is no number fails} -body {
    beibias::blocknoise::chain_holds nan
} -returnCodes error -result {chain ratio 'nan' is not a positive number}

test verdicts {outside, listed and stale} -body {
    list [beibias::blocknoise::verdict 0 sink_ctat {}] [beibias::blocknoise::verdict 0 sink_ctat {sink_ctat}] \
        [beibias::blocknoise::verdict 1 sink_ctat {sink_ctat}] [beibias::blocknoise::verdict 1 sink_ptat {sink_ctat}]
} -result {outside listed stale {}}

test misses-listed {block misses are read from the pending list} -body {
    set folder [scratch blocknoise]
    set pending [file join $folder pending]
    set channel [open $pending w]
    puts $channel "misses:block_noise/sink_ctat   stack 30\nmisses:noise_devices/other  x"
    close $channel
    beibias::blocknoise::listed_misses $pending
} -result sink_ctat

test misses-no-pending {a missing pending list fails} -body {
    beibias::blocknoise::listed_misses build/tests/nosuch/pending
} -returnCodes error -match glob -result {no pending list at *}

# TRANSIENT NOISE SOURCES
test fit-power-law {white level and flicker law of a known density} -body {
    set frequencies {}
    for {set index 0} {$index <= 80} {incr index} {
        lappend frequencies [expr {pow(10.0, $index / 20.0)}]
    }
    set fit [beibias::trnoise::fit $frequencies [lrepeat 81 3e-26] \
        [lmap f $frequencies {expr {2e-23 / pow($f, 0.9)}}]]
    list [near [dict get $fit white] 3e-26 1e-6] [near [dict get $fit flicker] 2e-23 1e-9] \
        [format %.4f [dict get $fit alpha]]
} -result {1 1 0.9000}

test fit-no-kilohertz {a grid without 1 kHz fails} -body {
    beibias::trnoise::fit {1 10 100} {1 1 1} {1 1 1}
} -returnCodes error -result {a source fit needs points at 1 Hz and 1 kHz}

test bank-law {the pole bank follows K/f^alpha within 2 % over the band} -body {
    set worst 0.0
    foreach alpha {0.8 1.0 1.2} {
        set poles [beibias::trnoise::poles 1e-23 $alpha]
        foreach f {100 178 316 562 1000 1778 3162 5623 10000} {
            set ratio [expr {[beibias::trnoise::bank_density $poles $f] * pow($f, $alpha) / 1e-23}]
            set worst [expr {max($worst, abs($ratio - 1.0))}]
        }
    }
    expr {$worst < 0.02}
} -result 1

test bank-exponent {an exponent outside 0 to 2 fails} -body {
    beibias::trnoise::poles 1e-23 2.0
} -returnCodes error -result {a flicker exponent of 2.0 is outside the bank's range 0 to 2}

test sources-gain {a white density S gives a VCCS of sqrt(S/2T)} -body {
    set lines [beibias::trnoise::sources line_diode xdut.pb vdd {white 2e-25 flicker 0 alpha 1.0}]
    list [llength $lines] [lindex $lines 1]
} -result {2 {gwhite_line_diode xdut.pb vdd white_line_diode 0 1e-10}}

test fft-sine {a sine on a bin keeps its power, a trend is taken out} -body {
    set samples {}
    for {set index 0} {$index < 5000} {incr index} {
        lappend samples [expr {2.0 * sin(2 * acos(-1) * 1000.0 * $index * 1e-5) + 1e-3 * $index}]
    }
    list [format %.6f [beibias::trnoise::band_power $samples 1e-5 100 1e4]] \
        [expr {[beibias::trnoise::band_power $samples 1e-5 2000 1e4] < 1e-6}]
} -result {2.000000 1}

test fft-size {an FFT of other than a power of two fails} -body {
    beibias::trnoise::fft {1 2 3} {0 0 0}
} -returnCodes error -result {an FFT needs a power of two of points, not 3}

test samples-read {evenly spaced samples read} -body {
    set folder [scratch trnoise]
    set path [file join $folder samples.txt]
    set channel [open $path w]
    puts $channel " 0.0 1e-7\n 1e-5 1.1e-7\n 2e-5 0.9e-7"
    close $channel
    beibias::trnoise::read_samples $path 1e-5
} -result {1e-7 1.1e-7 0.9e-7}

test samples-uneven {samples that are not evenly spaced fail} -body {
    set folder [scratch trnoise]
    set path [file join $folder samples.txt]
    set channel [open $path w]
    puts $channel " 0.0 1e-7\n 1e-5 1.1e-7\n 3e-5 0.9e-7"
    close $channel
    beibias::trnoise::read_samples $path 1e-5
} -returnCodes error -match glob -result {samples in * are not 1e-5 s apart at 3e-5 s}

test samples-garbled {a garbled line fails} -body {
    set folder [scratch trnoise]
    set path [file join $folder samples.txt]
    set channel [open $path w]
    puts $channel " 0.0 1e-7\n 1e-5 nan"
    close $channel
    beibias::trnoise::read_samples $path 1e-5
} -returnCodes error -match glob -result {unparsed line in *}

test samples-missing {missing samples fail} -body {
    beibias::trnoise::read_samples build/tests/nosuch/samples.txt 1e-5
} -returnCodes error -match glob -result {samples * are missing}

test choose-order {the largest groups first, given in both orders} -body {
    set items {{1.0 a} {5.0 b} {3.0 c}}
    list [lmap item [beibias::trnoise::choose $items 7.5] {lindex $item 1}] \
        [lmap item [beibias::trnoise::choose [lreverse $items] 7.5] {lindex $item 1}]
} -result {{b c} {b c}}

test choose-short {groups that cannot reach the share fail} -body {
    beibias::trnoise::choose {{1.0 a} {2.0 b}} 4.0
} -returnCodes error -result {the groups carry 3 of the 4 asked for}

test agrees-edges {just inside and just past 20 %, either way} -body {
    lmap ratio {0.79 0.81 1.19 1.21} {beibias::trnoise::agrees $ratio}
} -result {0 1 1 0}

test agrees-garbled {a ratio that is no number fails} -body {
    beibias::trnoise::agrees x
} -returnCodes error -result {ratio 'x' is not a positive number}

cleanupTests
