package require json
package require json::write

namespace eval beibias::datasheet {
    variable script [file join [file dirname [file normalize [info script]]] plots.py]
    variable rows_files {signoff/bias100n.limits.toml signoff/bias100n.toml}
    variable netlist cells/bias100n.spice
    variable output_row iout
    variable supply_row supply
    variable startup_row startup_time
    variable noise_corner tt
    variable name bias100n_datasheet.md
}

# ROWS
# The [[spec]] tables of the limits file and of the configuration, in their
# order. Only the plain keys are kept; at, corners and the like stay out.
proc beibias::datasheet::spec_rows {paths} {
    set rows {}
    foreach path $paths {
        if {![file exists $path]} {
            error "datasheet: rows file $path is missing"
        }
        set current ""
        foreach line [split [beibias::read_file $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$current ne ""} {
                    lappend rows $current
                }
                set current [expr {$line eq {[[spec]]} ? [dict create stretch 0 unit "" about "" file $path] : ""}]
                continue
            }
            if {$current eq "" || $line eq "" || [string match #* $line]} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "datasheet: $path: unparsed row line '$line'"
            }
            switch -- $key {
                name - figure - unit - about {
                    dict set current $key [string trim $value {"}]
                }
                min - max {
                    if {![beibias::finite $value]} {
                        error "datasheet: $path: $key '$value' is not a number"
                    }
                    dict set current $key $value
                }
                stretch {
                    dict set current stretch [expr {$value eq "true"}]
                }
                at {
                    dict set current at $value
                }
            }
        }
        if {$current ne ""} {
            lappend rows $current
        }
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            error "datasheet: a \[\[spec\]\] table has no name"
        }
    }
    return $rows
}

# Limits as signoff words them in its item text.
proc beibias::datasheet::limit_text {row} {
    set parts {}
    foreach {key word} {min least max most} {
        if {[dict exists $row $key]} {
            lappend parts [format "at %s %.7g" $word [dict get $row $key]]
        }
    }
    if {[llength $parts] == 0} {
        return "no limit"
    }
    return [join $parts ", "]
}

# The values of one key of a row's at table, such as the vout of iout.
proc beibias::datasheet::at_values {row key} {
    if {![dict exists $row at]} {
        return {}
    }
    set at [dict get $row at]
    if {[regexp "\\y$key\\s*=\\s*\\\[(\[^\\\]\]*)\\\]" $at -> list]} {
        return [lmap value [split $list ,] {string trim $value}]
    }
    if {[regexp "\\y$key\\s*=\\s*(\[^,\}\]+)" $at -> value]} {
        return [list [string trim $value]]
    }
    return {}
}

# REPORT
proc beibias::datasheet::read_report {path} {
    if {![file exists $path]} {
        error "datasheet: report $path is missing"
    }
    if {[catch {::json::json2dict [beibias::read_file $path]} data]} {
        error "datasheet: report $path is not JSON: $data"
    }
    if {[catch {dict size $data}] || ![dict exists $data checks spec items]} {
        error "datasheet: report $path has no spec check"
    }
    return $data
}

# Worst value, limits, place and spread from the text of a spec item or a
# stretch row's note ("331.31 us (at most 500) at ss_wcs_cold vdd=1.08; 21
# values from 113.51 to 331.31"). A text without a value is a row that was
# not measured, and comes back without one.
proc beibias::datasheet::parse_text {text} {
    set pattern {^(\S+)(?: (\S+))? \(([^)]*)\) at (.+?)(?:; (\d+) values from (\S+) to ([^\s,]+)(?:, (\d+) outside)?)?$}
    if {![regexp $pattern $text -> worst unit limits where count least greatest outside]} {
        return [dict create measured 0 text $text]
    }
    if {![beibias::finite $worst]} {
        error "datasheet: worst value '$worst' in '$text' is not a number"
    }
    if {$count eq ""} {
        lassign [list 1 $worst $worst] count least greatest
    }
    foreach value [list $least $greatest] {
        if {![beibias::finite $value]} {
            error "datasheet: '$value' in '$text' is not a number"
        }
    }
    return [dict create measured 1 text $text worst $worst unit $unit limits $limits where $where \
        count $count least $least greatest $greatest outside [expr {$outside eq "" ? 0 : $outside}]]
}

