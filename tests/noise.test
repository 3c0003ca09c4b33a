source [file join [file dirname [info script]] helpers.tcl]

set boltzmann 1.380649e-23
set room 298.15
set pi [expr {acos(-1.0)}]

proc agrees {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

# As printed with two decimals, by truncation: [printed, printed + 0.01).
proc truncates_to {value printed} {
    expr {$value >= $printed && $value < $printed + 0.01 - 1e-12}
}

# Simpson's rule over f = scale t/(1-t), t from 0 to 1, for a response that
# falls at least as 1/f^2.
proc integral {response scale} {
    set steps 20000
    set sum 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set t [expr {double($index) / $steps}]
        if {$index == $steps} {
            set value 0.0
        } else {
            set f [expr {$scale * $t / (1.0 - $t)}]
            set value [expr {[{*}$response $f] * $scale / ((1.0 - $t) * (1.0 - $t))}]
        }
        set weight [expr {$index == 0 || $index == $steps ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$sum / (3.0 * $steps)}]
}

proc one_pole {pole f} {expr {1.0 / (1.0 + ($f / $pole) ** 2)}}
proc two_poles {pole f} {expr {1.0 / (1.0 + ($f / $pole) ** 2) ** 2}}
proc butterworth {corner f} {expr {1.0 / (1.0 + ($f / $corner) ** 4)}}

# JUDGES OF THE TESTS
test judge-agrees {just inside and just past 0.5 %, either side} -body {
    list [agrees 1.00499 1.0 0.005] [agrees 0.99501 1.0 0.005] \
        [agrees 1.00501 1.0 0.005] [agrees 0.99499 1.0 0.005]
} -result {1 1 0 0}

test judge-truncation {4.05 holds from 4.05 up to, not including, 4.06} -body {
    list [truncates_to 4.05 4.05] [truncates_to 4.0599 4.05] \
        [truncates_to 4.06 4.05] [truncates_to 4.0499 4.05]
} -result {1 1 0 0}

# RESISTOR
# The Noise Tutorial prints 4.05 for 1 kohm at 25 C. The exact constants
# give 4.0578, so the printed value is a truncation and is held as one.
test resistor-voltage {1 kohm at 25 C, 4.05 nV/rtHz as printed} -body {
    set value [expr {sqrt([beibias::noise::resistor_voltage 1e3]) * 1e9}]
    list [truncates_to $value 4.05] [format %.4f $value]
} -result {1 4.0578}

test resistor-current {1 kohm at 25 C, 4.05 pA/rtHz as printed} -body {
    truncates_to [expr {sqrt([beibias::noise::resistor_current 1e3]) * 1e12}] 4.05
} -result 1

test resistor-product {4kTR times 4kT/R is (4kT)^2} -body {
    set product [expr {[beibias::noise::resistor_voltage 2.7e6] * [beibias::noise::resistor_current 2.7e6]}]
    agrees $product [expr {(4 * $boltzmann * $room) ** 2}] 1e-12
} -result 1

test resistor-temperature {a temperature in kelvin scales the density} -body {
    agrees [beibias::noise::resistor_voltage 1e3 [beibias::noise::kelvin 125]] \
        [expr {4 * $boltzmann * 398.15 * 1e3}] 1e-12
} -result 1

# MOSFET
test drain-hand {4kT gamma gm at gm 1 uS, gamma 2/3} -body {
    format %.5g [beibias::noise::drain 1e-6 [expr {2.0 / 3}]]
} -result 1.0977e-26

# At the corner the flicker density equals the drain noise referred to the
# gate, with Kf of the Noise Tutorial's NMOS.
test flicker-corner {flicker equals 4kT gamma/gm at fc} -body {
    set kf 1.2e-24
    set cox 8.5e-3
    set corner [beibias::noise::corner $kf $cox 5e-6 0.7 2e-6 3e-6]
    agrees [beibias::noise::flicker $kf $cox 2e-6 3e-6 $corner] \
        [expr {4 * $boltzmann * $room * 0.7 / 5e-6}] 1e-12
} -result 1

test flicker-area {the density falls as the gate area rises} -body {
    set small [beibias::noise::flicker 1e-10 1 1 2 10]
    set large [beibias::noise::flicker 1e-10 1 2 4 10]
    list [agrees $small 5e-12 1e-12] [agrees [expr {$small / $large}] 4.0 1e-12]
} -result {1 1}

# NOISE BANDWIDTH
# 100 nV/rtHz through a 1 MHz single pole, 125 uV in the noise lecture notes.
test bandwidth-one-pole-worked {125 uV rms within 0.5 %} -body {
    set rms [beibias::noise::white_rms 100e-9 [beibias::noise::bandwidth_one_pole 1e6]]
    list [agrees $rms 125e-6 0.005] [format %.2f [expr {$rms * 1e6}]]
} -result {1 125.33}

test bandwidth-one-pole-integral {pi/2 against a numerical integral} -body {
    set pole 1e3
    agrees [beibias::noise::bandwidth_one_pole $pole] [integral [list one_pole $pole] $pole] 1e-4
} -result 1

# Two equal real poles at fp have their -3 dB point at fp sqrt(sqrt(2) - 1).
test bandwidth-two-poles-integral {1.22 against a numerical integral within 0.5 %} -body {
    set pole 1e3
    set f3db [expr {$pole * sqrt(sqrt(2.0) - 1.0)}]
    set numeric [integral [list two_poles $pole] $pole]
    list [agrees [beibias::noise::bandwidth_two_poles $f3db] $numeric 0.005] \
        [format %.4f [expr {$numeric / $f3db}]]
} -result {1 1.2203}

test bandwidth-butterworth {1.11 of a Butterworth response, kept apart from 1.22} -body {
    set corner 1e3
    set numeric [integral [list butterworth $corner] $corner]
    list [agrees [beibias::noise::bandwidth_butterworth $corner] $numeric 0.005] \
        [agrees [beibias::noise::bandwidth_two_poles $corner] $numeric 0.005]
} -result {1 0}

# SAMPLED NOISE
test ktc-from-resistor {4kTR over the noise bandwidth 1/(4RC) is kT/C for any R} -body {
    set capacitance 1e-12
    lmap resistance {1e3 1e6} {
        set f3db [expr {1.0 / (2 * $pi * $resistance * $capacitance)}]
        agrees [expr {[beibias::noise::resistor_voltage $resistance]
            * [beibias::noise::bandwidth_one_pole $f3db]}] [beibias::noise::ktc $capacitance] 1e-12
    }
} -result {1 1}

test ktc-hand {1 pF at 25 C, 64.2 uV rms} -body {
    format %.1f [expr {sqrt([beibias::noise::ktc 1e-12]) * 1e6}]
} -result 64.2

# POTENTIOMETER
test potentiometer-worst {16kT/RT at k 0.5} -body {
    lassign [beibias::noise::potentiometer_worst {0.1 0.25 0.5 0.75 0.9} 10e3] position resistance noise
    list $position [agrees $resistance 2500.0 1e-12] [agrees $noise [expr {16 * $boltzmann * $room / 10e3}] 1e-12]
} -result {0.5 1 1}

test potentiometer-rising {the largest wiper resistance, positions rising} -body {
    lindex [beibias::noise::potentiometer_worst {0.1 0.3 0.6 0.9} 1e3] 0
} -result 0.6

test potentiometer-falling {the largest wiper resistance, positions falling} -body {
    lindex [beibias::noise::potentiometer_worst {0.9 0.6 0.3 0.1} 1e3] 0
} -result 0.6

test potentiometer-halves-falling {0.5 wins from either order} -body {
    list [lindex [beibias::noise::potentiometer_worst {0.8 0.5 0.2} 1e3] 0] \
        [lindex [beibias::noise::potentiometer_worst {0.2 0.5 0.8} 1e3] 0]
} -result {0.5 0.5}

test potentiometer-current {4kT/Req at one position} -body {
    agrees [beibias::noise::potentiometer 0.2 1e3] [expr {4 * $boltzmann * $room / 160.0}] 1e-12
} -result 1

# BAND INTEGRAL
# Amplifier Noise: the uA741 over the audio band, and example 7.3 from 1 Hz
# to 1 kHz.
test band-ua741 {2.92 uV within 0.5 %} -body {
    set rms [beibias::noise::band 20e-9 200 20 20e3]
    list [agrees $rms 2.92e-6 0.005] [format %.4f [expr {$rms * 1e6}]]
} -result {1 2.9231}

test band-example-7-3 {0.822 uV within 0.5 %} -body {
    set rms [beibias::noise::band 20e-9 100 1 1e3]
    list [agrees $rms 0.822e-6 0.005] [format %.4f [expr {$rms * 1e6}]]
} -result {1 0.8221}

test band-slope {a slope other than 1 against a numerical integral} -body {
    set white 3e-14
    set corner 2e3
    set alpha 1.15
    set low 1.0
    set high 1e4
    set steps 20000
    set sum 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set f [expr {$low * ($high / $low) ** (double($index) / $steps)}]
        set density [expr {$white * $white * (($corner / $f) ** $alpha + 1.0)}]
        set weight [expr {$index == 0 || $index == $steps ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $density * $f}]
    }
    set numeric [expr {sqrt($sum * log($high / $low) / (3.0 * $steps))}]
    agrees [beibias::noise::band $white $corner $low $high $alpha] $numeric 1e-6
} -result 1

