namespace eval beibias::tables {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable columns {vgs idw gm_id gm_gds flicker alpha gamma fit_hz}
    variable units {V A/um 1/V 1 V2um2/Hz 1 1 Hz}

    # Fit of the drain-noise spectrum
    variable alpha_low 0.3
    variable alpha_high 2.5
    variable fit_tolerance 0.01
    variable fit_points_least 5
}

# NOISE FIT
# Fits S(f) = A/f^alpha + B with relative weights. For a fixed alpha, A and B
# follow from linear least squares, and alpha itself is found by a golden
# section search.
proc beibias::tables::fit_at {alpha logs spectrum} {
    set uu 0.0
    set uv 0.0
    set vv 0.0
    set su 0.0
    set sv 0.0
    foreach log $logs s $spectrum {
        set v [expr {1.0 / $s}]
        set u [expr {exp(-$alpha * $log) * $v}]
        set uu [expr {$uu + $u * $u}]
        set uv [expr {$uv + $u * $v}]
        set vv [expr {$vv + $v * $v}]
        set su [expr {$su + $u}]
        set sv [expr {$sv + $v}]
    }
    set n [llength $logs]
    set determinant [expr {$uu * $vv - $uv * $uv}]
    if {$determinant > 0} {
        set a [expr {($su * $vv - $sv * $uv) / $determinant}]
        set b [expr {($sv * $uu - $su * $uv) / $determinant}]
        if {$a >= 0 && $b >= 0} {
            return [list $a $b [expr {$a * $a * $uu + 2 * $a * $b * $uv + $b * $b * $vv
                - 2 * $a * $su - 2 * $b * $sv + $n}]]
        }
    }

    # One term alone where both together would need a negative one
    set a [expr {$su / $uu}]
    set b [expr {$sv / $vv}]
    set error_a [expr {$n - $su * $su / $uu}]
    set error_b [expr {$n - $sv * $sv / $vv}]
    if {$error_a < $error_b} {
        return [list $a 0.0 $error_a]
    }
    return [list 0.0 $b $error_b]
}