# One entry for every row: a binding row from its spec item (the item
# NAME/schematic where the row has no layout yet), a stretch row from its
# note. A row that the report lacks stops the datasheet.
proc beibias::datasheet::row_results {report rows} {
    set items {}
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item status] || ![dict exists $item text]} {
            error "datasheet: a spec item of the report lacks its name, status or text"
        }
        dict set items [dict get $item name] $item
    }
    set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]

    set results {}
    foreach row $rows {
        set name [dict get $row name]
        set result [dict create row $row schematic 0 pending 0]
        if {[dict get $row stretch]} {
            set found [lsearch -inline -regexp $notes "^stretch row [regsub -all {\W} $name {\\&}], "]
            if {![regexp {^stretch row \S+, ([^:]+): (.*)$} $found -> status text]} {
                error "datasheet: the report has no stretch row $name"
            }
            dict set result status $status
        } elseif {[dict exists $items $name]} {
            set item [dict get $items $name]
            if {[dict exists $items $name/schematic]} {
                set item [dict get $items $name/schematic]
                dict set result schematic 1
            }
            set text [dict get $item text]
            dict set result pending [dict exists $item pending]
            dict set result status [expr {[dict get $item status] eq "pass" ? "met" : "missed"}]
        } else {
            error "datasheet: the report has no row $name"
        }
        set parsed [parse_text $text]
        if {![dict get $parsed measured]} {
            dict set result status "not measured"
        } elseif {[dict get $parsed limits] ne [limit_text $row]} {
            error "datasheet: row $name has limits '[dict get $parsed limits]' in the report and\
                '[limit_text $row]' in the rows file"
        }
        lappend results [dict merge $result $parsed]
    }
    return $results
}

# VALUES
# Least and greatest value of a row at every place whose where matches
# the pattern, from the rows of signoff's values.csv (row, where, value).
proc beibias::datasheet::extremes {values row pattern} {
    set least ""
    set greatest ""
    foreach entry $values {
        lassign $entry name where value
        if {$name ne $row || ![string match $pattern $where]} {
            continue
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    if {$least eq ""} {
        error "datasheet: values hold no $row at '$pattern'"
    }
    return [list $least $greatest]
}

# Each corner of the limits file with the least and greatest output current
# over the conditions of the iout row there, and the greatest supply current.
proc beibias::datasheet::corner_table {corners values} {
    variable output_row
    variable supply_row
    set table {}
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [extremes $values $output_row "$name *"] least greatest
        set supply [lindex [extremes $values $supply_row "$name *"] 1]
        lappend table [dict merge $corner [dict create least $least greatest $greatest supply $supply]]
    }
    return $table
}

# Least and greatest output current against one condition, at every corner,
# the other conditions held at the given values (vout at either end).
proc beibias::datasheet::curves {corners values key points fixed} {
    variable output_row
    set curves {}
    foreach corner $corners {
        set name [dict get $corner name]
        set rows {}
        foreach point $points {
            set where [dict merge $fixed [dict create $key $point]]
            set pattern "$name temp=[dict get $where temp] vdd=[dict get $where vdd] vout=*"
            lappend rows [list $point {*}[extremes $values $output_row $pattern]]
        }
        lappend curves $name $rows
    }
    return $curves
}

# RUN FOLDERS
# signoff's folder of the run at a place ("ss_wcs_cold vdd=1.08" runs in
# ss_wcs_cold_vdd_1.08).
proc beibias::datasheet::run_folder {spec bench where} {
    return [file join $spec $bench [string map {" " _ = _} $where]]
}

proc beibias::datasheet::data_files {folder pattern} {
    set files [lsort -dictionary [glob -nocomplain -directory $folder $pattern]]
    if {[llength $files] == 0} {
        error "datasheet: no $pattern in $folder; the bench must write it with wrdata"
    }
    return $files
}

# PORTS
proc beibias::datasheet::ports {netlist} {
    if {![regexp -line {^\.subckt bias100n (.+)$} [beibias::read_file $netlist] -> ports]} {
        error "datasheet: $netlist has no .subckt bias100n"
    }
    return [string trim $ports]
}

proc beibias::datasheet::port_rows {ports corners output} {
    set supplies [lmap corner $corners {dict get $corner vdd}]
    set vouts [at_values $output vout]
    if {[llength $vouts] == 0} {
        error "datasheet: row [dict get $output name] gives no vout"
    }
    set supply_range [format "%g V to %g V" [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]]
    set output_range [format "held at %g V to %g V by the receiving block" \
        [tcl::mathfunc::min {*}$vouts] [tcl::mathfunc::max {*}$vouts]]
    set outputs [lsearch -all -inline -regexp $ports {^out\d+$}]
    set lines {}
    foreach port $ports {
        switch -regexp -- $port {
            {^vdd$} {lappend lines [list vdd supply $supply_range]}
            {^vss$} {lappend lines [list vss ground "0 V"]}
            {^out\d+$} {}
            default {error "datasheet: port $port has no entry in the port table"}
        }
    }
    if {[llength $outputs] > 0} {
        lappend lines [list "[lindex $outputs 0] to [lindex $outputs end]" "output, sourcing" $output_range]
    }
    return $lines
}

# TEXT
# A corner and its conditions in words ("ss_wcs_cold temp=-40 vout=0.6" as
# "ss_wcs_cold, -40 °C, 0.6 V out"); any other place stays as it is.
proc beibias::datasheet::where_words {where} {
    set parts [split $where " "]
    set words [list [lindex $parts 0]]
    foreach part [lrange $parts 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $part -> key value]} {
            return $where
        }
        switch -- $key {
            temp {lappend words "$value \u00b0C"}
            vdd {lappend words "$value V"}
            vout {lappend words "$value V out"}
            default {lappend words "$key $value"}
        }
    }
    return [join $words ", "]
}

