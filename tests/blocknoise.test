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
    set raw [beibias::blocknoise::read_raw $cases/small.txt]
    list [dict get $raw frequencies] [llength [dict get $raw names]] [lindex [dict get $raw columns] 3]
} -result {{1.0e+00 1.0e+01 1.0e+02} 4 {2.0e-12 2.0e-12 2.0e-12}}

test raw-garbled {a garbled value fails} -body {
    beibias::blocknoise::read_raw $cases/garbled.txt
} -returnCodes error -match glob -result {*unparsed value 'garbled'}

test raw-short {a file that ends early fails} -body {
    beibias::blocknoise::read_raw $cases/short.txt
} -returnCodes error -match glob -result {*17 values where 18 belong}

test raw-missing {a missing file fails} -body {
    beibias::blocknoise::read_raw $cases/nosuch.txt
} -returnCodes error -match glob -result {raw file * is missing}

test source-names {transistor, resistor and capacitor sources} -body {
    list [beibias::blocknoise::source_of onoise_n.xdut.xsink_ctat_12.nsg13_lv_nmos_idid] \
        [beibias::blocknoise::source_of "onoise_n.xdut.xfilter_resistor_3.nr1_body thermal noise"] \
        [beibias::blocknoise::source_of onoise_r.xdut.xfilter_capacitor_1.r1_thermal] \
        [beibias::blocknoise::source_of onoise_n.xdut.xoutput1_1.nsg13_lv_pmos] \
        [beibias::blocknoise::source_of onoise_q1]
} -result {{sink_ctat_12 idid} {filter_resistor_3 {body thermal noise}} {filter_capacitor_1 thermal} {output1_1 {}} {}}

test contributions-split {channel, flicker and all sources of each group} -body {
    set raw [beibias::blocknoise::read_raw $cases/small.txt]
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

cleanupTests
