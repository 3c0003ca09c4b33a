source [file join [file dirname [info script]] helpers.tcl]

set cases tests/cases/size

# CHOICE OF COUNTS
test nearest-rising {the count whose value is nearest the target, candidates rising} -body {
    beibias::size::nearest {{3 80e-9} {4 97e-9} {5 120e-9}} 98e-9
} -result 4

test nearest-falling {the same candidates given in falling order} -body {
    beibias::size::nearest {{5 120e-9} {4 97e-9} {3 80e-9}} 98e-9
} -result 4

test nearest-log {nearness is a ratio, so 118 is nearer 98 than 80 is} -body {
    beibias::size::nearest {{3 80.0} {5 118.0}} 98.0
} -result 5

test nearest-garbled {a candidate without a positive value fails} -body {
    beibias::size::nearest {{3 80.0} {4 garbled}} 98.0
} -returnCodes error -result {candidate 4 has the value 'garbled'}

test nearest-empty {no candidates fail} -body {
    beibias::size::nearest {} 98.0
} -returnCodes error -result {no candidates for a target of 98.0}

test least-rising {the least value, candidates rising} -body {
    beibias::size::least {{20 2.1} {21 1.9} {22 2.0}}
} -result 21

test least-falling {the same candidates given in falling order} -body {
    beibias::size::least {{22 2.0} {21 1.9} {20 2.1}}
} -result 21

test least-tie {on a tie the fewer fingers win, in either order} -body {
    list [beibias::size::least {{20 1.9} {21 1.9}}] [beibias::size::least {{21 1.9} {20 1.9}}]
} -result {20 20}

test reached-outside {a target beyond every count stops the sizing} -body {
    beibias::size::nearest_reached "line diode for the band centre" {{4 150e-9} {16 110e-9}} 98e-9
} -returnCodes error -result {no whole number of units reaches the target of line diode for the band centre, 9.8e-08 (the counts reach 1.1e-07 to 1.5e-07)}

test reached-inside {a target inside the counts' values is reached} -body {
    beibias::size::nearest_reached "line diode" {{4 150e-9} {16 90e-9}} 98e-9
} -result 16

# HEADROOM
test margins-negative {a negative margin stops the sizing and names the stack} -body {
    beibias::size::check_margins {output {0.12 {tt, 27 C}} sink_ctat {-0.0031 {ss_bcs_cold, 125 C}}}
} -returnCodes error -result {headroom margin of sink_ctat is -3.1 mV at ss_bcs_cold, 125 C, 1.08 V}

test margins-zero {a margin of zero holds} -body {
    beibias::size::check_margins {output {0.0 {tt, 27 C}}}
} -result {}

test margins-garbled {a margin that is no number fails} -body {
    beibias::size::check_margins {output {nan {tt, 27 C}}}
} -returnCodes error -result {headroom of output is 'nan'}

test worst-margins-orders {the least margin of a stack over rows in both orders} -body {
    set rows [list [dict create name tt temp 27 margins {output 0.2 sink_ptat 0.1}] \
        [dict create name ff_wcs_hot temp 125 margins {output 0.15 sink_ptat 0.3}]]
    list [beibias::size::worst_margins $rows] [beibias::size::worst_margins [lreverse $rows]]
} -result {{output {0.15 {ff_wcs_hot, 125 C}} sink_ptat {0.1 {tt, 27 C}}} {output {0.15 {ff_wcs_hot, 125 C}} sink_ptat {0.1 {tt, 27 C}}}}

# DESIGN INPUT
test design-missing {a missing design input fails} -body {
    beibias::size::read_design $cases/nosuch.tcl
} -returnCodes error -match glob -result {design input * is missing}

test design-garbled {a design input that is no dict fails} -body {
    beibias::size::read_design $cases/garbled.tcl
} -returnCodes error -match glob -result {design input * is not a Tcl dict}