# A value with its unit as the datasheet prints it (331.307 µs, 58.9°).
proc beibias::datasheet::quantity {value unit} {
    set degree \u00b0
    set unit [string map [list um2 \u00b5m\u00b2 us \u00b5s deg $degree] $unit]
    if {$unit eq $degree} {
        return $value$unit
    }
    return [string trim "$value $unit"]
}

proc beibias::datasheet::limit_words {row} {
    set parts {}
    foreach {key word} {min "at least" max "at most"} {
        if {[dict exists $row $key]} {
            lappend parts "$word [quantity [format %.7g [dict get $row $key]] [dict get $row unit]]"
        }
    }
    if {[llength $parts] == 0} {
        return "no limit"
    }
    return [join $parts ", "]
}

# signoff's notes that name a row, such as a row measured at fewer corners.
proc beibias::datasheet::row_notes {report names} {
    if {![dict exists $report checks spec notes]} {
        return {}
    }
    set found {}
    foreach note [dict get $report checks spec notes] {
        if {[lindex [split $note " :"] 0] in $names} {
            lappend found $note
        }
    }
    return $found
}

proc beibias::datasheet::cell {text} {
    return [string map {| \\|} $text]
}

proc beibias::datasheet::row_line {result} {
    set row [dict get $result row]
    set status [dict get $result status]
    if {[dict get $result schematic]} {
        append status " on the schematic"
    }
    if {[dict get $result pending]} {
        append status " (pending)"
    }
    if {[dict get $result measured]} {
        set worst [quantity [dict get $result worst] [dict get $result unit]]
        set where [where_words [dict get $result where]]
        if {[dict get $result count] > 1} {
            append where " ([dict get $result count] values from [dict get $result least]\
                to [dict get $result greatest])"
        }
    } else {
        set worst "none"
        set where [dict get $result text]
    }
    set about [expr {[dict get $row about] ne "" ? [dict get $row about] : [dict get $row name]}]
    if {[dict get $row file] ne [lindex $beibias::datasheet::rows_files 0]} {
        append about " (our own row)"
    }
    return "| `[dict get $row name]` | [cell $about] | [limit_words $row] | $worst | [cell $where] | $status |"
}

