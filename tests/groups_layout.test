source [file join [file dirname [info script]] helpers.tcl]
source beibias/layout/groups.tcl

set folder [scratch groups_layout]
set leaf [file join $folder leaf]
set cases tests/cases/groups_layout
paint_leaves $leaf
beibias::groups::write design/bias100n.sizing [file join $folder schematics] [file join $folder groups.plan]

# Runs cells/groups.tcl on one group of a plan, writing to the suite's folder.
proc driven_group {folder leaf plan name} {
    beibias::magic::run "set leaf_folder [list $leaf]; set plan_path [list $plan];\
        set group_folder [list $folder]; set group_names [list $name]; source cells/groups.tcl" \
        [file join $folder $name.log]
}

# Builds one group of a plan, extracts it flat and returns the netlist text.
# It is extracted before any GDS is written, because a GDS write in the same
# Magic session leaves the rhigh devices out of the extraction.
proc built_group {folder leaf plan name} {
    set entry ""
    foreach line [split [beibias::read_file $plan] \n] {
        if {[lindex $line 0] eq $name} {
            set entry [lindex $line 1]
        }
    }
    beibias::magic::run [string map [list @LEAF@ $leaf @NAME@ $name @ENTRY@ [list $entry] @DIR@ $folder] {
        set leaf_folder @LEAF@
        source beibias/layout/groups.tcl
        beibias::tile::group @NAME@ @ENTRY@
        load @NAME@
        extract path @DIR@
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -p @DIR@ -o @DIR@/@NAME@.spice
    }] [file join $folder $name.log]
    return [beibias::read_file [file join $folder $name.spice]]
}

proc subcircuit_ports {netlist} {
    regexp -line {^\.subckt \S+ (.*)$} $netlist -> ports
    return [lsort $ports]
}

# BUILT GROUPS
test group-startup-sink {eight fingers with the gate on the ring, two dummies, three pins} -body {
    set netlist [built_group $folder $leaf [file join $folder groups.plan] startup_sink_group]
    list [device_count $netlist sg13_lv_nmos] \
        [regexp -all -line {^X\S+ su vss x2 vss sg13_lv_nmos} $netlist] \
        [subcircuit_ports $netlist]
} -result {10 8 {su vss x2}}

test group-core-resistor {a string of 26 segments and two dummies, its end b on the rail} -body {
    set netlist [built_group $folder $leaf [file join $folder groups.plan] core_resistor_group]
    list [device_count $netlist rhigh] [regexp -all -line {^X\S+ vss vss vss rhigh} $netlist] \
        [subcircuit_ports $netlist]
} -result {28 2 {s2 vss}}

test group-filter-capacitor {twenty units between pf and vdd} -body {
    set netlist [built_group $folder $leaf [file join $folder groups.plan] filter_capacitor_group]
    list [regexp -all -line {^X\S+ pf vdd cap_cmim} $netlist] [subcircuit_ports $netlist]
} -result {20 {pf vdd}}

test group-diode {drain and gate on one net give one pin} -body {
    set netlist [built_group $folder $leaf $cases/diode.plan line_diode_group]
    list [device_count $netlist sg13_lv_pmos] [subcircuit_ports $netlist]
} -result {5 {pb vdd}}

test group-within-reach {four branches of fourteen stand in four columns inside 40 um of width} -body {
    set netlist [built_group $folder $leaf $cases/within_reach.plan sink_ctat_group]
    list [device_count $netlist sg13_lv_nmos] \
        [regexp -all -line {^X\S+ vss vss vss vss sg13_lv_nmos} $netlist] \
        [subcircuit_ports $netlist]
} -result {64 8 {g3 pb vss}}

# BAD PLANS
test group-too-large {a fifth branch of fourteen makes the ring too wide and too tall} -body {
    driven_group $folder $leaf $cases/too_large.plan sink_ctat_group
} -returnCodes error -match glob \
    -result {*group sink_ctat_group: sink_ctat of 14 by 5 fingers is too large for its ring: * um inside, both above 40 um*}

test group-unknown-leaf {a leaf that the unit table lacks stops the tiler and names the group} -body {
    driven_group $folder $leaf $cases/unknown_leaf.plan sink_ptat_group
} -returnCodes error -match glob -result {*group sink_ptat_group: unknown leaf cell hvnmos_finger*}

test group-missing-leaf {a leaf without its view stops the tiler and names the group} -body {
    set empty [file join $folder empty]
    file mkdir $empty
    driven_group $folder $empty $cases/diode.plan line_diode_group
} -returnCodes error -match glob \
    -result "*group line_diode_group: leaf cell pmos_finger is missing: no file $folder/empty/pmos_finger.mag*"

test group-garbled-plan {a plan line that is not a name and an entry fails} -body {
    driven_group $folder $leaf $cases/garbled.plan sink_ptat_group
} -returnCodes error -match glob -result {*garbled.plan line 1 is not a group name and its entry*}

test group-missing-plan {a plan that is not there fails} -body {
    driven_group $folder $leaf $cases/none.plan sink_ptat_group
} -returnCodes error -match glob -result {*plan tests/cases/groups_layout/none.plan is missing*}

test group-no-groups {a plan of arrays only builds nothing and fails} -body {
    beibias::layout::groups cells/groups.tcl $cases/arrays_only.plan $leaf
} -returnCodes error -result {plan tests/cases/groups_layout/arrays_only.plan has no group cells}

# GRID OF A MIM GROUP
test grid-forty {forty units take eight columns of five} -body {
    beibias::tile::grid_shape 40
} -result {8 5}

test grid-twice-as-wide {an exact grid twice as wide as tall is kept} -body {
    beibias::tile::grid_shape 18
} -result {6 3}

test grid-past-twice {an exact grid more than twice as wide gives way to a square with a short row} -body {
    beibias::tile::grid_shape 14
} -result {4 4}

test grid-garbled {a unit count that is not a number fails} -body {
    beibias::tile::grid_shape forty
} -returnCodes error -result {units must be a whole number of at least 1, got 'forty'}

cleanupTests