test band-white-only {no corner is white noise over the band} -body {
    agrees [beibias::noise::band 1e-9 0 10 1010] [expr {1e-9 * sqrt(1000.0)}] 1e-12
} -result 1

test integers-band {whole-number inputs integrate as reals} -body {
    list [expr {[beibias::noise::band 1 100 3 10] == [beibias::noise::band 1 100 3.0 10.0]}] \
        [expr {[beibias::noise::band 1 100 3 10 1] == [beibias::noise::band 1.0 100.0 3.0 10.0 1.0]}]
} -result {1 1}

test integers-flicker {whole-number inputs divide as reals} -body {
    beibias::noise::flicker 1 1 2 1 1
} -result 0.5

# BAD INPUTS
test bad-negative-resistance {a negative resistance fails} -body {
    beibias::noise::resistor_voltage -1e3
} -returnCodes error -result {resistance must be a positive number, not '-1e3'}

test bad-missing-resistance {an empty resistance fails} -body {
    beibias::noise::resistor_current ""
} -returnCodes error -result {resistance must be a positive number, not ''}

test bad-missing-argument {a missing argument fails} -body {
    beibias::noise::drain 1e-6
} -returnCodes error -match glob -result {wrong # args*}

test bad-garbled {a word where a number belongs fails} -body {
    beibias::noise::ktc 1pF
} -returnCodes error -result {capacitance must be a positive number, not '1pF'}

test bad-nan {NaN is no number} -body {
    beibias::noise::drain nan 0.7
} -returnCodes error -result {gm must be a positive number, not 'nan'}

test bad-wiper-end {a wiper at the end of the track fails} -body {
    beibias::noise::potentiometer 1.0 1e3
} -returnCodes error -result {wiper position must lie between 0 and 1, ends excluded, not '1.0'}

test bad-wiper-negative {a negative wiper position fails} -body {
    beibias::noise::potentiometer_worst {0.5 -0.2} 1e3
} -returnCodes error -result {wiper position must lie between 0 and 1, ends excluded, not '-0.2'}

test bad-no-positions {no wiper positions fail} -body {
    beibias::noise::potentiometer_worst {} 1e3
} -returnCodes error -result {no wiper positions given}

test bad-band-order {a band upside down fails} -body {
    beibias::noise::band 1e-9 100 1e4 1
} -returnCodes error -result {upper frequency 1 is not above the lower 1e4}

test bad-band-corner {a negative corner fails} -body {
    beibias::noise::band 1e-9 -100 1 1e4
} -returnCodes error -result {corner frequency must be zero or positive, not '-100'}

test bad-temperature {below absolute zero fails} -body {
    beibias::noise::kelvin -300
} -returnCodes error -result {temperature must be above absolute zero, not '-300' C}

cleanupTests
