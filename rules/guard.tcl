namespace eval beibias::guard {
    variable script [file join [file dirname [file normalize [info script]]] guard_check.py]
}

# Runs the guard-ring check of rules/guard_check.py in KLayout's Python on
# every GDS given. Returns its report lines and whether every cell passed; a
# run that ends in anything but a verdict is an error.
proc beibias::guard::check {paths {skip_without_mos 0}} {
    variable script
    if {[llength $paths] == 0} {
        error "guard check: no GDS given"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set options [expr {$skip_without_mos ? "--skip-without-mos" : ""}]
    set status [catch {exec $python $script {*}$options {*}$paths 2>@1} output details]
    set lines [split [regsub {\n?child process exited abnormally$} $output ""] \n]
    set verdict [lsearch -inline -regexp $lines {^guard check: \d+ cells checked}]
    if {$status && ([lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS" || $verdict eq "")} {
        error "guard check could not run: $output"
    }
    return [dict create passed [expr {!$status}] lines $lines]
}