proc beibias::tables::fit_band {frequencies spectrum} {
    variable alpha_low
    variable alpha_high
    set logs [lmap f $frequencies {expr {log($f)}}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low $alpha_low
    set high $alpha_high
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set error_left [lindex [fit_at $left $logs $spectrum] 2]
    set error_right [lindex [fit_at $right $logs $spectrum] 2]
    while {$high - $low > 1e-4} {
        if {$error_left <= $error_right} {
            set high $right
            set right $left
            set error_right $error_left
            set left [expr {$high - $ratio * ($high - $low)}]
            set error_left [lindex [fit_at $left $logs $spectrum] 2]
        } else {
            set low $left
            set left $right
            set error_left $error_right
            set right [expr {$low + $ratio * ($high - $low)}]
            set error_right [lindex [fit_at $right $logs $spectrum] 2]
        }
    }
    set alpha [expr {($low + $high) / 2.0}]
    lassign [fit_at $alpha $logs $spectrum] a b
    set worst 0.0
    foreach f $frequencies s $spectrum {
        set worst [expr {max($worst, abs(($a * pow($f, -$alpha) + $b) / $s - 1.0))}]
    }
    return [list $a $alpha $b $worst]
}

# Fits from 1 Hz up. The upper frequencies are dropped one at a time while
# the fit misses any point by more than the tolerance, because the inner
# nodes of a long stack lift the spectrum at high frequency, which the model
# does not describe. Returns A, alpha, B, the top frequency used and the
# largest relative miss of the fit there.
proc beibias::tables::fit {frequencies spectrum} {
    variable fit_tolerance
    variable fit_points_least
    if {[llength $frequencies] != [llength $spectrum] || [llength $spectrum] < $fit_points_least} {
        error "a noise fit needs at least $fit_points_least frequencies with a value each"
    }
    foreach f $frequencies s $spectrum {
        if {![beibias::finite $f] || ![beibias::finite $s] || $f <= 0 || $s <= 0} {
            error "a noise fit needs positive frequencies and densities, not $f Hz, $s"
        }
    }
    set count [llength $frequencies]
    while {1} {
        set band [lrange $frequencies 0 $count-1]
        lassign [fit_band $band [lrange $spectrum 0 $count-1]] a alpha b worst
        if {$worst <= $fit_tolerance || $count == $fit_points_least} {
            return [list $a $alpha $b [lindex $band end] $worst]
        }
        incr count -1
    }
}

# BUILDER
# One table a kind, device, corner and temperature, with one block a drain
# voltage and geometry. The gate area is taken from the header once here, so
# the flicker column is per unit gate area and no later code divides by an
# area again.
proc beibias::tables::group_name {point} {
    dict with point {}
    return [file join $kind [string map {- m} ${device}_${corner}_$temp]]
}

proc beibias::tables::block {header rows} {
    variable boltzmann
    variable charge
    variable fit_tolerance
    variable alpha_low
    variable alpha_high
    set width [expr {[dict get $header w] * [dict get $header fingers]}]
    set area [expr {$width * [dict get $header l] * [dict get $header stack]}]
    set kelvin [expr {[dict get $header temp] + 273.15}]
    set frequencies $beibias::sweep::frequencies

    # Rows from the top of VGS down, while the current falls with VGS, while
    # gm/ID stays within q/kT, the limit of channel current, and until gm/ID
    # has fallen to half its peak on the weak side. Below that, leakage sets
    # the drain current and ID/W no longer indexes the channel. The table also
    # ends where the noise fit fails, which at femtoamperes happens first in
    # long stacks, whose inner nodes put a pole inside the band.
    set limit [expr {$charge / ($boltzmann * $kelvin)}]
    set kept {}
    set last Inf
    set peak 0.0
    set rows [lsort -real -decreasing -index 0 $rows]

    # A long stack deep in triode at high temperature loses current to
    # mobility reduction at the top of VGS, where gm is negative. Those rows
    # lie above the current's peak and are left out, not read as the end.
    while {[llength $rows] > 0 && [lindex $rows 0 2] <= 0} {
        set rows [lrange $rows 1 end]
    }
    foreach row $rows {
        lassign $row vgs current gm gds
        if {$current <= 0 || $gm <= 0 || $gds <= 0 || $current >= $last} {
            break
        }
        set gm_id [expr {$gm / $current}]
        if {$gm_id > $limit || $gm_id < 0.5 * $peak} {
            break
        }
        lassign [fit $frequencies [lrange $row 4 end]] a alpha b top worst
        if {$worst > $fit_tolerance || $alpha < $alpha_low + 0.01 || $alpha > $alpha_high - 0.01} {
            break
        }
        set peak [expr {max($peak, $gm_id)}]
        set last $current
        lappend kept [list $vgs [expr {$current / $width}] $gm_id \
            [expr {$gm / $gds}] [expr {$a * $area / ($gm * $gm)}] $alpha \
            [expr {$b / (4.0 * $boltzmann * $kelvin * $gm)}] $top]
    }
    if {[llength $kept] < 2} {
        error "sweep [beibias::sweep::name $header] has fewer than two rows in its valid range"
    }
    return [lreverse $kept]
}

proc beibias::tables::build_group {group sweeps tables} {
    variable columns
    variable units
    set points [lsearch -all -inline -index 0 [lmap point [beibias::sweep::points] {
        list [group_name $point] $point
    }] $group]
    if {[llength $points] == 0} {
        error "no sweep group $group"
    }
    set first [lindex $points 0 1]
    set lines [list "# generated by beibias/tables.tcl from the sweeps under $sweeps"]
    foreach key {device kind corner temp w fingers} {
        lappend lines [list $key [dict get $first $key]]
    }
    set geometry [expr {[dict get $first kind] eq "general" ? "l" : "stack"}]
    set other [expr {$geometry eq "l" ? "stack" : "l"}]
    lappend lines [list $other [dict get $first $other]]
    lappend lines [list ${geometry}s [lsort -real -unique [lmap item $points {dict get [lindex $item 1] $geometry}]]]
    lappend lines [list drains [lsort -real -unique [lmap item $points {dict get [lindex $item 1] vds}]]]
    lappend lines [list columns $columns] [list units $units]
    foreach item $points {
        set point [lindex $item 1]
        set path [beibias::sweep::rows_path [file join $sweeps [group_name $point]] $point]
        set result [beibias::sweep::read_rows $path]
        if {[dict get $result header] ne $point} {
            error "sweep result $path was run for other settings: [dict get $result header]"
        }
        set rows [block $point [dict get $result rows]]
        lappend lines [list block [dict create l [dict get $point l] stack [dict get $point stack] \
            vds [dict get $point vds] rows [llength $rows]]]
        foreach row $rows {
            lappend lines [join [lmap value $row {format %.6g $value}]]
        }
    }
    set path [file join $tables $group.table]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc beibias::tables::groups {} {
    return [lsort -unique [lmap point [beibias::sweep::points] {group_name $point}]]
}

# Builds the named groups in 'workers' child processes of beibias, each
# taking every n-th group, because the noise fits are the slow part.
proc beibias::tables::build {groups sweeps tables workers} {
    if {$workers <= 0} {
        set workers [beibias::spice::cores]
    }
    set workers [expr {min($workers, [llength $groups])}]
    set shares {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        dict lappend shares [expr {$index % $workers}] [lindex $groups $index]
    }
    set children {}
    dict for {worker share} $shares {
        lappend children [open |[list [info nameofexecutable] beibias/beibias \
            table $sweeps $tables {*}$share 2>@1] r]
    }
    set failures {}
    foreach channel $children {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures [string trim "$output $message"]
        }
    }
    if {[llength $failures] > 0} {
        error "table build failed: [lindex $failures 0]"
    }
    return [lmap group $groups {file join $tables $group.table}]
}

# READER
proc beibias::tables::read_table {path} {
    variable columns
    if {![file exists $path]} {
        error "table $path is missing; make tables builds it"
    }
    set header {}
    set blocks {}
    set block ""
    set number 0
    foreach line [split [beibias::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "unparsed line $number of $path: $line"
        }
        set word [lindex $line 0]
        if {[string is double -strict $word]} {
            if {$block eq ""} {
                error "line $number of $path is a row before any block"
            }
            if {$count != [llength $columns]} {
                error "line $number of $path holds $count values where [llength $columns] belong"
            }
            foreach value $line {
                if {![beibias::finite $value]} {
                    error "unparsed value '$value' on line $number of $path"
                }
            }
            dict lappend block rows $line
        } elseif {$word eq "block"} {
            if {$block ne ""} {
                lappend blocks [check_block $block $path]
            }
            set block [lindex $line 1]
            foreach key {l stack vds rows} {
                if {![dict exists $block $key] || ![beibias::finite [dict get $block $key]]} {
                    error "block on line $number of $path has no number for $key"
                }
            }
            dict set block rows_expected [dict get $block rows]
            dict set block rows {}
        } elseif {$block eq "" && $count == 2} {
            dict set header $word [lindex $line 1]
        } else {
            error "unparsed line $number of $path: $line"
        }
    }
    if {$block ne ""} {
        lappend blocks [check_block $block $path]
    }
    foreach key {device kind corner temp w fingers columns} {
        if {![dict exists $header $key]} {
            error "table $path has no $key in its header"
        }
    }
    if {[dict get $header columns] ne $columns} {
        error "table $path has columns [dict get $header columns] where $columns belong"
    }
    if {[llength $blocks] == 0} {
        error "table $path holds no blocks"
    }
    dict set header blocks $blocks
    dict set header path $path
    dict set header serial [incr [namespace current]::serial]
    return $header
}

# Rows in rising ID/W, each ID/W once.
proc beibias::tables::check_block {block path} {
    set rows [lsort -real -index 1 [dict get $block rows]]
    if {[llength $rows] != [dict get $block rows_expected]} {
        error "a block of $path holds [llength $rows] rows where [dict get $block rows_expected] are announced"
    }
    if {[llength $rows] < 2} {
        error "a block of $path holds fewer than two rows"
    }
    set last ""
    foreach row $rows {
        if {[lindex $row 1] <= 0 || ($last ne "" && [lindex $row 1] <= $last)} {
            error "a block of $path has ID/W that is not positive or not rising with VGS"
        }
        set last [lindex $row 1]
    }
    dict set block rows $rows
    dict set block length [expr {[dict get $block l] * [dict get $block stack]}]
    dict unset block rows_expected
    return $block
}

# LOOKUP
# Interpolates in log ID/W within a block, in log length between lengths or
# stack counts and linearly between drain voltages. Nothing is extrapolated:
# a point outside the table stops with the bound that it passed.
namespace eval beibias::tables {
    variable folder build/tables
    variable cache {}
}

proc beibias::tables::path {kind device corner temp} {
    variable folder
    return [file join $folder $kind [string map {- m} ${device}_${corner}_$temp].table]
}

proc beibias::tables::cached {path} {
    variable cache
    if {![dict exists $cache $path]} {
        dict set cache $path [read_table $path]
    }
    return [dict get $cache $path]
}

# The swept temperature equal to a number, as the sweeps spell it (27 for 27.0).
proc beibias::tables::swept_temperature {temp} {
    if {[beibias::finite $temp]} {
        foreach swept $beibias::sweep::temperatures {
            if {$swept == $temp} {
                return $swept
            }
        }
    }
    error "no table at $temp C: the tables hold [join $beibias::sweep::temperatures {, }] C"
}

proc beibias::tables::lookup {kind device corner temp vds geometry idw} {
    if {$kind ni {general unit}} {
        error "unknown table kind '$kind' (known: general, unit)"
    }
    beibias::sweep::polarity $device
    beibias::kit::mos_corner $corner
    set table [cached [path $kind $device $corner [swept_temperature $temp]]]
    return [lookup_in $table $vds $geometry $idw]
}

proc beibias::tables::lookup_in {table vds geometry idw} {
    lassign [neighbours $table $vds $geometry] where blocks
    if {![beibias::finite $idw] || $idw <= 0} {
        error "lookup in $where: ID/W '$idw' is not a positive number"
    }
    set result {}
    foreach {block weight label} $blocks {
        foreach {key value} [in_block $block $idw $label] {
            if {$key eq "fit_hz"} {
                set value [expr {[dict exists $result $key] ? min($value, [dict get $result $key]) : $value}]
                dict set result $key $value
                continue
            }
            dict set result $key [expr {([dict exists $result $key] ? [dict get $result $key] : 0.0)
                + $weight * $value}]
        }
    }
    return $result
}

namespace eval beibias::tables {
    variable neighbour_cache {}
    variable serial 0                   ;# one a table read, keys the cache
}

# The four blocks around a drain voltage and geometry, each with its weight
# and its name for messages. On a grid line a block comes twice.
proc beibias::tables::neighbours {table vds geometry} {
    variable neighbour_cache
    if {![dict exists $table serial]} {
        return [find_neighbours $table $vds $geometry]
    }
    set key [list [dict get $table serial] $vds $geometry]
    if {[dict exists $neighbour_cache $key]} {
        return [dict get $neighbour_cache $key]
    }
    set found [find_neighbours $table $vds $geometry]
    dict set neighbour_cache $key $found
    return $found
}

proc beibias::tables::find_neighbours {table vds geometry} {
    set where "[dict get $table device] [dict get $table corner] [dict get $table temp] C"
    set axis [expr {[dict get $table kind] eq "general" ? "l" : "stack"}]
    set blocks [dict get $table blocks]
    foreach {name value} [list vds $vds $axis $geometry] {
        if {![beibias::finite $value] || $value <= 0} {
            error "lookup in $where: $name '$value' is not a positive number"
        }
    }

    lassign [bracket [lsort -real -unique [lmap block $blocks {dict get $block $axis}]] \
        $geometry "$axis" $where] geometry_low geometry_high
    lassign [bracket [lsort -real -unique [lmap block $blocks {dict get $block vds}]] \
        $vds vds $where] vds_low vds_high
    # Real division throughout, since a length of 3 between grid lines 2 and 4
    # would otherwise divide as integers.
    set geometry_weight [expr {$geometry_high == $geometry_low ? 0.0
        : log(double($geometry) / $geometry_low) / log(double($geometry_high) / $geometry_low)}]
    set vds_weight [expr {$vds_high == $vds_low ? 0.0
        : (double($vds) - $vds_low) / (double($vds_high) - $vds_low)}]

    set found {}
    foreach {g gw} [list $geometry_low [expr {1 - $geometry_weight}] $geometry_high $geometry_weight] {
        foreach {v vw} [list $vds_low [expr {1 - $vds_weight}] $vds_high $vds_weight] {
            lappend found [find_block $blocks $axis $g $v $where] [expr {$gw * $vw}] \
                "$where, $axis $g, vds $v"
        }
    }
    return [list $where $found]
}

# The ID/W range that all four blocks around a point hold.
proc beibias::tables::idw_range {table vds geometry} {
    lassign [neighbours $table $vds $geometry] where blocks
    set low 0.0
    set high Inf
    foreach {block weight label} $blocks {
        set low [expr {max($low, [lindex [dict get $block rows] 0 1])}]
        set high [expr {min($high, [lindex [dict get $block rows] end 1])}]
    }
    if {$low >= $high} {
        error "lookup in $where: the blocks at vds $vds and geometry $geometry share no ID/W range"
    }
    return [list $low $high]
}

# ID/W at a given gm/ID on the strong side of the gm/ID peak, where gm/ID
# falls with ID/W. The weak side is flat and never indexed by gm/ID.
namespace eval beibias::tables {
    variable gm_id_samples 400
}

proc beibias::tables::idw_at_gm_id {table vds geometry target} {
    variable gm_id_samples
    set axis [expr {[dict get $table kind] eq "general" ? "l" : "stack"}]
    set where "[dict get $table device] [dict get $table corner] [dict get $table temp] C, $axis $geometry, vds $vds"
    if {![beibias::finite $target] || $target <= 0} {
        error "lookup in $where: gm/ID '$target' is not a positive number"
    }
    lassign [idw_range $table $vds $geometry] low high
    set span [expr {log($high / $low)}]
    set samples {}
    for {set index 0} {$index <= $gm_id_samples} {incr index} {
        set idw [expr {$index == $gm_id_samples ? $high : $low * exp($span * $index / $gm_id_samples)}]
        lappend samples [list $idw [dict get [lookup_in $table $vds $geometry $idw] gm_id]]
    }
    set peak 0
    for {set index 1} {$index <= $gm_id_samples} {incr index} {
        if {[lindex $samples $index 1] > [lindex $samples $peak 1]} {
            set peak $index
        }
    }
    set greatest [lindex $samples $peak 1]
    set least [lindex $samples end 1]
    if {$target > $greatest} {
        error "lookup outside the table in $where: gm/ID $target is above the peak gm/ID [format %.4g $greatest]"
    }
    if {$target < $least} {
        error "lookup outside the table in $where: gm/ID $target is below the least gm/ID [format %.4g $least] at the top of the table"
    }
    for {set index [expr {$peak + 1}]} {$index <= $gm_id_samples} {incr index} {
        if {[lindex $samples $index 1] <= $target} {
            break
        }
    }
    if {$index > $gm_id_samples} {
        set index $gm_id_samples
    }
    set below [lindex $samples [expr {max($peak, $index - 1)}] 0]
    set above [lindex $samples $index 0]

    # Bisection in log ID/W
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($below * $above)}]
        if {[dict get [lookup_in $table $vds $geometry $middle] gm_id] > $target} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [expr {sqrt($below * $above)}]
}

