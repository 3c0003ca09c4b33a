source beibias/layout/groups.tcl

# PLAN
# One line a group, NAME {ports {...} members {...}}; the arrays are built
# elsewhere. Magic leaves the pSD of rhigh_segment out of every GDS after
# the first that holds it in one session, so beibias runs this script once
# a group, with group_names set.
set plan_path [expr {[info exists plan_path] ? $plan_path : "build/groups/groups.plan"}]
set group_folder [expr {[info exists group_folder] ? $group_folder : "build/groups"}]
set group_names [expr {[info exists group_names] ? $group_names : "*"}]
if {![file exists $plan_path]} {
    error "plan $plan_path is missing"
}
set channel [open $plan_path]
set lines [split [read $channel] \n]
close $channel

set built {}
set number 0
foreach line $lines {
    incr number
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    if {[catch {llength $line} size] || $size != 2 || [catch {dict size [lindex $line 1]}]} {
        error "plan $plan_path line $number is not a group name and its entry: $line"
    }
    lassign $line name entry
    if {![string match *_group $name] || ($group_names ne "*" && $name ni $group_names)} {
        continue
    }
    beibias::tile::group $name $entry
    beibias::tile::write $name $group_folder
    lappend built $name
}
if {[llength $built] == 0 && $group_names eq "*"} {
    error "plan $plan_path has no group cells"
} elseif {[llength $built] == 0} {
    error "plan $plan_path has no group cell named [join $group_names {, }]"
}
