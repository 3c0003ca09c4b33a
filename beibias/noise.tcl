namespace eval beibias::noise {
    variable boltzmann 1.380649e-23
    variable two_poles 1.22             ;# two equal real poles
    variable butterworth 1.11           ;# second-order Butterworth response
}

# Every input of the calculator is a finite number, most of them positive.
proc beibias::noise::positive {name value} {
    if {![beibias::finite $value] || $value <= 0} {
        error "$name must be a positive number, not '$value'"
    }
    return $value
}

proc beibias::noise::kelvin {celsius} {
    if {![beibias::finite $celsius] || $celsius <= -273.15} {
        error "temperature must be above absolute zero, not '$celsius' C"
    }
    return [expr {$celsius + 273.15}]
}

# RESISTOR
proc beibias::noise::resistor_voltage {resistance {kelvin 298.15}} {
    variable boltzmann
    positive resistance $resistance
    positive temperature $kelvin
    return [expr {4.0 * $boltzmann * $kelvin * $resistance}]
}

proc beibias::noise::resistor_current {resistance {kelvin 298.15}} {
    variable boltzmann
    positive resistance $resistance
    positive temperature $kelvin
    return [expr {4.0 * $boltzmann * $kelvin / $resistance}]
}

# MOSFET
proc beibias::noise::drain {gm gamma {kelvin 298.15}} {
    variable boltzmann
    positive gm $gm
    positive gamma $gamma
    positive temperature $kelvin
    return [expr {4.0 * $boltzmann * $kelvin * $gamma * $gm}]
}

# Gate-referred, in V^2/Hz. Kf over Cox and the area W*L must be in the same
# units of area.
proc beibias::noise::flicker {kf cox width length frequency} {
    positive Kf $kf
    positive Cox $cox
    positive W $width
    positive L $length
    positive frequency $frequency
    return [expr {double($kf) / ($width * $length * $cox * $frequency)}]
}

proc beibias::noise::corner {kf cox gm gamma width length {kelvin 298.15}} {
    variable boltzmann
    positive Kf $kf
    positive Cox $cox
    positive gm $gm
    positive gamma $gamma
    positive W $width
    positive L $length
    positive temperature $kelvin
    return [expr {$kf * $gm / (4.0 * $boltzmann * $kelvin * $gamma * $width * $length * $cox)}]
}

# NOISE BANDWIDTH
proc beibias::noise::bandwidth_one_pole {f3db} {
    positive f3dB $f3db
    return [expr {acos(-1.0) / 2.0 * $f3db}]
}

proc beibias::noise::bandwidth_two_poles {f3db} {
    variable two_poles
    positive f3dB $f3db
    return [expr {$two_poles * $f3db}]
}

# A maximally flat second-order response, not two real poles.
proc beibias::noise::bandwidth_butterworth {f3db} {
    variable butterworth
    positive f3dB $f3db
    return [expr {$butterworth * $f3db}]
}

proc beibias::noise::white_rms {density bandwidth} {
    positive density $density
    positive bandwidth $bandwidth
    return [expr {$density * sqrt($bandwidth)}]
}

# SAMPLED NOISE
proc beibias::noise::ktc {capacitance {kelvin 298.15}} {
    variable boltzmann
    positive capacitance $capacitance
    positive temperature $kelvin
    return [expr {$boltzmann * $kelvin / $capacitance}]
}

# POTENTIOMETER
# The wiper sees both parts of the track in parallel.
proc beibias::noise::wiper {position total} {
    positive "track resistance" $total
    if {![beibias::finite $position] || $position <= 0 || $position >= 1} {
        error "wiper position must lie between 0 and 1, ends excluded, not '$position'"
    }
    return [expr {$position * (1.0 - $position) * $total}]
}

proc beibias::noise::potentiometer {position total {kelvin 298.15}} {
    return [resistor_current [wiper $position $total] $kelvin]
}

# The position of largest wiper resistance, which has the largest voltage
# noise. Returns the position, its resistance and its current noise 4kT/Req.
proc beibias::noise::potentiometer_worst {positions total {kelvin 298.15}} {
    if {[llength $positions] == 0} {
        error "no wiper positions given"
    }
    set worst {}
    foreach position $positions {
        set resistance [wiper $position $total]
        if {$worst eq "" || $resistance > [lindex $worst 1]} {
            set worst [list $position $resistance]
        }
    }
    lappend worst [resistor_current [lindex $worst 1] $kelvin]
    return $worst
}

# BAND INTEGRAL
# rms of white plus flicker noise from low to high, the white density x_w
# given as a root density and the flicker as its corner. For a slope alpha
# other than 1 the flicker density is x_w^2 (fc/f)^alpha.
proc beibias::noise::band {white corner low high {alpha 1}} {
    positive "white density" $white
    if {![beibias::finite $corner] || $corner < 0} {
        error "corner frequency must be zero or positive, not '$corner'"
    }
    positive "lower frequency" $low
    positive "upper frequency" $high
    positive alpha $alpha
    if {$high <= $low} {
        error "upper frequency $high is not above the lower $low"
    }
    if {$alpha == 1} {
        set flicker [expr {$corner * log(double($high) / $low)}]
    } else {
        set flicker [expr {pow($corner, $alpha)
            * (pow($high, 1.0 - $alpha) - pow($low, 1.0 - $alpha)) / (1.0 - $alpha)}]
    }
    return [expr {$white * sqrt($flicker + double($high) - $low)}]
}