# The two neighbours of a value on a sorted axis, or the value twice.
proc beibias::tables::bracket {axis value name where} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$value < $low * (1 - 1e-9)} {
        error "lookup outside the table in $where: $name $value is below the least $name $low"
    }
    if {$value > $high * (1 + 1e-9)} {
        error "lookup outside the table in $where: $name $value is above the greatest $name $high"
    }
    foreach point $axis {
        if {abs($point - $value) <= 1e-9 * abs($point)} {
            return [list $point $point]
        }
    }
    foreach lower [lrange $axis 0 end-1] upper [lrange $axis 1 end] {
        if {$value > $lower && $value < $upper} {
            return [list $lower $upper]
        }
    }
    error "lookup in $where: $name $value not placed on the axis $axis"
}

proc beibias::tables::find_block {blocks axis geometry vds where} {
    foreach block $blocks {
        if {[dict get $block $axis] == $geometry && [dict get $block vds] == $vds} {
            return $block
        }
    }
    error "table for $where has no block at $axis $geometry, vds $vds"
}

proc beibias::tables::in_block {block idw where} {
    variable columns
    set rows [dict get $block rows]
    set least [lindex $rows 0 1]
    set greatest [lindex $rows end 1]
    if {$idw < $least} {
        error "lookup outside the table in $where: ID/W $idw A/um is below the least $least A/um"
    }
    if {$idw > $greatest} {
        error "lookup outside the table in $where: ID/W $idw A/um is above the greatest $greatest A/um"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 1] <= $idw} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [lindex $rows $low]
    set above [lindex $rows $high]
    set weight [expr {log(double($idw) / [lindex $below 1]) / log([lindex $above 1] / [lindex $below 1])}]
    set values {}
    foreach column $columns lower $below upper $above {
        if {$column eq "idw"} {
            continue
        }
        if {$column eq "fit_hz"} {
            dict set values $column [expr {min($lower, $upper)}]
        } else {
            dict set values $column [expr {$lower + $weight * ($upper - $lower)}]
        }
    }
    return $values
}