# The whole datasheet. 'source' holds the report and spec paths, the report
# itself, an optional phrase on the run and the pictures' file names.
proc beibias::datasheet::text {source results table ports pictures} {
    set report [dict get $source data]
    set lines [list "<!-- generated by beibias datasheet from [dict get $source report]\
        and [dict get $source spec]; do not edit -->" "" "# bias100n" ""]

    # DESCRIPTION
    lappend lines "bias100n is a nanopower current reference on IHP SG13G2 with eight 100 nA outputs.\
        A beta-multiplier core makes a PTAT current in rhigh, a VGS/R2 loop makes a CTAT current in\
        rppd, and NMOS sinks sum both into a PMOS diode. An RC filter carries the diode's gate to the\
        eight PMOS output sources, which removes the white noise of the bias line above about 10 kHz.\
        A start-up branch pulls both loops on during the supply ramp. Two zero-current states\
        entered with the supply already up are left later than the startup_time row's 500 \u00b5s: one\
        with the start-up node su high at \u221240 \u00b0C, and one with su low at ff, \u221240 \u00b0C and\
        1.32 V, where the branch can turn off before the loops hold themselves." ""

    # RUN
    set version [expr {[dict exists $report version] ? "signoff [dict get $report version]" : ""}]
    set verdict [expr {[dict exists $report verdict] ? [dict get $report verdict] : ""}]
    set run "The figures are those of [dict get $source report]"
    if {$version ne ""} {
        append run ", written by $version"
    } else {
        append run ", which names no signoff version"
    }
    if {$verdict ne ""} {
        append run " with the verdict $verdict"
    }
    append run "."
    if {[dict exists $report commit]} {
        append run " The run was made at commit [dict get $report commit]."
    } else {
        append run " The report records no commit, so the commit of the run is not given here."
    }
    set hashes {}
    if {[dict exists $report inputs]} {
        foreach path {cells/bias100n.spice build/gds/bias100n.gds} {
            if {[dict exists $report inputs $path]} {
                lappend hashes "$path [string range [dict get $report inputs $path] 0 11]"
            }
        }
    }
    if {[llength $hashes] > 0} {
        append run " Its inputs include [join $hashes { and }] (first 12 digits of SHA-256)."
    }
    if {[dict get $source run] ne ""} {
        append run " [dict get $source run]"
    }
    lappend lines $run "" "## Ports" "" "| Port | Direction | Range |" "|---|---|---|"
    foreach port $ports {
        lappend lines "| [join $port { | }] |"
    }

    # ROWS
    foreach {title stretch words} {
        "Binding rows" 0 "signoff holds every binding row at every corner of the table below on the extracted\
            netlist, unless a note below names fewer. The worst value is the one with the least margin, and\
            the range in parentheses covers every value of the row."
        "Stretch rows" 1 "Stretch rows are measured and printed by signoff but gate nothing."
    } {
        lappend lines "" "## $title" "" $words "" \
            "| Row | Quantity | Limit | Worst | Where | Status |" "|---|---|---|---|---|---|"
        foreach result $results {
            if {[dict get $result row stretch] == $stretch} {
                lappend lines [row_line $result]
            }
        }
        if {!$stretch} {
            set notes [row_notes $report [lmap result $results {dict get $result row name}]]
            if {[llength $notes] > 0} {
                lappend lines "" "signoff notes on these rows:" ""
                foreach note $notes {
                    lappend lines "- $note"
                }
            }
        }
    }

    # CORNERS
    lappend lines "" "## Corners" "" \
        "The output currents are the least and greatest of the eight outputs over every temperature,\
        supply and output voltage of the iout row at the corner. The supply current is that of the\
        supply row, at 27 \u00b0C and 1.2 V." "" \
        "| Corner | Process | Resistor | Capacitor | Supply (V) | Temperature (\u00b0C) | Least output (nA) | Greatest output (nA) | Supply current (nA) |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach entry $table {
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $entry name] [dict get $entry process] [dict get $entry res] [dict get $entry cap] \
            [dict get $entry vdd] [dict get $entry temp] [dict get $entry least] [dict get $entry greatest] \
            [dict get $entry supply]]
    }

    # PLOTS
    lappend lines "" "## Plots" ""
    foreach {file title words} $pictures {
        lappend lines "!\[$title\](pictures/$file)" "" $words ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# PLOTS
proc beibias::datasheet::json_list {values} {
    return [::json::write array {*}[lmap value $values {
        expr {[beibias::finite $value] ? $value : [::json::write string $value]}
    }]]
}

proc beibias::datasheet::curve_json {curves} {
    set entries {}
    foreach {name rows} $curves {
        lappend entries [::json::write object name [::json::write string $name] \
            x [json_list [lmap row $rows {lindex $row 0}]] \
            least [json_list [lmap row $rows {lindex $row 1}]] \
            greatest [json_list [lmap row $rows {lindex $row 2}]]]
    }
    return [::json::write array {*}$entries]
}

proc beibias::datasheet::draw {plan folder} {
    variable script
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    file mkdir $folder
    set path [file join $folder plots.json]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel $plan
    close $channel
    if {[catch {exec $python $script $path $folder 2>@1} output]} {
        error "datasheet: the plots failed: $output"
    }
    file delete $path
}

# GENERATOR
proc beibias::datasheet::named {entries keys name} {
    foreach entry $entries {
        if {[dict get $entry {*}$keys] eq $name} {
            return $entry
        }
    }
    error "datasheet: no [lindex $keys 0] $name"
}

# The datasheet's text and the plan of its plots.
proc beibias::datasheet::compose {report_path spec {run ""}} {
    variable rows_files
    variable netlist
    variable output_row
    variable startup_row
    variable noise_corner

    set data [read_report $report_path]
    set rows [spec_rows $rows_files]
    set results [row_results $data $rows]
    set corners [beibias::block::corners [lindex $rows_files 0]]
    set values [beibias::size::read_values [file join $spec values.csv]]
    set table [corner_table $corners $values]
    set output [named $rows name $output_row]
    set ports [port_rows [ports $netlist] $corners $output]

    # Conditions of the curves
    set typical [named $corners name $noise_corner]
    set fixed [dict create temp [dict get $typical temp] vdd [dict get $typical vdd]]
    set temperature [curves $corners $values temp [lsort -real [at_values $output temp]] $fixed]
    set supply [curves $corners $values vdd [lsort -real [at_values $output vdd]] $fixed]

    # Waveforms
    set startup [named $results {row name} $startup_row]
    if {![dict get $startup measured]} {
        error "datasheet: row $startup_row has no worst point"
    }
    set startup_where [dict get $startup where]
    set startup_files [data_files [run_folder $spec startup $startup_where] startup.data]
    set noise_files [data_files [run_folder $spec noise $noise_corner] spectrum*.data]

    set band "The shaded band of each corner spans the least to the greatest of the eight outputs at\
        both output voltages, and the line is its middle."
    set pictures [list \
        iout_temperature.png "Output current over temperature" \
            "Output current over temperature at [dict get $fixed vdd] V at every corner. $band" \
        iout_supply.png "Output current over supply" \
            "Output current over supply at [dict get $fixed temp] \u00b0C at every corner. $band" \
        startup.png "Start-up waveform" \
            "Start-up at [where_words $startup_where], the worst point of the $startup_row row. The ramp\
            case starts with the supply, and the forced case is held at zero current until 200 \u00b5s." \
        noise.png "Output noise spectrum" \
            "Output noise current density of the eight outputs at $noise_corner, from the noise bench."]
    set plan [::json::write object \
        temperature [::json::write object fixed [::json::write string "[dict get $fixed vdd] V"] \
            curves [curve_json $temperature]] \
        supply [::json::write object fixed [::json::write string "[dict get $fixed temp] \u00b0C"] \
            curves [curve_json $supply]] \
        startup [::json::write object file [::json::write string [file normalize [lindex $startup_files 0]]] \
            where [::json::write string [where_words $startup_where]]] \
        noise [::json::write object files [::json::write array {*}[lmap path $noise_files {
            ::json::write string [file normalize $path]
        }]]]]

    set source [dict create report $report_path spec $spec run $run data $data]
    return [dict create markdown [text $source $results $table $ports $pictures] plan $plan]
}

proc beibias::datasheet::write {report_path spec out {run ""}} {
    variable name
    set composed [compose $report_path $spec $run]
    draw [dict get $composed plan] [file join $out pictures]
    set path [file join $out $name]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [dict get $composed markdown]
    close $channel
    return $path
}