# Variants of the block's design input with one line changed.
proc design_variant {name from to} {
    set text [beibias::read_file design/bias100n.tcl]
    if {[string first $from $text] < 0} {
        error "design/bias100n.tcl has no '$from'"
    }
    set path [file join [scratch size_$name] bias100n.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test design-no-choice {a missing choice fails} -body {
    beibias::size::read_design [design_variant no_ratio "    ratio              8\n" ""]
} -returnCodes error -match glob -result {design input *: choices has no ratio}

test design-negative {a negative target fails} -body {
    beibias::size::read_design [design_variant negative "supply_budget  330e-9" "supply_budget  -330e-9"]
} -returnCodes error -match glob -result {design input *: targets supply_budget '-330e-9' is not positive}

test design-read {the block's design input reads} -body {
    dict get [beibias::size::read_design design/bias100n.tcl] choices ratio
} -result 8

# SIZING FILE
test sizing-text-reads {the written sizing reads back as the netlist's input} -body {
    set sizing [beibias::netlist::read_sizing design/bias100n.sizing]
    set folder [scratch size]
    set channel [open $folder/back.sizing w]
    puts -nonewline $channel [beibias::size::sizing_text $sizing design/bias100n.tcl]
    close $channel
    expr {[dict get [beibias::netlist::read_sizing $folder/back.sizing] devices] eq [dict get $sizing devices]}
} -result 1

# BENCH VALUES
# tests/fixtures/size/values.csv joins the spec/values.csv of signoff sim
# runs of the dc, line, noise and mc (40 samples) benches on the schematic
# of this sizing.
set values tests/fixtures/size/values.csv

test values-read {rows of signoff's values, quoted fields too} -body {
    set rows [beibias::size::read_values $values]
    list [llength $rows] [lindex $rows 0] [lsearch -inline -index 0 $rows mismatch]
} -result {261 {supply {tt temp=27 vdd=1.2} 269.894} {mismatch {tt, sigma of 40 samples} 0.4760700366913244}}

test values-garbled {a value that is no number fails} -body {
    set path [file join [scratch size_values] garbled.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\nsupply,tt temp=27 vdd=1.2,garbled,nA,schematic"
    close $channel
    beibias::size::read_values $path
} -returnCodes error -match glob -result {unparsed line 2 of *: supply,tt temp=27 vdd=1.2,garbled,nA,schematic}

test values-missing {missing values fail} -body {
    beibias::size::read_values tests/fixtures/size/nosuch.csv
} -returnCodes error -match glob -result {values * are missing}

test bench-figures {the tt, 27 C figures of the benches} -body {
    set figures [beibias::size::bench_figures [beibias::size::read_values $values] {0.2 0.6}]
    lmap figure {output_0.2 output_0.6 supply line noise sigma} {format %.4g [dict get $figures $figure]}
} -result {91.94 91.8 269.9 1.516 0.05599 0.4761}

test bench-figure-missing {a bench figure that the values lack fails} -body {
    set rows [lsearch -all -inline -not -index 0 [beibias::size::read_values $values] supply]
    beibias::size::bench_figures $rows {0.2 0.6}
} -returnCodes error -result {no bench value of supply (supply at tt temp=27 vdd=1.2)}

# JUDGEMENT
set simulated {output_0.2 100.0 supply 250.0 line 2.0 noise 0.05 sigma 0.4}

proc holds {predicted} {
    lmap row [beibias::size::compare $predicted $::simulated] {
        list [dict get $row figure] [dict get $row holds]
    }
}

test compare-inside {figures within their factors hold} -body {
    holds {output_0.2 109.0 supply 228.0 line 2.9 noise 0.064 sigma 0.31}
} -result {{output_0.2 1} {supply 1} {line 1} {noise 1} {sigma 1}}

test compare-past {a case just past each factor fails} -body {
    holds {output_0.2 111.0 supply 226.0 line 3.1 noise 0.066 sigma 0.30}
} -result {{output_0.2 0} {supply 0} {line 0} {noise 0} {sigma 0}}

test compare-factor-two {a prediction off by 2 fails, either way} -body {
    list [holds {output_0.2 200.0 supply 125.0 line 4.0 noise 0.025 sigma 0.8}] \
        [holds {output_0.2 50.0 supply 500.0 line 1.0 noise 0.1 sigma 0.2}]
} -result {{{output_0.2 0} {supply 0} {line 0} {noise 0} {sigma 0}} {{output_0.2 0} {supply 0} {line 0} {noise 0} {sigma 0}}}

test compare-missing {a missing prediction fails} -body {
    holds {output_0.2 100.0 supply 250.0 line 2.0 noise 0.05}
} -returnCodes error -result {no predicted value of sigma}

test compare-garbled {a figure that is no positive number fails} -body {
    holds {output_0.2 100.0 supply garbled line 2.0 noise 0.05 sigma 0.4}
} -returnCodes error -result {supply: 'garbled' is not a positive figure}

test predicted-garbled {a garbled line of predicted figures fails} -body {
    set path [file join [scratch size_predicted] garbled.predicted]
    set channel [open $path w]
    puts $channel "supply 250.0\nline garbled"
    close $channel
    beibias::size::read_predicted $path
} -returnCodes error -match glob -result {unparsed line in *: line garbled}

# PREDICTIONS AGAINST THE BENCHES
# The DC model of the block's sizing at tt, 27 C from the built tables,
# with the noise and sigma of design/bias100n.predicted, against the bench
# values of the fixture. The fixture belongs to this sizing.
test r10-block {every predicted figure of the block's sizing at tt, 27 C holds against the benches} -body {
    set sizing [beibias::netlist::read_sizing design/bias100n.sizing]
    set corners [beibias::block::corners signoff/bias100n.limits.toml]
    set segments [beibias::size::segments [lrange $corners 0 0] [scratch size_segments] 2]
    set committed [beibias::size::read_predicted design/bias100n.predicted]
    set predicted [beibias::size::typical_figures $sizing $segments [dict get $committed noise] \
        [dict get $committed sigma] {0.2 0.6}]
    set simulated [beibias::size::bench_figures [beibias::size::read_values $values] {0.2 0.6}]
    lmap row [beibias::size::compare $predicted $simulated] {
        list [dict get $row figure] [dict get $row holds]
    }
} -result {{supply 1} {line 1} {noise 1} {sigma 1} {output_0.2 1} {output_0.6 1}}

test r10-planted-factor-two {the block's predicted output doubled fails} -body {
    set committed [beibias::size::read_predicted design/bias100n.predicted]
    dict set committed output_0.2 [expr {2.0 * [dict get $committed output_0.2]}]
    set simulated [beibias::size::bench_figures [beibias::size::read_values $values] {0.2 0.6}]
    lmap row [beibias::size::compare $committed $simulated] {
        list [dict get $row figure] [dict get $row holds]
    }
} -result {{supply 1} {line 1} {noise 1} {sigma 1} {output_0.2 0} {output_0.6 1}}

test r10-missing-bench {a bench value missing from the values fails} -body {
    set rows [lsearch -all -inline -not -index 0 [beibias::size::read_values $values] noise]
    beibias::size::bench_figures $rows {0.2 0.6}
} -returnCodes error -result {no bench value of noise (noise at tt)}

# R5: an output held at 0.9 V leaves the output stack no headroom at 1.08 V.
test r5-negative-headroom {a planted design input with a negative margin stops beibias size} -body {
    set folder [scratch size_headroom]
    catch {exec [info nameofexecutable] beibias/beibias size --workers 2 $cases/negative_headroom.tcl \
        $folder/bias100n.sizing $folder/bias100n.report 2>@1} message
    list [lsearch -inline [split $message \n] "beibias: *"] [file exists $folder/bias100n.sizing]
} -match glob -result {{beibias: headroom margin of output is -* mV at *, 1.08 V} 0}

cleanupTests
